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
The residue is trimmed in the reference path by a poly resistor (0.69 by 0.6 um) ahead of the clock driver, whose
delay hardly moves with the corner, and by a 0.3 um long pull-down in the first reference inverter, whose delay moves
more than an inverter's.

The trim is set on the edges that the counter gives in the core. Its fdiv output comes through two inverters and
fdivb through a pass gate and an inverter, so fdivb falls in about 43 ps (20 to 80%) while fdiv rises in 24 ps (scratch
transient at tt, 2026-12-25). With these edges the latch flips 7 to 14 ps earlier than with the two equal 21 ps edges
of kit buf_4 cells, so the block testbench, which drives fdiv and fdivb from buf_4 cells, reads a positive offset of
+4 to +10 ps.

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

### Core testbench

benches/bbpd_core.sp drives the detector as the core does. The counter divides by 12 from an 800 MHz clock given by a
kit buf_4 in place of the interpolator, and its own output stage drives `fdiv` and `fdivb`. The reference comes from
about 50 ohm of kit poly with 100 ps edges through the core's buf_4, and every detector pin carries the core's line
buffer and wire. The deck first times the second rise of `fdiv` at the pins, a whole count after the release, and the
delay of the reference path. It then bisects the reference time over 7 steps within +-40 ps of that edge, each run
starting from a late decision in the cycle before, and reports the pin skew at the flip as the mean of the last early
and the last late run. It fails unless the search saw both decisions. The first rise after the release is not used,
because with the counter's first count the offset read 1.5 ps away from a later count (scratch variant of the deck at
tt, 2026-12-25). Without mismatch the deck reads within 0.2 ps of the same deck dividing by 16 at tt and slow.

| Figure | Meaning |
|---|---|
| offset_ps | magnitude of the static offset (project row detector_offset_core) |
| offset_signed_ps | static offset, positive when the flip needs fdiv to lead |
| bracket_ps | pin skew between the last late and the last early run |
| fdiv_edge_ns | second rise of `fdiv` at the pins, from the start of the run |
| ref_path_ps | delay from the reference source to the `ref` pin, at mid-supply |

## Measured figures

Each corner was run by signoff with 10 mismatch samples on the schematic (`signoff sim signoff/pll.toml bbpd` and
`signoff sim signoff/pll.toml bbpd_core -j 6`, 2026-12-25). The nominal column is the run without mismatch
(`--samples 0`, the same day).

| Corner | Core testbench: offset_signed_ps, nominal and range | Block testbench: offset_signed_ps, nominal and range | early_valid_ns | ref_d_delay_ns | supply_ua |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | -1.71, -2.91 to +5.19 | +6.94, +5.73 to +11.51 | 0.96 to 1.05 | 3.80 to 3.89 | 32.8 to 34.0 |
| slow (ss, 125 C, 1.71 V, res high) | -3.58, -5.46 to +5.84 | +3.76, +1.88 to +10.18 | 1.20 to 1.32 | 5.07 to 5.17 | 33.3 to 34.3 |
| fast (ff, -40 C, 1.89 V, res low) | -3.49, -4.64 to +2.17 | +10.37, +9.12 to +14.03 | 0.74 to 0.80 | 2.81 to 2.88 | 33.3 to 33.4 |

The worst sample of the core testbench is 5.84 ps (slow) and that of the block testbench 14.03 ps (fast), against
the specification's 20 ps on every sample (rows detector_offset_core and detector_offset). The standard deviation over
the samples is 2.8, 3.8 and 2.3 ps on the core testbench and 2.0, 2.8 and 1.6 ps on the block testbench at tt, slow
and fast. No sample gave a wrong sign at +-2 ns or +-5 ns. The last three columns come from the block testbench.

Both testbenches were also run once without mismatch at the four supply and temperature crossings of the passives
against the transistors (`make crossings CROSSINGS_BENCHES="--bench bbpd --bench bbpd_core"`, the same day).

| Crossing | Core testbench offset_signed_ps | Block testbench offset_signed_ps | early_valid_ns | ref_d_delay_ns |
|---|---|---|---|---|
| ss, -40 C, 1.71 V, res and cap low | +27.91 | +19.17 | 1.34 | 4.57 |
| ss, 125 C, 1.89 V, res and cap low | -4.11 | +6.41 | 1.04 | 4.31 |
| ff, -40 C, 1.71 V, res and cap high | +1.47 | +5.33 | 1.02 | 3.65 |
| ff, 125 C, 1.89 V, res and cap high | -16.53 | -2.56 | 0.84 | 3.50 |

At the crossings the core testbench spreads from -16.53 to +27.91 ps, over the 20 ps that every corner meets. The
resistor's delay follows the passives and the latch aperture the transistors, so with slow transistors and low
passives the reference path runs early, and with fast transistors and high passives late. A change of the resistor
moves both outer crossings together, and they lie 44 ps apart, so no length of it brings both within 20 ps. No row
holds the detector at the crossings.

One search takes about 40 s of one core for each sample on the block testbench and 87 to 120 s on the core
testbench, whose counter runs at 800 MHz through every run (clean-clone CI run of 6903958, 2026-12-25; 110 to 290 s
in the development runs above, beside the loop benches).
