# Fractional divider testbench

The divider testbench (`benches/divider.py`, bench `divider`) checks the fractional division of the DCO, the
interpolator and the counter together on transistors. It runs the open-loop core of `spice/pll_core.spice` with the DCO
at a fixed band and code near 756.25 MHz, the reference held low, and the accumulator's outputs (target, n and plus1)
driven count by count from PWL sources through kit buffers. The detector, the monitor prescaler and the output
converter stay in the core, so every block carries its real load.

## Sequence

Eight channels run in two transients side by side. Both start with the same counts of 15.5, and the second is started
4.8 ps (0.37 of the time step) later, so that its edges fall at other places between the simulator's time points.
Each transient then runs its own channels. With the interpolator's INL sweep (Figures), ngspice runs three decks at
the same time on one thread each, with a 13 ps step limit, 100 steps a DCO period.

| Transient | Channels in order | Counts | Simulated time |
|---|---|---|---|
| lane 1 | 15.5, 16.0, 15 + 63/64, 15.875 | 24 | 596 ns |
| lane 2 | 15.5, 12.0, 12 + 1/64, 15.125, 15 + 30/32 | 29 | 661 ns |

1. The core starts from a supply ramp, and the counter leaves reset at 100 ns. With the phase drivers the
   counter's first edge after a release at 80 ns came 8.3 ns late at slow, as if the interpolator's output had not
   started by then, and on time at tt and fast (failure note "Divider bench: counter released before the
   interpolator's output ran at slow"). The first count (the warm-up count) runs with n = 0 on the first channel's
   start target. The target latches power up at an unknown code, so the length of this count is not known and it is
   never judged.
2. Each channel then takes its codes from the accumulator model (`model/accumulator.py`, bit for bit with
   `rtl/pll_frac_accum.sv`). Its accumulator starts on the target that the previous count left, with seeded random low
   bits, so that its first move is one of its own.
3. 15.5 starts on code 10 and leaves code 26 in both lanes. 16.0 and 12.0 start on codes 7 and 28, the codes they
   had when each lane had a start-up of its own, so that every channel is judged on the codes of the earlier runs.
   Each is reached from code 26 by one count that is not judged, run as the loop runs a count of 15 + 13/32 (a move
   of 19 codes) or 15 + 2/32 (30 codes).
4. The first count of a channel is a lead-in and is not judged. It carries the tail of the previous channel's last
   sub-step (14 ps on the count of 15.5 after a 31-code move of 12 + 1/64, failure note "Count after a channel
   change"), and it leaves the interpolator exactly as the loop would leave it before the judged counts. A channel
   needs no lead-in when the count before it has no move and the same length as the loop's own count before it. This
   holds for 15 + 63/64 after 16.0 (its first count is the 31-code step that follows a 32-code step) and for
   12 + 1/64 after 12.0 (its first count is the carry that follows a count of 12).
5. Each channel is judged over one period of its code pattern, or over four counts for 15 + 30/32 (below). 15.5 is
   judged right after start-up, and the channels with large moves from about 390 ns on. Judged right after start-up,
   the first two counts of 15.125 read 5 to 8 ps off the same codes one and two periods later (failure note "Channel
   with large moves judged right after start-up").
6. The codes of each count change 0.5 DCO periods after its predicted fdiv edge, as the accumulator's outputs do in
   the loop. The prediction counts DCO periods of 1/756.25 MHz from the release, so it drifts with the DCO's
   frequency. The bench therefore reads the counter's load strobe and fails unless every change lies after the previous
   strobe has fallen and at least 0.4 ns ahead of its own strobe, a window of 10 DCO periods or more.

| Channel | Judged counts | Move in each count (codes) | Code before the first judged count, then each count's code |
|---|---|---|---|
| 12.0 | 1 | 0 | 28, 28 |
| 15.125 | 8 | 28 | 2, 6, 10, 14, 18, 22, 26, 30, 2 |
| 15.5 | 6 | 16 | 26, 10, 26, 10, 26, 10, 26 |
| 15.875 | 8 | 4 | 1, 29, 25, 21, 17, 13, 9, 5, 1 |
| 16.0 | 1 | 0 | 7, 7 |
| 12 + 1/64 | 4 | 31, 0, 31, 0 | 28, 29, 29, 30, 30 |
| 15 + 63/64 | 4 | 1, 0, 1, 0 | 7, 6, 6, 5, 5 |
| 15 + 30/32 | 4 | 2 | 0, 30, 28, 26, 24 |

The bench prints the moves and codes of every channel it runs. The expected length of a count is 12 + n + plus1 DCO periods,
less the interpolator's backward move (previous target − target) mod 32 in thirty-seconds of a period.

The channels from 12.0 to 16.0 move by multiples of four codes, so each of their counts starts and ends at the same
place in a group of four codes, and the interpolator's four-code pattern (Phase interpolator guide, INL with the phase
drivers) cancels in it. 15 + 30/32 moves 2 codes a count on even codes. Its counts run by turns from a code with all four units
on one phase (0 mod 4) to a code between phases (2 mod 4) and back, so each count carries that pattern whole. Its
four judged counts run each way twice, over two groups of four that include code 28, and the bench fails unless they
run both ways. The fraction 30/32 is used rather than 2/32 because moves of 30 codes would add the settling tail of a
long move to the pattern.

## DCO setting

The band and code of each corner are the loop bench's locked code at that corner, which puts the DCO of the open-loop
core near the loop's channel of 756.25 MHz.

| Corner | Band | Code | DCO over the lanes (Results) |
|---|---|---|---|
| tt | 4 | 375 | 756.22 MHz |
| slow | 1 | 233 | 755.84 MHz |
| fast | 11 | 527 | 756.75 MHz |

The bench measures the DCO over each transient and fails when it runs more than 0.5% from 756.25 MHz, because the
code schedule would then drift by several DCO periods over a lane. A DCO that has been changed needs a new band and
code in `SETTINGS`.

## Figures

| Figure | Channels | What it is |
|---|---|---|
| `period_error_ps` | 12.0, 15.125, 15.5, 15.875, 16.0 | Worst error of any judged fdiv period against its expected length in locally measured DCO periods |
| `offgrid_period_error_ps` | 12 + 1/64, 15 + 63/64, 15 + 30/32 | The same, on the channels whose step changes from count to count and reaches 32, and on the channel whose moves are 2 mod 4 |

The bench splits the 5 ps of a count into the three parts of its error and prints each:

| Figure | Row (project) | Limit | What it is |
|---|---|---|---|
| `inl_step_ps` | fractional_division_inl | 3 ps | Largest INL difference of any two codes, from the interpolator's own bench deck (`benches/interp.sp`) run at this corner's band and code in the same bench: the error of a count that its two codes give once settled. Any two codes count, not only those of the listed channels, because a channel whose moves land where the INL is steepest is as hard |
| `scatter_ps` | fractional_division_scatter | 1 ps | Largest difference of the same judged counts of 15.5 in lanes 1 and 2, whose edges fall at other places between the simulator's time points |
| `tail_ps` | fractional_division_tail | 1 ps | Largest error of a judged count timed by a move of 28 codes or more, less INL(its code) - INL(the previous count's code) from the INL sweep: what the last sub-steps of a long move leave in the count, with the scatter of its two edges |

A missing or extra edge shows as an error of about one DCO period (1300 ps), so it can't pass. The bench also fails
when a transient gives more or fewer fdiv edges than its counts need, when fdiv rises while the counter is held in
reset, or when the two lanes' plans differ before the last judged count of 15.5. The DCO period is measured over the
DCO edges that span each fdiv period. `period_error_ps` is held to the specification's row fractional_division, and
`offgrid_period_error_ps` to the project row fractional_division_offgrid of the same bound.

The bench prints each channel's moves, codes and judged errors, each transient's DCO frequency and the range of its
code changes after their fdiv edges, and its own run time (wall and CPU, the CPU time of the three ngspice processes
included).

## Results

### Shared start-up and the 2-code channel

The runs of `signoff sim signoff/pll.toml divider --corner CORNER --out build/exp/divider-CORNER`, tt on 2026-12-22
and fast on 2026-12-23, in the working tree with the phase drivers and the lanes of this page (13 ps step, release
at 100 ns, schematic netlists), and the same command at slow on 2026-12-23 in a copy of that working tree whose
interpolator deck is that of commit 4dad20b (out build/exp/divider-slow-snapshot), each beside eight to ten other
simulations on the 8 cores. The slow and fast runs in the working tree itself picked up an unfinished interpolator
deck (`benches/interp.sp` with a channel search) for their INL sweep, whose pauses ngspice reports as interrupted
runs, so the bench stopped after both lanes had finished. The slow lanes of that run gave every count of the copy's
to the last digit. The fast figures are the bench's own, computed by its `main` from the two lanes' waveforms of the
fast run and from the INL sweep run again on the deck of commit 4dad20b with signoff's ngspice settings
(build/exp/divider-fast-inl2, 2026-12-23). The lane decks that it wrote again match those of the run line for line
but for the path of the core netlist. Each value is the worst |error| of a channel's judged counts, in ps.

| Channel | tt | slow | fast |
|---|---|---|---|
| 12.0 | 0.14 | 0.11 | 0.12 |
| 15.125 | 0.22 | 0.21 | 0.83 |
| 15.5 (lane 1) | 0.17 | 3.04 | 0.82 |
| 15.875 | 0.33 | 0.14 | 1.21 |
| 16.0 | 0.41 | 0.24 | 0.37 |
| 12 + 1/64 | 5.21 | 6.89 | 5.81 |
| 15 + 63/64 | 1.88 | 0.85 | 2.65 |
| 15 + 30/32 | 4.68 | 2.23 | 7.80 |
| `period_error_ps` (fractional_division, 5 ps) | 0.410 | 3.042 | 1.208 |
| `offgrid_period_error_ps` (5 ps) | 5.208, missed | 6.887, missed | 7.802, missed |
| `inl_step_ps` (3 ps) | 4.736, missed | 2.417 | 9.098, missed |
| `scatter_ps` (1 ps) | 0.025 | 0.313 | 1.163, missed |
| `tail_ps` (1 ps) | 1.668, missed | 5.451, missed | 1.183, missed |
| wall and CPU time (s), Run time | 1717, 3671 | 1738, 3754 | 2056, 4316 |

15 + 30/32 reads the four-code pattern whole, with the sign of each count set by the direction of its move:

| Corner | Counts, code 0 to 30, 30 to 28, 28 to 26 and 26 to 24 (ps) | Settled INL of the same codes from the sweep (ps) |
|---|---|---|
| tt | +4.5, −4.7, +4.6, −4.7 | +4.4, −4.6, +4.3, −4.1 |
| slow | +2.0, −2.2, +2.1, −2.1 | +2.1, −2.2, +2.0, −2.0 |
| fast | +6.4, −6.5, +6.8, −7.8 | +6.9, −7.1, +6.6, −6.7 |

Beyond the settled INL a 2-code move leaves at most 0.6 ps at tt and 1.1 ps at fast, where the time-step scatter is
1.16 ps, so this channel measures the INL part of a count with little else. It sets `offgrid_period_error_ps` at fast,
7.80 ps against the row's 5 ps (failure note "Divider channel with 2-code moves over 5 ps").

The slow lanes repeat the counts of 15.5 of the earlier slow run (With the phase drivers, four transients) to the
last digit: 3.04 ps worst and 0.313 ps of scatter, because the deck of lane 1 up to its last count of 15.5 is that of
the earlier lane 3, and that of lane 2 the earlier lane 4. Its first judged count still reads −3.0 ps there, so at
slow some of the start-up reaches the counts 100 ns after the release, and it sets `period_error_ps`. 12.0 and 16.0,
now judged about 300 ns after the release, read 0.41 ps at most, against up to 3.48 ps as the first channel of a
transient. The earlier tt and fast runs released the counter at 80 ns. With the release at 100 ns, 15.5 reads 0.17
and 0.82 ps there against 1.06 and 0.87 ps, and the scatter 0.025 and 1.163 ps against 0.289 and 1.957 ps.

12 + 1/64 runs on the same codes as before. Its worst count, from code 28 to 29, reads 5.21 ps at tt against 4.90
before, with 1.67 ps of tail against 1.36, 6.89 against 6.12 ps at slow, with 5.45 against 4.68 ps of tail, and 5.81
against 6.34 ps at fast, with 1.18 against 1.71 ps of tail. Three counts before it, the count that takes the codes
from 26 to 28 (a 30-code move) now stands where the warm-up count stood, and the count comes 160 ns later in the
transient. The tail of a 31-code move therefore depends on the counts before it and on the time since the release,
by up to 0.8 ps, more than the time-step scatter at tt and slow. The row fractional_division_offgrid, met at tt with
4.90 ps before, is missed there by 0.21 ps on this channel. `inl_step_ps` reads
the earlier runs' 4.736, 2.417 and 9.098 ps.

### With the phase drivers, four transients

Before the two lanes shared their start-up, 15.5 ran alone in two transients of its own (lanes 3 and 4, the second
4.8 ps later), and lanes 1 and 2 started with 16.0 and 12.0. The runs of `signoff sim signoff/pll.toml divider
--corner CORNER --out RUN` on 2026-12-22, in the working tree with the phase drivers (13 ps step, schematic
netlists), each beside ten to fifteen other simulations on the 8 cores. The tt and fast runs released the counter at
80 ns, and the slow run at 100 ns. Each value is the worst |error| of a channel's judged counts, in ps.

| Channel | tt | slow | fast |
|---|---|---|---|
| 12.0 | 1.27 | 3.48 | 0.23 |
| 15.125 | 0.40 | 0.16 | 1.31 |
| 15.5 (lane 3) | 1.06 | 3.04 | 0.87 |
| 15.875 | 0.19 | 0.22 | 1.11 |
| 16.0 | 1.34 | 3.10 | 0.59 |
| 12 + 1/64 | 4.90 | 6.12 | 6.34 |
| 15 + 63/64 | 1.55 | 0.97 | 3.27 |
| `period_error_ps` (fractional_division, 5 ps) | 1.336 | 3.477 | 1.313 |
| `offgrid_period_error_ps` (5 ps) | 4.903 | 6.117, missed | 6.337, missed |
| `inl_step_ps` (3 ps) | 4.736, missed | 2.417 | 9.098, missed |
| `scatter_ps` (1 ps) | 0.289 | 0.313 | 1.957, missed |
| `tail_ps` (1 ps) | 1.363, missed | 4.681, missed | 1.705, missed |
| wall and CPU time (s) | 1322, 3760 | 980, 3326 | 1654, 3987 |

The on-grid channels now meet the row at every corner where they read 7.04 and 5.27 ps before: with a step of
13 ps the integer counts of 12.0 and 16.0 read 1.3 ps at most, against 7.0 ps at tt with 26 ps. Every count of the
off-grid channel 12 + 1/64 is explained by the parts: its worst count, the count of 13 with the 31-code move from
code 28 to 29, reads INL(29) - INL(28) = +3.5 ps at tt from the INL sweep and 1.36 ps of tail beyond it (4.90 ps),
and +4.6 and 1.71 ps at fast (6.34 ps). The INL part is the even four-code pattern of the interpolator without
mismatch (doc/interp.md, INL with the phase drivers): code 28 has all four units on one phase and reads 2.5 to
5.6 ps earlier than its neighbours, so every move that starts or ends there carries it, and `inl_step_ps`, the
span of the whole sweep, is missed at every corner where that pattern is larger than 3 ps. The tail after a 31-code
move, 1.2 to 1.7 ps, is larger than after the 28-code moves of 15.125 (at most 0.48 ps at tt). At slow the tail is
the largest part: the two 31-code moves read 4.68 and 3.09 ps beyond the settled INL, while the INL span there is
2.42 ps. The first judged count of 12.0, 16.0 and 15.5 reads -3.1 to -3.5 ps at slow in both of 15.5's runs, so
some of the start-up still reaches the counts after a release at 100 ns there. At fast the repeated channel's counts
differ by up to 1.96 ps between the two runs, so a 13 ps step is not fine enough there.

### Earlier runs

The interpolator's move flag and the counter's strobe at edge 2 (Phase interpolator guide, Sub-step rule and its
timing) were run on 2026-12-21 by `signoff sim signoff/pll.toml divider --corner CORNER --out DIR` in the working
tree after d58e4c0, on the schematic netlists with estimated wire loads. The tt and slow runs (a2_tt, a2_slow) had the
flag flip-flop clocked one inverter from the engine clock, and the fast run (a3_fast, five inverters from it) had not finished when these figures were recorded, so the fast column after the change is empty. The
final engine uses nine. The flag clock only moves the instant at which the flag is sampled, and at 756.25 MHz the
flag settles more than 300 ps ahead of it in every form, so the three forms give the same counts at this channel.
The earlier figures come from the same command on 2026-12-20 in the working tree after 32b5e77, with the strobe at
edge 3 and the decision taken in the cycle itself, and the slow corner read the same on commit d58e4c0 on
2026-12-21 (base_slow). Each value is the worst |error| of a channel's judged counts, in ps.

| Channel | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| 12.0 | 2.47 | 1.60 | 2.14 | 3.33 | 3.30 | not finished |
| 15.125 | 7.42 | 7.31 | 6.58 | 6.24 | 7.25 | not finished |
| 15.5 | 1.36 | 2.56 | 2.65 | 2.54 | 5.92 | not finished |
| 15.875 | 6.05 | 8.37 | 9.59 | 9.61 | 11.92 | not finished |
| 16.0 | 2.63 | 3.35 | 0.41 | 0.38 | 1.98 | not finished |
| 12 + 1/64 | 26.97 | 8.70 | 66.16 | 10.27 | 14.59 | not finished |
| 15 + 63/64 | 7.56 | 4.59 | 2.51 | 2.50 | 4.61 | not finished |
| `period_error_ps` | 7.42 | 8.37 | 9.59 | 9.61 | 11.92 | not finished |
| `offgrid_period_error_ps` | 26.97 | 8.70 | 66.16 | 10.27 | 14.59 | not finished |

Both rows are still missed at every corner. On 12 + 1/64 the count of 13 with a 31-code move and the count of 12
after it read, in turn:

| Run | Errors of the four judged counts (ps) |
|---|---|
| slow before (base_slow) | +65.4, -66.2, +50.1, -47.1 |
| slow (a2_slow) | +7.8, -10.3, +9.3, -5.3 |
| tt (a2_tt) | +8.7, -5.7, +7.2, -5.0 |
| fast (a3_fast) | not finished |

With the strobe at edge 3 the eighth sub-step shortened the very period that ends the count of 13, and at slow
about half of that 3-code step fell into the next count. With the strobe at edge 2 the last sub-step shortens the
period before, and what is left is the slow part of a sub-step's settling: after a run of 4-code steps the period
that follows the last one is still 0.2 to 0.7 code short, and the one after that about 0.05 to 0.1 code (1.6 to
4 ps). That 0.2 to 0.3 code of the whole move (8 to 10 ps) still reaches the next count, so the pairs keep their
opposite signs at about a sixth of their former size.

On the other channels single counts carry the interpolator's INL steps, and the worst count is the same one before and
after (15.875 at target 29: -9.6 ps at slow in both runs). At slow without mismatch the INL runs from +6.9 to -9.2 ps
over the period (Phase interpolator guide), so a 4-code step between the two ends of that pattern is off by up to
16 ps, and the phase loads that cause it lie in the DCO and the core. Every judged count also carries a few ps of
numerical scatter from the 26 ps step: the same codes read up to 4.6 ps apart at tt and 6.3 ps at fast from one period
of the pattern to the next (failure note "Same codes, different period error").

## Run time

The bench prints its own run time, with the CPU time of the script and of its three ngspice processes. Its wall time
is that of lane 2, the longer transient. The budget is 15 minutes of wall time and 30 minutes of CPU a corner, and
the runs of Results miss both at every corner. At fast, where the bench stopped before its last line, the CPU time is
the sum of the analysis times of the two lanes and of the INL sweep run again.

| Corner | Wall | CPU | Lane 1 | Lane 2 | INL sweep | Lane CPU a simulated ns |
|---|---|---|---|---|---|---|
| tt | 1717 s | 3671 s | 1561 s | 1716 s | 398 s | 2.60 s |
| slow | 1738 s | 3754 s | 1582 s | 1738 s | 477 s | 2.63 s |
| fast | 2056 s | 4316 s | 1912 s | 2056 s | 366 s | 3.14 s |

Before, 15.5 ran in two transients of its own (lanes 3 and 4, 260 ns each), and each of them paid 100 ns of start-up
and a warm-up count. Its counts now open both remaining transients, so the core starts twice instead of four times.
For the same seven channels the lanes simulate 1152 ns against 1344 ns and take 15% fewer time points (89,703
against 105,392 at tt, counted in the waveforms), though 40 ns of it goes to the two counts that take 16.0 and 12.0
to their start codes. 15 + 30/32 adds 105 ns, for 1257 ns in all. At the lane CPU a time point of these runs, the
shared start-up gives back about 520, 530 and 630 s of CPU at tt, slow and fast, and the new channel takes 270, 270
and 330 s.

The totals do not show the saving. The CPU went from 3760 to 3671 s at tt, from 3326 to 3754 s at slow and from 3987
to 4316 s at fast. The cost of a simulated ns on the shared machine varies by more than the saving from run to run:
the same slow lane decks took 3508 s of CPU in the working tree's run and 3303 s in the copy's, 2.79 and 2.63 s a
simulated ns, and the earlier slow run spent at most 2.47 s on it, lanes and INL sweep together. The wall time rose with the longest transient, from 432 to 661 ns: from 1322 to
1717 s at tt, from 980 to 1738 s at slow and from 1654 to 2056 s at fast.

What is left is the work of the counts themselves at a 13 ps step, about 4.2 Newton iterations a time point at tt,
and two start-ups of 116 ns each.

At the earlier 26 ps step (runs of 2026-12-20 in the working tree after 32b5e77, two transients of six channels) the
bench took 687, 634 and 1407 s of wall time and 1310, 1223 and 2674 s of CPU at tt, slow and fast. At fast a
transient needed about 8 Newton iterations a time point there, against 4.5 at slow, because the interpolator and
counter edges crossed a 26 ps step in one or two points. None of the numerical changes tried kept the results and
saved time (failure note "Divider bench over its time budget").
