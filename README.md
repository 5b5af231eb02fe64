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

The figures below come from one run of `bash .ci/run` in a clean clone (empty HOME, CI set, 2026-12-20, commit
abb0894), on the schematic netlists with estimated wire loads. No block is drawn yet, so no figure is from an extracted
layout. Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| range_low: lowest band at code 0 | at most 600 MHz | 407 | 354.4 | 499.9 | dco bench, transistors |
| range_high: highest band at code 1023 | at least 800 MHz | 1127 | 1043 | 1259 | dco bench, transistors |
| band_overlap | at least 10% | 41.8 | 12.7 | 59.0 | dco bench, transistors |
| pushing (stretch) | at most 0.3 %/% | 1.18, missed | 1.51, missed | 1.11, missed | dco bench, transistors |
| counter_speed | at least 1000 MHz | 2000 | 2000 | 2000 | counter bench (top of its sweep) |
| monitor_prescaler_speed | at least 1500 MHz | 4000 | 4000 | 4000 | div8 bench (top of its sweep) |
| output_duty at 800 MHz into 100 fF | 45 to 55% | 50.8 | 52.9 | 48.1 | cml2cmos bench |
| detector_offset, worst of 10 mismatch samples | at most 20 ps | 3.6 | 6.8 | 6.7 | bbpd bench |
| fractional_division | at most 5 ps | 6.9, missed | 11.4, missed | not reached | divider bench |
| fractional_division_offgrid (project row) | at most 5 ps | 22.9, missed | 46.4, missed | not reached | divider bench |
| lock_typical: worst phase error, last 16 cycles | at most 100 ps | 41.0 | | | loop bench, whole loop on transistors |
| power at 756.25 MHz | at most 24 mW | 6.09 | | | loop bench, whole loop on transistors |

The loop bench runs the whole loop on transistors (every analog block, with the loop filter and accumulator as RTL in
d_cosim) at tt only. In that run it found the channel at band 5, code 610.5 (K_DCO 156.5 ppm an LSB), preset the DAC
to 608 with fdiv 99 ps late, shifted gear at cycle 64 as the model planned, and held the last 16 of 80 cycles within
41 ps. The bench took 65 minutes, so its runs at the slow and fast corners need the specification's two-run form,
which is not built yet. The divider bench at fast had not finished its seven channels after 60 minutes in that run, and now has 100.
The rows of the phase-domain model (bandwidth, peaking, jitter, spur, relock, agreement), the interpolator's INL with
mismatch, and the logic's bench and flow rows are not measured yet. The whole CI run took 75 minutes.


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
| `make loop CORNER=slow` | Runs the loop bench at one corner into `build/signoff/loop-CORNER` (the two-run form at slow and fast, about 15 to 25 minutes) |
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
