# CI past its hard limit with a creep run as long as each closed-loop run

The clean-clone CI run of 67d92d9 (2026-12-23) was stopped at its hard limit of 7200 s. Its loop bench at fast had
not finished after 120 minutes, and at tt and slow it took 5130 and 5840 s. Each loop bench held the DCO in its
surroundings at one code for as long as its closed-loop run lasted (1.95 µs at tt, 2.27 µs at slow), which took 2636
and 2630 s, and then drove it through the model's codes for 16 periods (1638 and 1449 s). Over the whole CI run the
loop benches spent about 29,400 s of ngspice time, 42% of the run's, and the creep and driven runs were a third of it.

The creep runs' own windows showed that they measured nothing after 200 ns. The DCO settled from the release of the
bias cell at 100 ns with a time constant near 20 ns (at slow +4.32, +1.44, +0.51 and +0.19 LSB above its settled
frequency at 110 to 170 ns), and every window from 200 ns to the end lay within 0.05 LSB of the settled value. The
driven run moved the model further from the transistor run (at tt 40.23% with its mean offset and 54.52% with its
phase by change, against 22.62% on the static curve), so it fed the figure with a measurement that made it worse.

Fix: the creep run lasts 15 windows (400 ns) and the bench fails if its last five windows lie more than 0.1 LSB from
the five before them, since the model holds the creep flat beyond its last window. The driven run runs on request
only (`LOOP_DRIVEN=1`), and `agreement_pct` is the comparison on the static curve. The curve run starts right after
the coarse run, beside the fine run, so that at slow and fast the settling run no longer waits for the fine run.
