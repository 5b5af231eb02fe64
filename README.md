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

The figures below come from one run of `bash .ci/run` in a clean clone of commit c8844be (2026-12-21, empty HOME, CI
set), on the schematic netlists with estimated wire loads, except where the last column names a later run. No block is
drawn yet, so no figure is from an extracted layout. That run ended SIGNOFF OPEN: every row that is not met, and every
part not built yet, is listed in `signoff/pending`. Since then the interpolator's engine registers its sub-step
decision a cycle ahead and the counter's load strobe comes a period earlier, and the dco bench measures the DAC's DNL
and runs at every supply and temperature crossing. The rows of those changes come from `signoff sim` runs of
2026-12-21 on the present design, named below. The whole tt deck has not been run again since c8844be.

| Row | Limit | tt | slow | fast | Bench and run |
|---|---|---|---|---|---|
| range_low: lowest band at code 0 | at most 600 MHz | 407.1 | 354.4 | 499.9 | dco |
| range_high: highest band at code 1023 | at least 800 MHz | 1130 | 1048 | 1259 | dco |
| band_overlap | at least 10% | 42.94 | 10.83 | 60.56 | dco |
| pushing (stretch) | at most 0.3 %/% | 1.12, missed | 1.69, missed | 1.00, missed | dco |
| range_low_pvt (project row), every supply and temperature end | at most 600 MHz | 572.7 | 406.8 | 803.8, missed | dco at each corner's four ends, `signoff sim signoff/pll.toml dco --corner CORNER -j 2` |
| range_high_pvt (project row) | at least 800 MHz | 815 | 628.6, missed | 1116 | same runs |
| band_overlap_pvt (project row) | at least 40% | 25.73, missed | 10.83, missed | 34.28, missed | same runs |
| band_overlap_corners (project row) | at least 40% | 42.94 | 10.83, missed | 60.56 | same runs |
| dnl (project row), every corner and end | within ±0.5 LSB | −1.246, missed | −2.233, missed | +0.940, missed | same runs |
| counter_speed | at least 1000 MHz | 2000 | 2000 | 2000 | counter (top of its sweep) |
| monitor_prescaler_speed | at least 1500 MHz | 4000 | 4000 | 4000 | div8 (top of its sweep) |
| output_duty at 800 MHz into 100 fF | 45 to 55% | 50.8 | 52.9 | 48.1 | cml2cmos |
| detector_offset, worst of 10 mismatch samples | at most 20 ps | 3.59 | 6.76 | 6.68 | bbpd |
| inl, worst of 10 mismatch samples | at most 8 ps | | 78.8, missed (19.6 to 78.8) | | interp, the real phase path |
| fractional_division | at most 5 ps | 9.67, missed | 9.61, missed (flag one inverter after the clock) | 11.95, missed | divider, `signoff sim signoff/pll.toml divider --corner CORNER` on 7667878 (tt, fast) and after d58e4c0 (slow) |
| fractional_division_offgrid (project row) | at most 5 ps | 7.71, missed | 10.27, missed (same) | 6.32, missed | same runs |
| lock_typical: worst phase error, last 16 cycles | at most 100 ps | 30.96 | | | loop: whole transistor deck |
| lock_corners | at most 100 ps | 30.96 | 68.09 | 17.23 | loop: whole deck at tt, settling run at slow and fast. At slow: `signoff sim signoff/pll.toml loop --corner slow` on 87c77ce, 2026-12-21. |
| lock_window_mean (project row) | within ±25 ps | +6.82 | −35.56, missed | −2.19 | loop: whole deck at tt, settling run at slow and fast. At slow: `signoff sim signoff/pll.toml loop --corner slow` on 87c77ce, 2026-12-21. |
| lock_count_error (project row) | at most 5 ps | | 12.81, missed | 10.59, missed | loop: ten-cycle run on transistors. At slow: `signoff sim signoff/pll.toml loop --corner slow` on 87c77ce, 2026-12-21. |
| lock_wrong_sign (project row) | at most 0 | | 0 | 0 | loop: ten-cycle run on transistors. At slow: `signoff sim signoff/pll.toml loop --corner slow` on 87c77ce, 2026-12-21. |
| model_agreement | at most 20% | 237, missed | 42.5, missed | 76.2, missed | loop: model against the whole deck's 72 acquisition cycles at tt, against the ten-cycle run at slow and fast. At slow: `signoff sim signoff/pll.toml loop --corner slow` on 87c77ce, 2026-12-21. |
| power at 756.25 MHz | at most 24 mW | 6.095 | | | loop: whole transistor deck |
| power by block at 756.4 MHz (open loop) | | 6.12: dco 1.89, interp 2.84, output converter 0.71, counter 0.37, bias 0.15, div8 0.12, detector 0.03 (idle), rest 0.03 | | | scratch copy of the divider bench's second lane at tt with the present netlists and the core's sense sources, 150 to 259 ns (channels 12 and 12 + 1/64), `ngspice -b`, 2026-12-21 |

The loop bench proves lock at every corner (doc/loop.md, Closed-loop bench). At tt it runs the whole loop on
transistors, every analog block with the loop filter and accumulator as RTL in d_cosim: it found the channel at band
5 near code 606.8, started at code 605 with fdiv about 100 ps late, shifted gear at cycle 72 as the model planned and
held the last 16 of 88 cycles within 31 ps. At slow and fast it runs the specification's two-run form. The settling
run, with a behavioural oscillator, interpolator and counter fitted to the bench's own measurements at that corner
and the transistor detector, bias cell and RTL, gives lock_corners and lock_window_mean. Ten reference cycles of the
whole transistor loop, started at the locked code with about 150 ps of error in acquisition gear, give the count
error, the sign of every correction and the model comparison. The bench prints which run each figure comes from.

The rows of the phase-domain model (bandwidth, peaking, jitter, spur, relock), the logic's bench and flow rows and
the crossings rows are not measured yet.

### Run time

The clean-clone run took 3819 s (63.7 minutes) of wall time and 5.19 core-hours of CPU. That is inside the project's
budget of 75 minutes and 9 core-hours, and doc/ci_times.md gives every bench at every corner. It misses the
specification's aim of 30 minutes by 33.7 minutes. The whole transistor deck at tt is one ngspice process that runs
88 reference cycles with every analog block on transistors, at time steps of tens of picoseconds, and it alone took
46.8 minutes. signoff started the loop bench 13.2 minutes into its run, after the block benches and the divider, so
the deck ended the run. The divider's lanes, the ten-cycle run at fast and a few block runs took longer than their
budgets a run while the machine was loaded; they are listed in `signoff/pending` (divider_fast_time, run_budgets).

## Running it

You need the tools of this machine on the path: ngspice 45 with its Icarus co-simulation library, xschem, Icarus
Verilog, Yosys with read_slang, and the sky130A PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off
command installed on this machine, which runs every bench at every corner and holds each figure to the specification's
limits. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item
is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | Creates the Python environment in `.venv` with the project's own dependencies |
| `make lock` | Runs the loop bench at the typical corner, the whole loop on transistors (about 50 minutes) |
| `make loop CORNER=slow` | Runs the loop bench at one corner into `build/signoff/loop-CORNER` (the two-run form at slow and fast, 15 to 20 minutes on a quiet machine) |
| `make crossings` | Runs the dco bench outside CI at the four corners in which the passives move against the transistors (doc/crossings.md) |
| `make test` | Builds everything from source, runs the project's tests, runs `signoff run signoff/pll.toml` and prints `signoff/pending` |

CI runs `bash .ci/run`, which installs what it uses and then runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics, one block a file |
| `spice/` | `pll_core.spice`, the blocks with the kit cells that buffer the logic boundary |
| `rtl/` | SystemVerilog logic |
| `benches/` | ngspice decks, bench scripts and the waveform measurements |
| `model/` | Phase-domain model of the loop in NumPy and SciPy |
| `signoff/` | Sign-off configuration, the specification's locked limits and the pending list |
| `doc/` | Datasheet sections of the blocks, the design review and notes on design failures |
| `tests/` | The project's own tests, with inputs in `tests/cases/` |
