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

RESULTS_TABLE

## Running it

You need the tools of this machine on the path: ngspice 45 with its Icarus co-simulation library, xschem, Icarus
Verilog, Yosys with read_slang, and the sky130A PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off
command installed on this machine, which runs every bench at every corner and holds each figure to the specification's
limits. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item
is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | Creates the Python environment in `.venv` with the project's own dependencies |
| `make lock` | Runs the whole loop on transistors at the typical corner |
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
