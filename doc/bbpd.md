# Bang-bang phase detector

The detector decides, at every rising edge of the reference, whether the divided clock `fdiv` was already high. It
sets `early` when it was (feedback early, DCO too fast), and it hands the loop filter a delayed reference `ref_d` that
clocks the filter's sample of `early`.

A StrongARM latch clocked by the reference compares `fdiv` with `fdivb`. Its two outputs set and reset a NAND SR latch
(node `hit`), which holds the decision while the latch precharges with the reference low. A static master-slave flop,
clocked about 1 ns after the reference edge from a tap of the delay line, retimes `hit` onto `early`. A late decision
near the switching point therefore has about 1 ns to resolve before it reaches the filter, and `early` changes only at
the retiming edge.

## Input timing match

The latch decides some 40 to 50 ps after its clock crosses mid-supply, and this aperture moves with the corner much
more than an inverter delay does. To cancel it, `fdiv` and `fdivb` each pass through a replica StrongARM latch with a
fixed input (one input at vdd, the other at vss), clocked by the input signal itself through a driver of the same size
as the real clock driver. The replica on `fdiv` fires at the rising edge of `fdiv` and drives the latch's true input
through one inverter. The replica on `fdivb` fires at the falling edge of `fdivb` (one extra inverter before it) and
drives the complementary input directly. Both inputs thus reach the latch one aperture late, as the reference does.
The residue is trimmed in the reference path by a poly resistor (0.69 by 0.9 um) ahead of the clock driver, whose
delay hardly moves with the corner, and by a 0.3 um long pull-down in the first reference inverter, whose delay moves
more than an inverter's.

The devices in the three timing paths are twice as wide as speed alone would need, to reduce the mismatch offset.

## Delay line

`ref_d` comes from seven inverters of L = 1 um after a small inverter on `ref` that keeps the line off the latch clock
path, then two normal inverters that square its edge and drive the filter's clock tree. The tap after the first stage
clocks the retiming flop.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ref | input | 50 MHz reference, rising edge samples |
| fdiv | input | divided clock from the counter, about 50% duty |
| fdivb | input | complement of fdiv |
| early | output | 1 when fdiv was high at the reference edge, retimed about 1 ns after that edge |
| ref_d | output | reference delayed by about 4 ns, clocks the loop filter |

`early` is valid 2 ns after the rising edge of `ref` and holds until the retiming edge of the next cycle. The filter
samples it on the rising edge of `ref_d`.

## Testbench

benches/bbpd.sp drives `ref`, `fdiv` and `fdivb` from 60 ps PWL edges through kit buffers (sky130_fd_sc_hd__buf_4),
and loads `early` and `ref_d` with a kit flip-flop (sky130_fd_sc_hd__dfxtp_1) that stands for the filter's input. The
deck first checks the sign with `fdiv` 2 ns and 5 ns early and late, each time starting from the opposite decision,
and checks that both `early` and the filter flop take the right value. It stops with exit code 1 on a wrong sign or a
failed measure. It then bisects the source skew between -200 ps and +200 ps over 13 steps and reports the skew at the
pins at which the decision flips. The skew is measured from the mid-supply crossing of `ref` to the crossing of `fdiv`
with `fdivb`, and it is positive when `fdiv` leads. The deck sets `reltol=1e-4` and `trtol=1`, without which the
result moves by up to 18 ps with the time step.

| Figure | Meaning |
|---|---|
| offset_ps | magnitude of the static offset (row detector_offset) |
| offset_signed_ps | static offset, positive when the flip needs fdiv to lead |
| sign_errors | wrong decisions at +-2 ns and +-5 ns, on `early` and on the filter flop |
| early_valid_ns | latest settling of `early` after the reference edge over the four sign cases |
| ref_d_delay_ns | delay from `ref` to `ref_d`, both rising, at mid-supply |
| supply_ua | average detector supply current over one 20 ns cycle |

## Measured figures

Each corner was run by signoff with 10 mismatch samples on the schematic.

| Corner | offset_ps, worst | offset_signed_ps, range | early_valid_ns | ref_d_delay_ns | supply_ua |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 3.59 | -3.59 to +3.06 | 0.96 to 1.05 | 3.80 to 3.89 | 32.8 to 34.1 |
| slow (ss, 125 C, 1.71 V, res high) | 6.76 | -6.76 to +1.81 | 1.20 to 1.32 | 5.07 to 5.17 | 33.3 to 34.3 |
| fast (ff, -40 C, 1.89 V, res low) | 6.68 | +0.97 to +6.68 | 0.74 to 0.80 | 2.81 to 2.88 | 33.3 to 33.5 |

The nominal (mismatch-free) offset is -1.6 ps at tt, -4.4 ps at slow and +3.2 ps at fast, which fits within a
systematic budget of 5 ps. The standard deviation over the samples is 2.4 ps at tt, 3.0 ps at slow and 2.0 ps at fast.
The specification's limit is 20 ps on every sample (row detector_offset). No sample gave a wrong sign at +-2 ns or +-5
ns.

The deck was also run once without mismatch on the crossings. With ss devices at -40 C, 1.71 V and high resistors the
offset is -1.1 ps, `early` settles in 1.34 ns and `ref_d` lags by 4.56 ns. With ff devices at 125 C, 1.71 V and low
resistors the offset is -3.3 ps, `early` settles in 1.01 ns and `ref_d` lags by 4.13 ns.

One search takes about a minute of one core for each sample.
