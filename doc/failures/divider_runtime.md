# Divider bench over its time budget

The first divider bench ran each of its seven channels in its own deck (80 ns of start-up, two counts at the reset
codes and ten judged counts), two decks at a time after a separate start run. In the clean-clone run of commit abb0894
it took 2667 s at tt and 2493 s at slow, and about 85 minutes at fast, against a budget of 15 minutes of wall time and
30 minutes of CPU a corner. Start-up was paid eight times, most channels were judged over more counts than their code
pattern has, and at fast the DCO ran at band 4, code 512, far above the channel.

The channels now share their start-up in two transients run side by side, each channel is judged over one period of
its code pattern after at most one lead-in count, and the DCO runs near 756.25 MHz at every corner. This meets the
budget at tt (687 s of wall time, 1310 s of CPU) and slow (634 s, 1223 s) in `signoff sim signoff/pll.toml divider
--corner CORNER -j 2` (2026-12-20, working tree after 32b5e77), but not at fast (1407 s, 2674 s). There a transient
still needs about 8 Newton iterations a time point, against 4.5 at slow, because the interpolator and counter edges
cross a 26 ps step in one or two points, and each simulated nanosecond costs about 3.2 s of CPU.

None of the numerical changes tried on the first 120 ns of a fast-corner transient (ngspice alone, 2026-12-20, working
tree after 32b5e77; trap, 26 ps, 38,595 iterations in 266 s) both saved time and kept the results. A 20 ps or 13 ps
step limit, gear integration, a damped trapezoidal rule (xmu 0.4), a vntol of 10 uV with an abstol of 100 pA, and itl4
of 20 or 40 left the time where it was. Device bypass (`.options bypass=1`, which ngspice leaves off) cut the deck to
194 s at the same iteration count, but it moved the DCO at tt from 756.43 to 759.06 MHz at band 5, code 610, and at
fast from 756.5 to 761.96 MHz at band 8, code 567, so it was dropped. The fast corner therefore stays over its budget.
A third transient on a third core would bring its wall time under 15 minutes but not its CPU time, which needs a
numerical change that keeps the figures within 0.3 ps.
