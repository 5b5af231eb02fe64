# Fractional-N bang-bang digital PLL for SKY130

This IP is a fractional-N bang-bang digital PLL for the SKY130 process at 1.8 V. It generates a 600 to 800 MHz clock for
a memory PHY from a 50 MHz reference. The fraction is made by a harmonic-rejection current-steering phase interpolator
in the feedback divider, so the bang-bang detector sees only the interpolator's INL and can be used at fractional
channels.

```
 ref 50 MHz ──► bbpd ──early, ref_d──► loop filter + ΔΣ ──dac[9:0], band[3:0]──► dco ──ph0..ph7──► interp ──► counter ──fdiv──┐
                 ▲                                                                 │             ▲ target, load   │ n, plus1    │
                 └─────────────────────────────────────────────────────────────────┼─────────────┴─ accumulator (fdiv) ◄───────┤
                                                                                   ├──► div8 ──► clk_mon
                                                                                   └──► cml2cmos ──► clk_out
```

## Results

The figures below come from sign-off runs (`signoff sim`, or the clean-clone runs of `bash .ci/run`) on the schematic netlists with estimated wire loads, each row naming
its run. The divider rows come from the clean-clone CI run of commit d9ebc16 (2026-12-23), the loop rows from `signoff sim` runs
of 2026-12-25 with the detector trimmed on the counter's edges, and the
interpolator rows from runs of the same day on the working tree with the interpolator's two-stage phase drivers; the
logic rows from the logic bench; the rows of the phase-domain model from the clean-clone CI run of 6903958 (2026-12-25), except cold_start_model; the DCO rows from the working tree that
became commit 64fd2bc, which the drivers do not change (they present the DCO's sized load within 0.15 fF,
doc/interp.md); the block benches (counter, div8, cml2cmos) from the clean-clone CI run of d9ebc16, and the detector's from runs of 2026-12-25 with its trim set on the counter's edges (doc/bbpd.md). The interpolator is drawn (doc/interp.md, Layout) and passes DRC and LVS, but with its extracted netlist the divider miscounts at every corner, fast included, and the loop does not lock (doc/interp.md, Extracted block), so every row below is from the schematic except the inl_nominal row of signoff/interp.toml, which is from the extracted block. Every row that is not met, and
every part not built yet, is listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench and run |
|---|---|---|---|---|---|
| range_low: lowest band at code 0 | at most 600 MHz | 393.5 | 294.1 | 568.8 | dco, `signoff sim signoff/pll.toml dco -j 5` |
| range_high: highest band at code 1023 | at least 800 MHz | 1158 | 952.8 | 1501 | same run |
| band_overlap | at least 10% | 62.58 | 51.44 | 70.73 | same run |
| pushing (stretch) | at most 0.3 %/% | 0.323, missed | 0.348, missed | 0.321, missed | same run |
| range_low_pvt (project row), worst of the corner's four supply and temperature ends | at most 600 MHz | 412.1 | 298.5 | 585.3 | same run |
| range_high_pvt (project row) | at least 800 MHz | 1091 | 890.1 | 1390 | same run |
| band_overlap_pvt (project row) | at least 40% | 58.48 | 51.44 | 63.88 | same run |
| band_overlap_corners (project row) | at least 40% | 62.58 | 51.44 | 70.73 | same run |
| dnl (project row), worst of every corner and end | within ±0.5 LSB | +0.256 | +0.396 | −0.404 | same run |
| creep (project row): DCO held at one code 100 ns to 2 µs after a band change | within ±0.25 LSB | +0.004 | −0.020 | −0.000 | dco_dynamic, `signoff sim signoff/pll.toml dco_dynamic -j 3` |
| dither (project row): mean frequency under a code toggled every 20 ns against its static mean | within ±0.25 LSB | −0.079 | −0.169 | −0.085 | same run |
| counter_speed | at least 1000 MHz | 2000 | 2000 | 2000 | counter (top of its sweep), clean-clone CI run of d9ebc16 |
| monitor_prescaler_speed | at least 1500 MHz | 4000 | 4000 | 4000 | div8 (top of its sweep), same run |
| output_duty at 800 MHz into 100 fF | 45 to 55% | 50.9 | 53.2 | 48.1 | cml2cmos, same run (52.9 at slow in the run of c8844be) |
| detector_offset, worst of 10 mismatch samples, fdiv and fdivb from kit buf_4 cells | at most 20 ps | 11.51 | 10.18 | 14.03 | bbpd, `signoff sim signoff/pll.toml bbpd` (2026-12-25) |
| detector_offset_core (project row), the same with the counter driving fdiv and fdivb as in the core | at most 20 ps | 5.19 | 5.84 | 4.64 | bbpd_core, `signoff sim signoff/pll.toml bbpd_core -j 6` (2026-12-25) |
| inl, worst of 10 mismatch samples, each at its own code for 756.25 MHz | at most 8 ps | | 12.57, missed (5.25 to 12.57) | | interp on the real phase path, `signoff sim signoff/pll.toml interp --corner slow -j 2` (2026-12-23) |
| inl_nominal (signoff/interp.toml): INL of the extracted block without mismatch, DCO searched to the channel | at most 8 ps | 292.19, missed (2.81 on the schematic) | 640.78, not judged (the engine never steps) | 6.16, not judged, and only with each code held still | interp deck on the extracted block, scratch runs of 2026-12-23 (doc/interp.md, Extracted block) |
| inl_pvt (project row): INL without mismatch, worst of the corner's four supply and temperature ends | at most 8 ps | | 3.51 | 5.79 | interp_ends, `signoff sim signoff/pll.toml interp_ends -j 2` (2026-12-23) |
| fractional_division | at most 5 ps | 0.41 | 3.04 | 1.21 | divider, clean-clone CI run of d9ebc16 (2026-12-23) |
| fractional_division_offgrid (project row): 12 + 1/64, 15 + 63/64 and 15 + 30/32 | at most 5 ps | 5.21, missed | 6.89, missed | 7.80, missed | same run; 15 + 30/32 alone, whose moves of 2 codes see the four-code pattern: 4.68, 2.23 and 7.80 |
| fractional_division_inl (project row): INL span on the divider's path | at most 3 ps | 4.74, missed | 2.42 | 9.10, missed | same run |
| fractional_division_scatter (project row): same counts, two start times | at most 1 ps | 0.03 | 0.31 | 1.16, missed | same run |
| fractional_division_tail (project row): after a move of 28 codes or more | at most 1 ps | 1.67, missed | 5.45, missed | 1.18, missed | same run |
| lock_typical: worst phase error, 16 cycles from 8 after the gear shift | at most 100 ps | 10.02 | | | loop, `signoff sim signoff/pll.toml loop --corner C` at each corner on the working tree with the detector trimmed on the counter's edges (2026-12-25): whole transistor deck at tt |
| lock_corners | at most 100 ps | 10.02 | 3.35 | 25.39 | whole deck at tt, settling run at slow and fast, same runs |
| lock_window_mean (project row) | within ±25 ps | +3.19 | +1.39 | −19.73 | same runs |
| lock_hold (project row): worst error from the shift to cycle 600, the run continued in the model from its own records | at most 100 ps | 20.25 | 7.43 | 25.39 | same runs |
| lock_count_error (project row) | at most 5 ps | | 2.43 | 1.78 | ten-cycle runs on transistors at a 13 ps step, same runs |
| lock_wrong_sign (project row) | at most 0 | | 0 | 0 | same runs |
| model_agreement | at most 20% | 19.58 | 0.93 | 3.52 | the model on the static curve against the whole deck's 64 acquisition cycles at tt and the ten-cycle runs at slow and fast, same runs |
| logic_bench: failed checks of the logic bench around the model | at most 0 | 0 | | | logic, `signoff sim signoff/pll.toml logic` on the RTL with the lock detector's drift rule (2026-12-25): 1274 checks in 31 cases, RTL and plant in Icarus under cocotb |
| logic_reset: outputs unknown after reset | at most 0 | 0 | | | same run |
| monitor_error: worst 2048-cycle monitor count against the plant's frequency | at most 500 ppm | 181.4 | | | same run; the worst is in the 0.5% slip, within 1 ppm at the locked channels |
| cold_start_logic (project row): start-up cases that miss a check, with fdiv released where the core puts it | at most 0 | 0 (12.0, 15.125 and 16.0 at tt, slow and fast tables, 12 + 1/64 at tt) | | | same run; lock 64.8 to 71.6 µs after run |
| lock_hold_quiet (project row): start-ups with no detector noise and the DCO's phase walking 3.2 ps rms a cycle that miss a check, lock held for 2048 cycles | at most 0 | 0 (12.0, 15.125 and 16.0 at tt, slow and fast tables) | | | same run; worst phase error over the hold 27.7 to 37.2 ps |
| bandwidth_low and bandwidth_high: tracking bandwidth after gain trim, least to most over 12.0, 15.125, 16.0 and two off-grid channels at a mid-segment and a boundary code | 0.7 to 1.4 MHz | 0.375 to 0.424, missed | 0.364 to 0.420, missed | 0.402 to 0.481, missed | model bench, clean-clone CI run of 6903958 (2026-12-25), the same figures as `signoff sim signoff/pll.toml model --corner C` on its working tree: the phase-domain model fed by this corner's runs on the schematic |
| peaking | at most 1.5 dB | 2.07, missed | 2.13, missed | 1.94, missed | same run |
| jitter, 10 kHz to 25 MHz at 756.25 MHz, an estimate from simulated sensitivities and device noise | at most 15 ps | | 169.36, missed | | same run; 166.64 ps from the DCO, 30.22 from the limit cycle |
| spur at 6.25 MHz on 756.25 MHz: fails, because the specification feeds it from the extracted INL and none can be taken, the drawn block miscounting in the divider; the figures are from the schematic INL on the real phase path | at most −35 dBc | −74.80 | −83.26 | −81.00 | same run |
| relock (stretch) | at most 10 µs | 82.66, missed | 81.68, missed | 81.50, missed | same run; at tt no change settles within the run of 82.66 µs, printed as that floor |
| drift_room (project row): least DAC room after the supply drift, every channel on a 3.125 MHz grid | at least 0 LSB | 214.16 | 84.94 | 67.99 | same run; supply drift only, at the corners themselves |
| cold_start_model (project row): cold starts that do not hold the phase, nine release phases at each of 12.0, 15.125 and 16.0 | at most 0 | 0 | 0 | 0 | model bench, `signoff sim signoff/pll.toml model --corner C` on the working tree that became commit ce3d878 (2026-12-24), with fdiv released where the core puts it, 3.89 to 8.02 ns after the reference edge; shifts at cycles 470 to 1102 |
| cold start (printed, no row): settling after the counter's release | | 163.84, not settled | 163.84, not settled | 163.84, not settled | same runs; the run's length, printed as a floor, because the DCO's noise keeps every 16-cycle window from staying within 100 ps |
| power at 756.25 MHz | at most 24 mW | 7.176 | | | loop: whole transistor deck at tt, same runs |
| power by block, same window | | dco 2.170, interp 3.538 (budget 7), output converter 0.700, counter 0.368, bias 0.192, div8 0.116, detector 0.054, boundary 0.039 | | | same run |

The loop bench proves lock at every corner (doc/loop.md, Closed-loop bench). At tt it runs the whole loop on
transistors, every analog block with the loop filter and accumulator as RTL in d_cosim: it found the channel at band
4 near code 383.6 from a fine run of three codes, started at code 383 with fdiv about 104 ps late, locked within
±16 ps from cycle 20, and the filter shifted gear at its cycle limit of 64 because the DAC's phase kick at the carry
from 384 to 383 kept the signs of its limit cycle from balancing (doc/failures/dco_dac_carry_kick.md). The 16 cycles
from cycle 72 read 10.02 ps worst and +3.19 ps mean, and the model continuing the deck's own records held it within
20.25 ps to cycle 600. At slow and fast it runs the specification's two-run form. The settling run, with a
behavioural oscillator, interpolator and counter fitted to the bench's own measurements at that corner and the
transistor detector, bias cell and RTL, gives lock_corners, lock_window_mean and, continued in the model, lock_hold.
Ten reference cycles of the whole transistor loop at a 13 ps step, started at the locked code with about 150 ps of
error in acquisition gear, give the count error, the sign of every correction and the model comparison. The bench
prints which run each figure comes from. Every loop figure above comes from the `signoff sim` runs of 2026-12-25, in
which the bench took 3802, 2073 and 2702 s at tt, slow and fast, side by side.

The logic around the loop (sequencer, band search, gain trim, gain adaptation, lock detector, frequency monitor and
APB registers, doc/logic.md) is synthesised by Yosys and closed around the phase-domain model by the logic bench: it
calibrates and locks at every channel of the four scaled band tables, relocks after channel steps without resetting
the counter, refuses out-of-range writes, flags a slip from the monitor counts since lock, and keeps lock while the
decisions run in one sign. The built-in self-test and the logic's flow rows are not measured yet.

The model bench (doc/model.md) measures at every corner the DCO's band table, DNL and pushing, the interpolator's INL
at the channel, the detector's offset and the DCO's noise sources (its ISF from charge kicks and its device noise
from .noise), and runs the phase-domain model after gain trim. The DCO's noise is far above what the loop was planned
for: about −77 dBc/Hz at 1 MHz, 14 dB of it from the DAC's reference diode and the bias cell through the head
mirror. The loop then settles near 0.4 MHz, and bandwidth, peaking, jitter and relock are missed at every corner
(doc/failures/dco_bias_noise.md). The jitter figure is an estimate from simulated sensitivities and device noise.
The spur and the drift room are met.

### Run time

The clean-clone run of `bash .ci/run` on commit 4f7f8d3 (2026-12-23), the first with the drawn interpolator's own
configuration, passed with `SIGNOFF OPEN` in 5873 s (98 minutes) of wall time and 12.4 core-hours of CPU
(doc/ci_times.md). The loop bench took 55 to 62 minutes at each corner, the divider 70 to 74 and the model bench 20 to
23. That is over the ceiling of 90 minutes and the plan's 60 minutes and 8 core-hours, and far over the
specification's 30-minute aim. The budgets still missed are listed in `signoff/pending` (divider_fast_time,
run_budgets).

## Running it

You need the tools of this machine on the path: ngspice 45 with its Icarus co-simulation library, xschem, Icarus
Verilog, Yosys with read_slang, Magic, Netgen and KLayout, and the sky130A PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off
command installed on this machine, which runs every bench at every corner and holds each figure to the specification's
limits. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item
is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | Creates the Python environment in `.venv` with the project's own dependencies |
| `make lock` | Runs the loop bench at the typical corner, the whole loop on transistors (4200 s beside the slow and fast runs, 2026-12-23) |
| `make loop CORNER=slow` | Runs the loop bench at one corner into `build/signoff/loop-CORNER` (the two-run form at slow and fast, 2022 and 2827 s with the three corners side by side, 2026-12-23) |
| `make crossings` | Runs the dco bench outside CI at the four corners in which the passives move against the transistors (doc/crossings.md) |
| `make synth` | Synthesises every logic module and the top `pll_logic` with Yosys and checks each netlist |
| `make layout` | Draws the interpolator with Magic into build/layout (interp.mag, its part cells and interp.gds) |
| `make layout-png` | Draws doc/img/interp_layout.png from that GDS with KLayout |
| `make test` | Builds everything from source, draws the interpolator, runs the project's tests, runs `signoff run signoff/interp.toml` (DRC, LVS, extraction and the extracted block's INL) beside `signoff run signoff/pll.toml`, and prints `signoff/pending` |

CI runs `bash .ci/run`, which installs what it uses and then runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics, one block a file |
| `spice/` | `pll_core.spice`, the blocks with the kit cells that buffer the logic boundary |
| `layout/` | Magic Tcl scripts of the drawn interpolator, one for the top level and one for each part |
| `rtl/` | SystemVerilog logic |
| `benches/` | ngspice decks, bench scripts and the waveform measurements |
| `model/` | Phase-domain model of the loop in NumPy and SciPy |
| `signoff/` | Sign-off configuration, the specification's locked limits and the pending list |
| `doc/` | Datasheet sections of the blocks, the design review and notes on design failures |
| `tests/` | The project's own tests, with inputs in `tests/cases/` |
