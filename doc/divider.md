# Fractional divider testbench

The divider testbench (`benches/divider.py`, bench `divider`) checks the fractional division of the DCO, the
interpolator and the counter together on transistors. It runs the open-loop core of `spice/pll_core.spice` with the DCO
held at band 4 and code 512, the reference held low, and the accumulator's outputs (target, n and plus1) driven count
by count from PWL sources through kit buffers. The detector, the monitor prescaler and the output converter stay in
the core, so every block carries its real load.

## Sequence

1. The core starts from a supply ramp, and the counter leaves reset at 80 ns. The first two counts run with the reset
   codes (target 0, n = 3, plus1 = 0), so that the interpolator reaches a known code.
2. A start run with these codes alone gives the time of the third fdiv edge and the DCO period. It is shared by every
   channel.
3. Each channel then runs its own deck, in which the codes of each count change 1.5 DCO periods after the count's
   predicted fdiv edge, well before the counter's load strobe at about 3.3 periods. The codes come from the
   accumulator model (`model/accumulator.py`, bit for bit with `rtl/pll_frac_accum.sv`), started from a seeded random
   accumulator value below 2048, whose target is the reset target 0. With a random target the first judged count could
   ask for a 30-code move in a count of 12, which the loop never does, and that move spilled into the next count
   (13.6 ps at tt on 12.0 in the first run).
4. Ten counts are judged per channel. The expected length of a count is 12 + n + plus1 DCO periods, less the
   interpolator's backward move (previous target − target) mod 32 in thirty-seconds of a period, which is N.f for
   every count after the first.

## Figures

| Figure | Channels | What it is |
|---|---|---|
| `period_error_ps` | 12.0, 15.125, 15.5, 15.875, 16.0 | Worst error of any fdiv period against its expected length in locally measured DCO periods |
| `offgrid_period_error_ps` | 12 + 1/64, 15 + 63/64 | The same, on channels whose step changes from count to count, and whose step reaches 32 |

A missing or extra edge shows as an error of about one DCO period (1300 ps), so it can't pass. The DCO period is
measured over the DCO edges that span each fdiv period. `period_error_ps` is held to the specification's row
fractional_division, and `offgrid_period_error_ps` to a goal of the same bound in signoff/pll.toml.

## Run time

The bench runs its channels two at a time, one ngspice thread each, to leave cores for the loop bench. In the
clean-clone run of commit abb0894 it took 2667 s at tt and 2493 s at slow. At fast, where each channel takes about
20 minutes, it had not finished after its 60-minute limit, so the limit is now 100 minutes.

| Channel | tt (ps) | slow (ps) |
|---|---|---|
| 12.0 | 2.45 | 4.49 |
| 15.125 | 6.86 | 10.73 |
| 15.5 | 2.93 | 3.29 |
| 15.875 | 6.19 | 11.42 |
| 16.0 | 0.17 | 2.49 |
| 12 + 1/64 | 22.94 | 46.37 |
| 15 + 63/64 | 3.25 | 4.24 |

The table gives the worst period error of each channel in that run.
