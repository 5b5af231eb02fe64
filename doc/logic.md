# PLL logic

`pll_logic` is the digital part of the PLL. It calibrates the DCO after reset (bias wait, band search, gain trim and
DAC preset), releases the counter, runs the loop filter and the fractional accumulator, holds the loop gain in
tracking, reports lock, and gives you an APB register block. Every module is synthesisable SystemVerilog in `rtl/`,
one module a file.

| Module | Clock | Function |
|---|---|---|
| `pll_logic` | all | top level, wires the modules below |
| `pll_sequencer` | `ref_d` | state machine from reset to tracking, counter and filter resets, N.f changes |
| `pll_band_search` | `ref_d` | binary search of the band at mid code, then the neighbouring band across the target |
| `pll_gain_trim` | `ref_d` | K_DCO at two codes around the expected preset, DAC preset, gain scale, band move rule |
| `pll_loop_filter` | `ref_d` | PI filter, gear shift and delta-sigma to the DAC (Loop logic and model, Loop filter) |
| `pll_gain_adapt` | `ref_d` | loop gain from the correlation of the decisions with a known perturbation |
| `pll_lock_detect` | `ref_d` | lock, sticky loss of lock and the headroom flag |
| `pll_freq_monitor` | `clk_mon`, `ref_d` | counts `clk_mon` over windows of 64, 256, 1024 or 2048 reference cycles |
| `pll_frac_accum` | `fdiv` | interpolator target and counter modulus (Loop logic and model, Fractional accumulator) |
| `pll_regs` | `pclk`, `ref_d` | APB slave, control handshake to `ref_d`, status back to `pclk` |

## Ports of pll_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_d` | in | 1 | reference as the detector retimes it, clocks the loop logic |
| `rst_n` | in | 1 | power-on reset, asynchronous, active low |
| `early` | in | 1 | detector decision at each `ref_d` edge, 1 when fdiv was early |
| `fdiv` | in | 1 | divider output, clocks `pll_frac_accum` |
| `clk_mon` | in | 1 | DCO/8 from div8, counted by `pll_freq_monitor` |
| `pclk` | in | 1 | APB clock |
| `presetn` | in | 1 | APB reset, asynchronous, active low |
| `psel`, `penable`, `pwrite` | in | 1 | APB control |
| `paddr` | in | 8 | byte address |
| `pwdata` | in | 32 | write data |
| `prdata` | out | 32 | read data |
| `pready` | out | 1 | always 1, no wait states |
| `pslverr` | out | 1 | refused write, or an access to an unmapped address |
| `en` | out | 1 | bias and DCO enable |
| `div_rst_n` | out | 1 | counter reset, active low, released on a `ref_d` edge |
| `band` | out | 4 | DCO band, 0 is the fastest |
| `dac` | out | 10 | DCO DAC code, a higher code is faster |
| `target` | out | 5 | interpolator target for the next count |
| `n` | out | 3 | counter modulus less 12 |
| `plus1` | out | 1 | count one more edge |
| `lock` | out | 1 | lock flag |
| `cal_fail` | out | 1 | no band reaches the target |
| `headroom` | out | 1 | the integral is within 32 codes of either DAC end |
| `gear` | out | 1 | 0 acquisition, 1 tracking |

`rst_n` resets every `ref_d`, `fdiv` and `clk_mon` register, and passes a two-flop synchroniser on `ref_d` before
it reaches the loop logic, so the logic leaves reset on the second `ref_d` edge after `rst_n` rises. `presetn`
resets the registers of the `pclk` side. Both resets must be applied at power-up.

## Registers

Every register is a 32-bit word at a byte address. Bits not listed read as 0 and ignore writes.

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CTRL | rw | [0] run | 0 | 1 starts the sequence from the bias wait, 0 holds the core off |
| | | | [1] adapt | 1 | gain adaptation in tracking |
| | | | [2] | 0 | reserved for the accumulator dither, reads 0 (Limits) |
| 0x04 | NF | rw | [20:16] nf_int, [15:0] nf_frac | 0x000F2000 (15.125) | N.f, refused unless 12.0 ≤ N.f ≤ 16.0 |
| 0x08 | KP | rw | [15:0] | 1024 | nominal tracking KP, 12 fraction bits below the DAC LSB, 0 refused |
| 0x0C | KI | rw | [15:0] | 16 | nominal tracking KI, 0 refused |
| 0x10 | SHIFT | rw | [4:0] shift_bound, [25:16] shift_limit | 4, 512 | the filter's gear-shift rule |
| 0x14 | STATUS | ro | see Status | | |
| 0x18 | CLEAR | wo | [1] loss, [5] refused | | write 1 to clear that sticky bit |
| 0x1C | MONITOR | ro | [15:0] count, [17:16] window | 0 | last count of the frequency monitor, window 0 to 3 for 64, 256, 1024 and 2048 cycles (64 while the loop runs) |
| 0x20 | KDCO | ro | [11:0] difference, [27:16] preset | 0 | gain trim's count difference (signed) and the preset it kept (signed) |
| 0x24 | TRIM | rw | [11:0] kref | 864 (54.0) | expected count difference at N.f = 16.0, 4 fraction bits, 0 refused |
| 0x28 | WINDOW | rw | [9:0] low, [25:16] high | 188, 835 | preset window, refused unless low < high |
| 0x2C | ADAPT | rw | [10:0] goal | 40 | correlation goal of gain adaptation over 1024 cycles, 0 refused |
| 0x30 | GAIN | ro | [15:0] KP, [31:16] KI | 0 | gains that the filter uses now |
| 0x34 | SCALE | ro | [15:0] | 0 | gain scale from trim and adaptation, 8 fraction bits |

A write that is refused sets STATUS bit 5, raises `pslverr` in its access phase and changes no register, so the
running loop is left untouched. A write to a read-only or unmapped address is refused in the same way. A read of an
unmapped address returns 0 with `pslverr`.

### Status

| Bit | Name | Function |
|---|---|---|
| 0 | lock | lock flag |
| 1 | loss | loss of lock, sticky until cleared through CLEAR |
| 2 | cal_fail | no band reaches the target |
| 3 | headroom | the integral is within 32 codes of either DAC end |
| 4 | gear | 0 acquisition, 1 tracking |
| 5 | refused | a write was refused, sticky until cleared through CLEAR |
| 11:8 | band | band code |
| 15:12 | state | sequencer state (Sequence) |
| 25:16 | dac | DAC code |

### Clock crossings

The controls (CTRL, NF, KP, KI, SHIFT, TRIM, WINDOW, ADAPT and the clear of the loss bit) pass from `pclk` to
`ref_d` by a toggle handshake. The `pclk` side copies them into a held word and flips a request bit. The `ref_d` side
passes the request through two flip-flops, takes the word when it sees the bit change, and returns the bit through two
more flip-flops as the acknowledge. A write that comes while a transfer is under way is sent as soon as the
acknowledge returns, so you never see a wait state. A write reaches the loop within 5 `ref_d` edges of its access (4
in the register test), or up to twice that when it follows another write closely. An N.f write and a clear of the
loss bit also set a flag in the word, which the `ref_d` side turns into a one-cycle pulse, so two N.f writes that
travel in one word restart the sequence once, with the later value.

Status returns the same way in the other direction. The single bits lock, loss, cal_fail, headroom and gear pass
through two-flop synchronisers, and the multi-bit fields (band, state, dac, MONITOR, KDCO, GAIN, SCALE) come from a
word that the `ref_d` side holds while its handshake is under way. They are a few `ref_d` cycles old when you read
them.

## Sequence

The sequencer is clocked by `ref_d`. You start it by setting CTRL bit 0 (run), and clearing the bit takes it back to
OFF from any state. The lengths below are `ref_d` cycles, as the sequence test measured them at 15.125 around a
linear DCO (Tests).

| State | Code | en | div_rst_n | Filter | What happens | Length |
|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | reset | core off | until run |
| BIAS | 1 | 1 | 0 | reset | bias and DCO settle | 64 |
| SEARCH | 2 | 1 | 0 | reset, code 512 | band search | 74 a window, 5 or 6 windows (372 measured) |
| TRIM | 3 | 1 | 0 | reset, trim codes | gain trim and preset | 2213, twice that after a band move |
| RELEASE | 4 | 1 | 0 | reset, preset loaded | the scaled gains settle, then counter and filter leave reset on one edge | 4, or 5 after RETARGET |
| ACQUIRE | 5 | 1 | 1 | acquisition gear | the loop pulls in | until the filter shifts (603 measured) |
| TRACK | 6 | 1 | 1 | tracking gear | gain adaptation | until N.f is written or run cleared |
| RETARGET | 7 | 1 | 1 | running | new preset for an N.f written while the loop runs | 36 |
| FAIL | 8 | 1 | 0 | reset | cal_fail, the DCO stays at the last code tried | until N.f is written or run cleared |

From the write that sets run, the sequence took 7 cycles to reach BIAS (the write followed an N.f write, so it
waited for that handshake), 2653 more to release the counter (53 µs), and lock was asserted 714 cycles (14.3 µs) after
the release, 111 after the gear shift. The lock detector runs in ACQUIRE and TRACK, but it counts only blocks that
end in tracking (Lock detector).

At cold start and after a band change the counter is held in reset (`div_rst_n` low) and released by a `ref_d`
flop, one `ref_d` edge after the filter has taken its preset. The filter leaves reset on the same edge, and the
accumulator, which shares `div_rst_n`, starts from 0. The counter starts its first count on the first interpolator
edge at least 250 ps after its `rst_n` rises, and fdiv rises one clk to fdiv delay after that edge (`doc/counter.md`,
Reset). The first fdiv edge therefore comes the `ref_d` delay, the release flop and kit buffer, the reset lead and
the counter's delay after the reference edge, 5.0 ns at tt, 6.4 ns at slow and 3.9 ns at fast with the figures of
`model/plant.py`, and up to one DCO period more. The acquisition gear pulls in that quarter to a third of the
reference period, with the overshoot rules of the filter (Loop logic and model, Overshoot).

Every monitor window begins 8 cycles after the band or code has been set, so that the off plates of the band bank
have settled and the monitor's synchroniser holds the new frequency. Each window costs 1 + 8 + length + 1 cycles with
the restart and the hand-over.

### Channel changes

A write of N.f while the loop runs (ACQUIRE or TRACK) goes to RETARGET. The new preset is the filter's integral
moved by the N.f step at the trimmed gain (Gain trim, step 6). If it lies inside the preset window, the new N.f
goes to the accumulator, which takes it at its next `fdiv` edge, and one cycle later the filter is reset with the new
preset for the four cycles of RELEASE, so the DAC moves about 4 ns after that `fdiv` edge. The counter keeps running,
because a counter reset would be a phase step of up to one DCO period. The loop then acquires and shifts gear again.
If the new preset lies outside the window, the counter is reset and the sequence goes back to SEARCH without the
bias wait.

The order matters. With the DAC moved on the same edge as N.f, 16 ns of the count in progress ran at the new
frequency but the old N.f, a phase step of 0.66 ns for a step from 15.125 to 14.5 in the logic bench's plant (0.20 ns
in the order above). The preset is a straight line from the integral, so the DCO's curvature leaves it a few codes
off for a large step (6 to 7 codes for 15.125 to 14.5 in that plant), which the acquisition gear must pull in.

In the sequence test a change from 15.125 to 15.375 dropped lock 5 cycles after the write and asserted it again 311
cycles (6.2 µs) after it, with the counter running throughout, and a change from there to 14.5 asserted it again
after 311 cycles as well. Lock cannot return sooner than about 300 cycles after the write, because the monitor needs
four 64-cycle counts of the new frequency.

The lock detector is held in RETARGET and RELEASE, so lock drops at once and loss of lock is never set by a channel
change. A write of N.f during BIAS is taken at the start of SEARCH, during SEARCH or TRIM it starts the search
again, and in FAIL it starts a new search. A loss of lock does not restart the sequence. You decide whether to write
N.f again, which recalibrates from the integral.

## Band search

`pll_band_search` holds the DAC at 512 and counts `clk_mon` over 64 cycles for each band it tries, against the
target N.f × 8. A higher band is slower. The search tries bits 3 to 0 in turn and keeps a bit when the count lies
above the target, so it ends on the slowest band that is still faster than the target. It then counts one window on
the next slower band, which lies across the target, and keeps whichever count lies nearer the target (the band it
already has on a tie). When every band is faster it ends on band 15. When every band tried was slower, band 0 is
counted too, and if it is also slower the search ends there without a neighbour.

The comparison is exact. With nf = N.f × 2¹⁶ (21 bits), a count c is fast when c × 2¹³ > nf, and its distance is
|c × 2¹³ − nf|.

## Gain trim

`pll_gain_trim` measures K_DCO near the code where the loop will sit, sets the DAC preset and scales the gains. Its
arithmetic is given here exactly, because the phase-domain model must repeat it bit for bit. nf is N.f × 2¹⁶ as a
21-bit integer, c are monitor counts, floor rounds toward minus infinity, and clip(x, a, b) limits x to a..b.

1. A 64-cycle window at code 512 in the band from the search gives c_mid.
   e_mid = floor(nf / 2⁹) − 16 c_mid (N.f × 8 − c_mid with 4 fraction bits) and
   centre = clip(512 + floor(40 e_mid / 16), 64, 959). The factor 40 is the codes a count at K_DCO 206 ppm an LSB
   and 15.125.
2. Two 1024-cycle windows at centre − 64 and centre + 64 give c_low and c_high.
   d = clip(c_high − c_low, −2048, 2047). If d ≤ 0 the trim fails (cal_fail).
3. e_low = floor(nf / 2⁵) − 16 c_low (N.f × 128 − c_low with 4 fraction bits),
   q = min(floor((16 |e_low| + d) / (2d)), 2047) and preset = clip(centre − 64 ± q, −2048, 2047), with the sign of
   e_low (0 counts as positive). q is 128 |e_low| / (16 d) rounded half up.
4. A preset below the window's low end moves one band slower (band + 1), one above its high end one band faster,
   and steps 1 to 3 run again in that band. No move is made from band 15 downward or band 0 upward. If the second
   preset also lies outside the window, the band whose preset lies nearer 512 is kept with its own preset and d (the
   first band on a tie). No further move is made, so the trim cannot alternate between two bands.
5. If the kept preset lies outside 0 to 1023, no band reaches the target and the trim fails (cal_fail). Otherwise
   k_exp = floor((kref × floor(nf / 2⁹) + 2¹⁰) / 2¹¹), the expected difference at this N.f with 4 fraction bits, and
   scale = min(floor((32 k_exp + d) / (2d)), 65535), the gain scale with 8 fraction bits.
6. After an N.f change from nf_old to nf_new while the loop runs, s = nf_new − nf_old,
   q = min(floor((|s| + 2d) / (4d)), 2047) and preset = clip(integral ± q, −2048, 2047) with the sign of s, where d
   is the kept difference and the integral is read when the division ends. The change stays in the band when the
   preset lies inside the window.

The filter then uses KP_a = clip(floor((KP × scale + 128) / 256), 1, 65535) and KI_a the same from KI, where KP and
KI are the registers and scale is the trimmed scale or, in tracking with adaptation on, the adapted one. Every
division is a restoring division of a 32-bit dividend by a 16-bit divisor, one quotient bit a cycle, so each takes
32 cycles and gives the exact floor.

The default kref of 54.0 is the difference that the two windows give at K_DCO 206 ppm an LSB (the dco bench at tt)
and N.f = 16.0, 2048 × 128 × 206 × 10⁻⁶ counts, so the nominal KP and KI hold at that gain and scale 1.0 means the
DCO has it. The default window of 188 to 835 leaves 188 codes at each end for the supply drift (Design review of the
architecture, third review, T3), and you should set it from the drift that the DCO guide's Drift after calibration
gives for your corner.

## Gain adaptation

In TRACK, with CTRL bit 1 set, `pll_gain_adapt` adds a known perturbation to the filter's output and measures how
strongly the next decision follows it. A 15-bit sequence (x¹⁵ + x¹⁴ + 1, shifting toward bit 14 with the new bit in
bit 0, seed 1 after reset) gives a sign each cycle from bit 0, and the filter adds ±floor(KP_a / 2) (1/8 LSB at the
nominal KP) to its sum before the delta-sigma, never to its integral. The sequence advances on every tracking edge.

On each tracking edge after the first, the decision that the edge carries is compared with the sign applied on the
edge before. A count c starts at 0, gains 1 when `early` equals that sign (a raised DAC makes fdiv early) and loses 1
otherwise. After 1024 such edges c is compared with the goal (ADAPT) and restarts. If c exceeds the goal the loop
gain is too high and scale falls by floor(scale / 32), if c lies below it scale rises by floor(scale / 32), and it
stays within floor(trimmed scale / 4) and min(4 × trimmed scale, 65535). A new trim loads the trimmed scale again.
With adaptation off the filter sees no perturbation and uses the trimmed scale.

With a perturbation of half KP, the next decision agrees with it in a share λ g / 2 more of the cycles than it
disagrees, where g is the loop gain and λ the share of a DAC step that the next decision sees, so c averages
512 λ g. The DAC moves about 5 ns into the 20 ns period, so λ is about 0.75, and the default goal of 40 is the
tracking gain g = 0.103 of the loop plan at that share. The model must confirm both figures.

## Lock detector

`pll_lock_detect` runs in ACQUIRE and TRACK. It sums the signs of the decisions (late +1, early −1) over blocks of
64 cycles counted from the start of ACQUIRE. The frequency monitor counts back-to-back 64-cycle windows from the
release, and the detector keeps the last sixteen counts (each limited to 511), so that at every count it has the sum
of the last four (256 cycles) and of the last sixteen (1024 cycles). Consecutive counts lose nothing between them, so
each sum is as good as one long window, and the rules are judged every 64 cycles. From the count that asserts lock,
the detector also adds up every count less N.f × 8: the drift D, the `clk_mon` edges that the DCO has gained or lost
against the reference since lock, in 1/8192 of a count.

| Condition | Rule |
|---|---|
| Balanced block | sum within ±16 |
| Near sum (256 cycles) | four counts or more, and \|S × 2¹¹ − nf\| ≤ 2 × 2¹¹, so S within ±2 of N.f × 32 |
| Lock asserted | at a near sum, when the last two blocks were balanced and each ended in tracking |
| Drift | D = Σ (c × 2¹³ − nf) over the counts c after the one that asserted lock, and \|D\| > 1.5 × 2¹³, so the counts since lock lie more than 1.5 off N.f × 8 times their number |
| Far sum (1024 cycles) | sixteen counts, and \|T × 2⁹ − nf\| > 4 × 2⁹, so T beyond ±4 of N.f × 128 |
| Loss of lock | while locked, at a count, a drift or a far sum, which drops lock and sets the sticky loss bit |
| Headroom | the integral is 31 or less or 992 or more, while the loop runs |

The counts since lock add up to the difference of two samples of the monitor's counter, so while the loop holds its
phase they lie within one count of N.f × 8 times their number, plus the phase wander, a few ps against the 8 DCO
periods of a count. A drift beyond 1.5 counts means that the DCO has gained or lost at least 4 of its periods, a
quarter of the reference period or more. A frequency error of 0.5% crosses it within about three counts, and two
slips of one reference period (24 DCO periods or more) always do. One slip at 12.0 (12 DCO periods, 1.5 counts) reads
0.5 to 2.5 counts and is seen only where it reads above 1.5; at 16.0 it reads 1 to 3. The signs cannot tell a slip:
a phase that stays a few ps on one side of zero gives blocks of one sign as long as a slip gives, so the blocks only
assert lock.

Lock can return after a loss once the rule holds again, and the loss bit stays until you write 1 to CLEAR bit 1. A
256-cycle count judged only once every 256 cycles made lock return up to 5 µs later after a channel change. A block
that ends in acquisition is never counted as balanced, so lock is asserted only in the tracking gear.

## Frequency monitor

`pll_freq_monitor` counts `clk_mon` in a 16-bit Gray counter. The Gray word passes a two-flop synchroniser to
`ref_d` and is turned back into binary there, so a sample taken while the counter moves is either the old or the new
value. A window's count is the difference of two samples taken the window's length apart, and consecutive windows
share their boundary sample, so a window is within one count of the clk_mon edges it spans, and the counts of
consecutive windows add up to the count of their sum within one. The window length is 64, 256, 1024 or 2048 cycles,
and a restart begins the first window 8 cycles later. At 600 MHz one count over 2048 cycles is 325 ppm.

The counter in the `clk_mon` domain takes the synchronised `ref_d` reset, whose release is asynchronous to
`clk_mon`. Only differences of samples are used, so a first value disturbed by that release does no harm.

## Timing constraints

| Path | Constraint |
|---|---|
| Gray word of the monitor, `clk_mon` to its first `ref_d` flop | skew within one `clk_mon` period (5 ns) across the 16 bits |
| Held control word, `pclk` to `ref_d` | data-path delay within one `ref_d` period, because the word is held until the acknowledge returns |
| Held status word, `ref_d` to `pclk` | data-path delay within one `pclk` period, for the same reason |
| Request, acknowledge and single status bits | into two-flop synchronisers, no timing requirement to the first flop |
| N.f from the sequencer (`ref_d`) to `pll_frac_accum` (`fdiv`) | in lock fdiv rises within a DCO period of the reference, so N.f changes about 4 ns after an fdiv edge and 15 ns before the next. In acquisition one count can take a torn value, a phase error that the loop removes. |
| `div_rst_n` to `pll_frac_accum` | no recovery requirement against `fdiv`, which is stopped while the counter is held in reset |
| `rst_n` | asserted asynchronously, released through a two-flop synchroniser on `ref_d` |

## Synthesis

`make synth` (also run by `make rtl` as `rtl-check`) synthesises every module alone from its own file and
`pll_logic` from all of `rtl/`, each with Yosys `read_slang`, `synth -top` and `check -assert`. No module has a
latch, a multiple driver or a combinational loop. The areas come from the same synthesis followed by `dfflibmap`,
`abc` and `stat` with `sky130_fd_sc_hd__tt_025C_1v80` (Yosys 0.69). The row of `pll_loop_filter` was run on
2026-12-24 with the filter's overshoot rules, which add 34 flops and 2404 µm² to the filter, and the rows of
`pll_lock_detect` and `pll_logic` on 2026-12-25 with the lock detector's drift rule, which adds 15 flops and 1883 µm²
to the detector.

| Module | Cells after synth | Flip-flops | Area in sky130_fd_sc_hd (µm²) |
|---|---|---|---|
| `pll_loop_filter` | 1830 | 176 | 13958 |
| `pll_frac_accum` | 137 | 26 | 1242 |
| `pll_freq_monitor` | 348 | 112 | 4543 |
| `pll_band_search` | 411 | 34 | 2828 |
| `pll_gain_trim` | 3444 | 224 | 22469 |
| `pll_gain_adapt` | 2291 | 116 | 14444 |
| `pll_lock_detect` | 1037 | 207 | 11323 |
| `pll_sequencer` | 314 | 61 | 2917 |
| `pll_regs` | 1190 | 585 | 22674 |
| `pll_logic` | 10992 | 1534 | 94413 |

KP and KI share one multiplier on alternate cycles, and the trim's kref product takes N.f with 7 fraction bits,
which brought `pll_gain_adapt` from 22158 to 14444 µm² and `pll_gain_trim` from 25522 to 22420 µm² (22469 µm² after the wider distances of step 4).
Before the perturbation input was added, `pll_loop_filter` was 1376 cells and 10693 µm² in the same flow. No
timing has been run, because the stock flow for the logic is still to come.

## Tests

The unit tests compile small testbenches with Icarus Verilog (`iverilog -g2012`) and run them with `vvp`. Each
testbench prints its records and a closing END, and a missing END, an unknown line or a value that is not a number
fails the test.

| Test | What it checks |
|---|---|
| `tests/test_rtl_monitor.py` | counts within one of the clk_mon edges at 5.31 and 13.338 ns over every window length, consecutive windows without a gap, the first window 8 cycles after a restart, and a frequency step in both directions |
| `tests/test_rtl_regs.py` | reset values, a write reaching `ref_d` 2 to 5 edges later with one N.f pulse, writes in a row, twelve refused writes (N.f outside 12.0 to 16.0, zero gains, kref and goal, a reversed or empty window, read-only and unmapped addresses) that change nothing on either side, boundary writes, the clear pulse and the status words |
| `tests/test_rtl_lock.py` | lock at the first count after two balanced blocks, the 256-cycle sum within ±2 and the balance within ±16 on both sides, half and double the count, loss beyond ±4 in 1024 cycles (counts off before the shift) on both sides, loss on a drift beyond 1.5 counts since lock on both sides and not on counts that come back, the drift taken with the fraction of N.f (at 15.0625, 1.5 counts kept and 2 lost), whole blocks of one sign keeping lock, the sticky loss bit and its clear, the restart mask, blocks that end in acquisition left uncounted, and the headroom flag |
| `tests/test_rtl_trim.py` | gain trim against the arithmetic above in five band positions, moves to a slower and a faster band, two rejected presets in both orders, a preset saturated at −2048 against one at 950, no band reaching the target, a DAC that falls with code, five channel changes, and band search against its rule over the tt band table scaled by 0.70 to 1.3 at four channels and with the nearer band on either side |
| `tests/test_rtl_adapt.py` | the scale sequence toward the goal from both sides, its bounds, no perturbation when adaptation is off or the loop is not tracking, and gain saturation |
| `tests/test_rtl_sequence.py` | `pll_logic` around a linear DCO with noise: every output known after reset, start-up to lock with the counter released on a `ref_d` edge and its first fdiv edge where the core puts it, an in-band channel change that keeps the counter running and sets no loss, an out-of-band change that resets it, an N.f write during the trim that starts the search again, cal_fail and run cleared, and the same start-up and two channel changes on the Yosys netlist (generic cells written back as Verilog), which must match the RTL record for record |

Every test passed on the last run (`nice -n 10 .venv/bin/python -m pytest -q tests/test_rtl_*.py`). The old
behaviour of `pll_loop_filter` with the perturbation at 0 was checked in two ways: `tests/test_rtl_model.py` still
passes, and a Yosys equivalence check, run by hand and not kept as a test, proved the filter of commit e3d04ed
equal to this one with `perturb` tied to 0 in all 495 compared bits (`equiv_make`, `equiv_simple -seq 2`,
`equiv_induct -seq 2` and `equiv_status -assert` after `async2sync`). `make cosim-demo` printed the same delays as
before (0.49255 ns from `ref_d` to the buffered DAC bit, 0.46622 ns from `fdiv` to the buffered target) and
`demo_ok = 1`.

## Limits

- The accumulator dither is not built. A dither of the fraction can make the interpolator step backward or count 33
  codes, which the counter and the interpolator cannot do, so CTRL bit 2 is reserved.
- `pll_bist` is not part of this logic yet.
- The gain adaptation goal and λ have not been set from the phase-domain model, and the model does not yet repeat
  the trim, the search or the adaptation.
- The factor 40 of the first trim step and the default kref come from K_DCO at tt. A DCO whose gain is far from it
  still trims, because the two 1024-cycle windows measure the gain, but the trim codes then lie less evenly around
  the preset.
- No timing or power analysis has been run. The only gate-level simulation is the generic Yosys netlist in the
  sequence test.
- The release delay of the logic bench's plant counts 0.5 ns for the release flop and the core's kit buffer, an
  estimate until the logic has been through the flow.
- Lock is asserted on balanced blocks, which need decisions that change sign within a block. With no detector noise
  and the DCO's phase walking 16 ps rms a reference cycle, the level that the model bench measures, the hold cases
  asserted lock 79 to 119 µs after run and kept it with no loss of lock through 2048 cycles at eight of their nine
  channels and corners, while the phase error reached 446 to 947 ps; at 12.0 at fast lock was not asserted within
  8000 cycles, the loop tracking (scratch run of the nine hold cases with the walk set to 16 ps, 2026-12-25).

## Logic bench

`benches/logic.py` closes `pll_logic` around a plant built from the phase-domain model and runs every case below in
one Icarus simulation under cocotb. You run it from the project root with `.venv/bin/python benches/logic.py`. It
builds into `$SIGNOFF_DIR` (`build/logic` when that is not set), sends the simulator's log to stderr, and prints its
figures on stdout. `LOGIC_ONLY` takes a comma-separated list of case names and runs only those.

The shell `benches/logic_tb.sv` makes the reference, `ref_d` 4 ns after it and a 100 MHz `pclk`. It toggles `clk_mon`
at a half period and places each `fdiv` pulse at delays that the plant writes, so that no Python callback is spent
on a `clk_mon` edge. The plant (`model/plant.py`) steps once a reference cycle, 1 ns after `ref_d`, and while the
counter is held in reset it sleeps until an output that it follows changes, so calibration costs almost nothing.

| Part | Model |
|---|---|
| DCO | Band table at codes 0, 512 and 1023 of every band and the DAC's DNL at each carry, from the dco bench of the clean-clone CI run of commit 67d92d9 (`tests/cases/logic_dco_tt.txt`, `_slow`, `_fast`). Each band follows the quadratic through its three codes in the DAC's effective code, in which every carry steps by 1 + its DNL. A new code reaches the DCO 5 ns after the reference edge. In the hold cases the running count also walks by 3.2 ps rms a reference cycle (white frequency noise), drawn from a second generator of the same seed |
| Counter and interpolator | After a release the first `fdiv` edge comes where the core puts it: the release delay of the case's corner after the reference edge whose `ref_d` edge raised `div_rst_n` (`model/plant.py`: 5.0, 6.4 and 3.9 ns at tt, slow and fast, from the detector and counter benches and an estimate of 0.5 ns for the release flop and kit buffer), and a wait for the first interpolator edge drawn from zero to one DCO period by the seeded generator. Each count lasts 12 + n + delta/32 DCO periods (`model/accumulator.py`), from the `n`, `plus1` and `target` that the logic gives at the edge that starts it. `fdiv` is high for half the last count. |
| div8 | `clk_mon` at the DCO frequency over 8 |
| Detector | `early` is the level of `fdiv` at each reference edge moved by Gaussian noise of σ = 8 ps, seed 1, and by none in the hold cases |

### Cases

Every case is a list of named checks. A check that fails is printed as a miss and counted in `failures`, and a case
that stops early or leaves no result counts as a failure too.

| Case | Checks |
|---|---|
| reset | With both resets applied and the clocks running, and after their release, no output of `pll_logic` holds an X or Z bit (`unknown_outputs`) |
| start-up at 12.0, 15.125 and 16.0 at tt, slow and fast, and 12 + 1/64 at tt | No cal_fail, lock within 8000 cycles, a band that reaches the channel, the preset in 64 to 959, the phase error within 100 ps and the mean count equal to N.f over the 256 cycles after lock, no loss of lock, monitor counts in tracking. Over acquisition the decisions must correlate most strongly, and negatively, with the DAC change of their own cycle, which shows one cycle of latency |
| channel step from 15.125 to 15.375 and to 14.5 | Lock falls within 1024 cycles of the write and returns within 10 µs, the counter is never reset, no loss of lock. The time until the flag returns and the time until the phase error stays within 100 ps are printed |
| slip of 0.5% | After lock at 15.125 the DCO is held 0.5% fast whatever the code. Loss of lock is set, lock falls within 1088 cycles and stays low for the 4096 cycles that follow. The monitor is read at this frequency too, where a window does not hold a whole number of `clk_mon` edges |
| no band reaches | The tt table scaled so that 16.0 lies 1.5% above the top code of band 0. cal_fail is raised and lock is never asserted |
| refused writes | While locked at 15.125: N.f of 12 − 2⁻¹⁶, 16 + 2⁻¹⁶, 17.0 and 0, KP = 0 and KI = 0. Each raises `pslverr` and the refused bit, leaves NF, KP, KI, CTRL, SHIFT and WINDOW as they were, and leaves the loop locked in TRACK with the counter running. CLEAR then clears the bit |
| gain adaptation off the grid | 15 + 17/128, started once at the nominal KP and once at four times it, 64 windows of 1024 cycles in tracking. The mean KP over the last 16 windows of the high start must lie below its start. For the nominal start the loop gain g = 0.8 δ/σ, with σ the detector noise and the rms of the channel's truncation pattern combined (14.0 ps), must end within a factor 1.5 of the goal. A perturbation of KP/2 moves the next edge by the 3/4 of the cycle that follows the DAC's move, so the goal is g = 2 × ADAPT / (1024 × 3/4) |
| minimum overlap | A table whose adjacent bands all overlap by exactly 40%, built on the code curve of tt band 7. Three channels across bands 6 and 7 check as a start-up. A fourth, with WINDOW set so that neither band's preset meets it, must trim at most two bands, keep the band whose preset lies nearer mid code and lock |
| band search ×0.70, ×0.75, ×0.80 and ×0.85 | The tt table scaled, every channel from 600 to 800 MHz on a 3.125 MHz grid (65 channels, 16.0 included) checked as a start-up |
| hold at 12.0, 15.125 and 16.0 at tt, slow and fast | No detector noise and the DCO's phase walking 3.2 ps rms a reference cycle, so that the decisions come in runs of one sign while the loop holds its phase. No cal_fail, lock within 8000 cycles, a band that reaches the channel and the preset in 64 to 959, then for the 2048 cycles after lock: lock held, no loss of lock, the phase error within 100 ps. These cases run last, so that every case before them keeps the start phases of its place in the run |

### Figures

| Figure | Meaning |
|---|---|
| `failures` | failed checks over every case |
| `unknown_outputs` | outputs of `pll_logic` with an X or Z bit in the reset case |
| `cold_start_misses` | start-up cases with a failed check or no result (project row cold_start_logic) |
| `quiet_hold_misses` | hold cases with a failed check or no result (project row lock_hold_quiet) |
| `monitor_error_ppm` | worst error of a 2048-cycle monitor count against the plant's frequency, at every start-up channel and corner and in the slip |
| `run_seconds` | wall time of the bench |

The monitor counts over back-to-back 256-cycle windows in tracking, so the bench takes the monitor's own count and
done strobe from inside `pll_logic` and adds eight windows in a row. Each sum is compared with the `clk_mon` edges
that the plant's frequency gives over exactly those reference cycles, taking the synchroniser's lag of two `ref_d`
edges into account. The measurement code is in `benches/logic_figures.py` and is tested by
`tests/test_logic_figures.py`, and the plant by `tests/test_plant.py`.

### Results

The bench was run on 2026-12-25 on the RTL with the lock detector's drift rule with
`signoff sim signoff/pll.toml logic`, in 110 s of wall time. It made 1274 checks in 31 cases, every case ran to its
end, and no check failed.

| Figure | Value |
|---|---|
| `failures` | 0 |
| `unknown_outputs` | 0 |
| `cold_start_misses` | 0 |
| `quiet_hold_misses` | 0 |
| `monitor_error_ppm` | 181.4, in the slip (+181 and −93 ppm). The sums at the locked channels read within 1 ppm, because a window there holds a whole number of edges |

| Case | Result |
|---|---|
| start-up | lock 64.8 to 71.6 µs after run at every channel and corner, worst phase error after lock 7.3 to 11.3 ps on the grid and 23.9 ps at 12 + 1/64, the decisions correlating −0.13 to −0.18 with the DAC change of their own cycle |
| 15.125 to 15.375 | lock falls 0.12 µs after the write and returns after 8.8 µs, and the phase error stays within 100 ps from 4.78 µs |
| 15.125 to 14.5 | lock falls 0.12 µs after the write and returns after 8.8 µs, and the phase error stays within 100 ps from 2.96 µs |
| slip of 0.5% | loss of lock set by the drift, lock falls 188 cycles into the slip and stays low |
| no band reaches | cal_fail 52.5 µs after run, lock never asserted |
| refused writes | every write refused with `pslverr` and the status bit, registers and loop untouched |
| gain adaptation | from the nominal KP, g rises from 0.057 to 0.084 against a goal of 0.104, and from four times it KP falls from 3984 to 2384 and g from 0.237 to 0.142 |
| minimum overlap | every channel locks, and with the narrowed window trim measures bands 6 and 7 and keeps band 7 |
| band search | all 260 channels of the four scaled tables lock without cal_fail, each with a band that reaches it and its preset in 64 to 959 |
| hold | lock 67.3 to 71.6 µs after run and held with no loss of lock through the 2048 cycles after it at every channel and corner, worst phase error 27.7 to 37.2 ps |

The step to 14.5 depends on where the retarget finds the integral, which sets the preset 3 to 5 codes from the
channel's code. Run alone or after other cases (`LOGIC_ONLY`), which changes the noise and the start phases, it
returned the flag after 7.5 to 11.4 µs in six runs, so the 10 µs check of this case does not hold in every
realization (`doc/failures/logic_cold_start_release_phase.md`).
