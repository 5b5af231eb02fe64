# Closed-loop development deck

The development deck closes the PLL loop on behavioural blocks and then puts the blocks back on transistors one group
at a time, so that you can tell which block moves the loop away from the model. It is a development aid and not a
signed-off bench: the behavioural blocks use ideal B-sources, a kit-free 1 nF integrator and XSPICE bridges and flops,
which the benches that signoff runs never contain. Its figures name their stage and never stand in for a row of the
specification.

Every stage keeps what the transistor loop bench (`benches/loop.py`) has at the logic boundary. The loop filter and
the fractional accumulator run as RTL in `d_cosim` on Icarus, every line between the logic and the analog blocks passes
a kit buffer with its 20 fF wire load as in `spice/pll_core.spice`, and the reference comes from a PWL source with
80 ps edges through a kit buffer.

## Stages

| Stage | Oscillator | Divider (interpolator, counter) | Detector |
|---|---|---|---|
| `behavioural` | behavioural | behavioural | behavioural |
| `bbpd` | behavioural | behavioural | transistor `bbpd` |
| `divider` | behavioural, eight phases shaped like the DCO's | transistor `interp` and `counter`, with `bias`, `div8` and `cml2cmos` | transistor `bbpd` |
| `transistor` | transistor `dco` | transistor | transistor |

The `transistor` stage is the loop bench itself. `benches/loop_dev.py` does not run it, and you run it with
`make lock` or `signoff sim signoff/pll.toml loop --corner tt`.

## Behavioural blocks

The oscillator reads its code from the ten buffered DAC lines as analog levels (code = Σ 2^i · v(dac_i)/vdd), so a
code change takes effect as the kit buffers switch. Its frequency is linear in the code,
f = F_LOCK · (1 + K_DCO · (code − LOCK_CODE)), and a B-source current of f in GHz charges a 1 nF capacitor, whose voltage
is the phase in DCO cycles. It takes no band input.

The behavioural divider integrates the same frequency only while the counter's reset line is high, so its phase counts
DCO cycles from the release of reset. fdiv is vdd/2 · (1 − tanh(90 · cos(2π · phase / N.f))), which rises every N.f
cycles with a 50% duty and edges of about 80 ps, and fdivb is its complement. N.f comes from the accumulator word that
the RTL uses (15 + 0x2000/65536 = 15.125). The accumulator still runs in the logic, but its target, n and plus1 lines
are left unloaded in the behavioural stages.

The behavioural detector samples fdiv with an XSPICE `d_dff` on the rising edge of the buffered reference, and
`early` follows the edge by 1 ns as the transistor detector's retiming flop does. `ref_d` is the reference delayed by
3.8 ns (the transistor detector at tt gives 3.80 to 3.89 ns). Because the bridges see the analog nodes only at time
points up to 26 ps apart, the deck forces time points every 2 ps for 60 ps on either side of each expected reference
edge. Without them the loop locked with fdiv 25 ps late.

In the `divider` stage the oscillator drives eight phases, ph(k+1) lagging ph(k) by T/8, each
0.903 + 0.910 · tanh(1.2 · sin(2π(phase − k/8))) / tanh(1.2) volts. Swing and rise time come from one run of the
transistor DCO in the open-loop core at tt (band 5, code 594, 755.2 MHz, 2026-12-20, working tree after 2d7cf22): the
phases run from −0.007 V to 1.813 V with 190 to 210 ps from 20% to 80%. The measured duty at mid-swing (0.48) is not
modelled. The bias cell feeds the interpolator and the output converter, and its DCO output ends in an NMOS diode.

## Sequence

Each stage runs the sequence of the loop bench. The logic is compiled by the loop bench's `compile_logic` with band 5
and the DAC preset 2 LSB below the locked code, and the gear shift and run length come from its `plan`, which runs
`scripts/loop_plan.py`. The counter (or the behavioural divider) is held in reset for 100 ns. A start run with the
reference held low after one calibration pulse times the first fdiv edges and the reference path, and the main run
places the first reference edge so that fdiv is 100 ps late at the detector. The reference ramp starts half an edge
(40 ps) before its mid-swing crossing, and the deck allows for it, so cycle 0 starts at 100 ps as in the model.

The decks use trap integration with a 26 ps step limit, KLU and `set xtrtol=7`, as the loop bench does.

## Running a stage

    .venv/bin/python benches/loop_dev.py --stage behavioural --corner tt --dir build/loop_dev/behavioural

or `make loop-dev STAGE=bbpd`. The script takes the corner's models from `SIGNOFF_HEADER` and the cells from
`SIGNOFF_NETLIST` when signoff sets them, and otherwise writes a header like signoff's from the kit and concatenates
the leaf netlists in `build/xschem` (run `make netlists rtl` first).

| Option | Default | Function |
|---|---|---|
| `--stage` | | `behavioural`, `bbpd`, `divider` or `transistor` |
| `--corner` | tt | tt, slow or fast |
| `--dir` | | run folder |
| `--header`, `--netlist` | see above | models and cells |
| `--lock-code` | 610.46 | locked code of the behavioural oscillator |
| `--kdco-ppm` | 156.5 | K_DCO in ppm an LSB |
| `--f-lock-mhz` | 756.25 | oscillator frequency at the locked code |
| `--band` | 5 | band preset of the logic |
| `--cycles` | the plan's run | reference cycles of the main run |

The defaults are the tt figures that the loop bench measured on the transistor core. The script prints the phase error
of every cycle beside the model's, then these figures, and exits with 1 when the loop has not locked or a run failed.

| Figure | Meaning |
|---|---|
| `lock_error_ps` | worst \|t(fdiv) − t(ref)\| at the detector inputs over the last 16 reference cycles |
| `settle_cycle` | first cycle from which every 16-cycle window stays within 100 ps |
| `model_difference_ps` | largest \|simulated − model\| phase error over the cycles run, with the cycle |
| `run_seconds` | wall time of the stage, start and main runs included |

The model is the noiseless trace of `scripts/loop_plan.py --trace` at the same K_DCO, locked code, preset, initial
phase and gear shift.

## Results

The stages below were run at tt on 2026-12-20 on the working tree after 2d7cf22, one ngspice thread each, with the
loop bench's figures of that tree (locked code 593.81, K_DCO 158.7 ppm an LSB, gear shift at cycle 64, run of 80
cycles). The defaults above are those of the later DAC with series stacks. The divider stage was cut to 64 cycles with `--cycles 64`,
so its window (cycles 48 to 63) lies in the acquisition gear. The model row is the noiseless trace that every stage is
compared with.

| Stage | Cycles | lock_error_ps | Mean phase in the window | settle_cycle | model_difference_ps (cycle) | Run time |
|---|---|---|---|---|---|---|
| model | 80 | 2.33 | −0.8 ps | 15 | | |
| `behavioural` | 80 | 3.31 | −1.1 ps | 15 | 7.46 (47) | 121 s |
| `bbpd` | 80 | 6.47 | +3.6 ps | 15 | 12.96 (62) | 191 s |
| `divider` | 64 | 19.51 | +9.2 ps | 16 | 20.32 (59) | 2092 s |
| `transistor` | | not run by this script | | | | |

Every stage locks. The behavioural stage follows the model within 7.5 ps. The transistor detector moves the lock
point by about 4 ps, with fdiv late, which is of the size of the detector's own offset. In the divider stage the loop
locks about 9 ps late, and the phase error follows a pattern that repeats every eight counts. With N.f = 15.125 the
interpolator's target steps by 4 codes a count, so it comes back to the same code every eight counts. Integrating the
oscillator's frequency from the saved code gives the position of every fdiv edge against its ideal time. These
positions lie between −4.2 ps and +3.1 ps, their means by interpolator code range from −2.6 ps to +2.1 ps, and the
worst period error is 6.7 ps, above the 5 ps of the row fractional_division. Over the same cycles 48 to 63 the model
stays within 4.4 ps.

The start run took 251 s and the main run of 64 cycles 1838 s in the divider stage, against 5 to 20 s and 90 to
170 s in the behavioural and bbpd stages.
