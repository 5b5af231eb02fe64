# Duty bench passing on a failed measure

In the first version of benches/cml2cmos.sp a failed edge measure left the worst duty at its starting value of 50%,
so the deck printed `duty_pct = 50` for an output that never toggled (tt, output disconnected on purpose). At slow
the same deck also lost its edges, because rise 60 fell after the end of the run. Edges are now counted from a fixed
time (60 ns) and the deck stops with exit code 1 when a duty value is missing.
