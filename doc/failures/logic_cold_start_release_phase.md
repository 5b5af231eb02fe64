# Cold start that never locked after the counter's release

The sequencer releases the counter from a `ref_d` flop, and the counter starts on the first interpolator edge after
its reset rises, so the first fdiv edge comes 4 to 7 ns after the reference edge. The model's cold start, the logic
bench's plant and the sequence test's counter all started fdiv within a DCO period of the reference edge instead, and
so did not see the fault. With fdiv where the core puts it, `pll_logic` in the logic bench missed lock within 8000
cycles at all ten start-ups (12.0, 15.125 and 16.0 at tt, slow and fast, and 12 + 1/64 at tt), each left in TRACK,
and the model's cold start on the slow inputs of the model bench (`tests/cases/model_bench_slow_*`, 17.1 ps of white
frequency noise a cycle, nine release phases from 6.4 ns) shifted at cycle 512 in all 27 runs and held the phase in
none.

The cause is the acquisition's overshoot. From a quarter-period error the acquisition gear slews for about 200 cycles,
overshoots and swings for several half-periods. The forced shift at 512 cycles then loaded the window mean of an
integral that still swung, and the loop ran 440 to 1820 ppm off the channel, 2 to 9 codes (scratch runs of
`model.loop.run` on the three tables of `tests/cases` at 12.0, 15.125 and 16.0, 16 ps of white frequency noise a cycle
and 8 ps of detector noise, three seeds, 2026-12-24). The tracking integral moves 1/256 LSB a cycle, the phase slipped
round the reference period, the decisions averaged to zero, and nothing took the loop back to acquisition.

The filter now treats a run of 16 or more equal decisions after the first change of sign as an overshoot. Such a
window restarts the count toward the forced shift, and when the run ends the integral starts from its value in the
middle of the run, where the phase error turned (`doc/loop.md`, Overshoot). The same start-ups then lock in the logic
bench, and the slow model runs hold with shifts at cycles 596 to 1103. A first version with only the restart of the
count also held every model run, but shifted about 1480 cycles after the release at the median and up to 2760, and
the relock from 15.125 to 14.5 in the logic bench took up to 19 µs.

Lock could then be asserted at the gear shift on two balanced acquisition blocks, and at 15.125 at slow the residue
of the shift held the next block at 59 late decisions of 64 with the phase within 18 ps, which the slip rule took for
a loss. The lock detector now counts a block as balanced only when it ends in tracking (`doc/logic.md`, Lock
detector).

The relock from 15.125 to 14.5 depends on where the retarget finds the integral: in seven runs of the logic bench
with different case orders, which give other noise and start phases, the flag returned after 8.8 to 31.8 µs on the
filter without the overshoot rules and 7.5 to 11.4 µs with them (`LOGIC_ONLY` runs of 2026-12-24). The logic bench's
own order returns it after 8.8 µs.
