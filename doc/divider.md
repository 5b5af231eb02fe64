# Fractional divider testbench

The divider testbench (`benches/divider.py`, bench `divider`) checks the fractional division of the DCO, the
interpolator and the counter together on transistors. It runs the open-loop core of `spice/pll_core.spice` with the DCO
at a fixed band and code near 756.25 MHz, the reference held low, and the accumulator's outputs (target, n and plus1)
driven count by count from PWL sources through kit buffers. The detector, the monitor prescaler and the output
converter stay in the core, so every block carries its real load.

## Sequence

Six channels run one after another in two transients, and 15.5 runs alone in two short ones, the second started
4.8 ps (0.37 of the time step) later. With the interpolator's INL sweep (Figures), ngspice runs the five decks at the
same time on one thread each, with a 13 ps step limit, 100 steps a DCO period.

| Transient | Channels in order | Counts | Simulated time |
|---|---|---|---|
| lane 1 | 16.0, 15 + 63/64, 15.875 | 16 | 432 ns |
| lane 2 | 12.0, 12 + 1/64, 15.125 | 16 | 392 ns |
| lanes 3 and 4 | 15.5, the same counts, lane 4 started 4.8 ps later | 8 | 260 ns |

1. The core starts from a supply ramp, and the counter leaves reset at 100 ns. With the phase drivers the
   counter's first edge after a release at 80 ns came 8.3 ns late at slow, as if the interpolator's output had not
   started by then, and on time at tt and fast (doc/failures/divider_release_before_interpolator.md). The first count (the warm-up count) runs with n = 0 on the first channel's start target. The target
   latches power up at an unknown code, so the length of this count is not known and it is never judged.
2. Each channel then takes its codes from the accumulator model (`model/accumulator.py`, bit for bit with
   `rtl/pll_frac_accum.sv`). Its accumulator starts on the target that the previous count left, with seeded random low
   bits, so that its first move is one of its own.
3. The first count of a channel is a lead-in and is not judged. It carries the tail of the previous channel's last
   sub-step (14 ps on the count of 15.5 after a 31-code move of 12 + 1/64, failure note "Count after a channel
   change"), and it leaves the interpolator exactly as the loop would leave it before the judged counts. A channel
   needs no lead-in when the count before it has no move and the same length as the loop's own count before it. This
   holds for 15 + 63/64 after 16.0 (its first count is the 31-code step that follows a 32-code step) and for
   12 + 1/64 after 12.0 (its first count is the carry that follows a count of 12).
4. Each channel is judged over one period of its code pattern, as given below. Each transient starts with a channel
   without moves and its chained off-grid channel, so that 15.875 and 15.125 are judged from about 240 ns on. Judged
   right after start-up, the first two counts of 15.125 read 5 to 8 ps off the same codes one and two periods later
   (failure note "Channel with large moves judged right after start-up").
5. The codes of each count change 0.5 DCO periods after its predicted fdiv edge, as the accumulator's outputs do in
   the loop. The prediction counts DCO periods of 1/756.25 MHz from the release, so it drifts with the DCO's
   frequency. The bench therefore reads the counter's load strobe and fails unless every change lies after the previous
   strobe has fallen and at least 0.4 ns ahead of its own strobe, a window of 10 DCO periods or more.

| Channel | Judged counts | Move in each count (codes) |
|---|---|---|
| 12.0 | 1 | 0 |
| 15.125 | 8 | 28 |
| 15.5 | 6 | 16 |
| 15.875 | 8 | 4 |
| 16.0 | 1 | 0 |
| 12 + 1/64 | 4 | 31 and 0 by turns |
| 15 + 63/64 | 4 | 1 and 0 by turns |

The expected length of a count is 12 + n + plus1 DCO periods, less the interpolator's backward move (previous target −
target) mod 32 in thirty-seconds of a period.

## DCO setting

The band and code of each corner put the DCO of the open-loop core near the loop's channel of 756.25 MHz. They come
from runs of the open-loop core with the counter running and the DAC stepped every 30 ns (the loop bench's own core
measurement), on 2026-12-20 in the working tree after 32b5e77, at four codes 256 apart and a straight line between
the two around the channel.

| Corner | Band | Code | Measured in the core around the code |
|---|---|---|---|
| tt | 5 | 610 | 729.9 MHz at 384, 759.7 MHz at 640 |
| slow | 3 | 275 | 744.5 MHz at 160, 757.6 MHz at 288 |
| fast | 8 | 567 | 732.0 MHz at 384, 765.8 MHz at 640 |

The bench measures the DCO over each transient and fails when it runs more than 0.5% from 756.25 MHz, because the
code schedule would then drift by several DCO periods over a lane. A DCO that has been changed needs a new band and
code in `SETTINGS`.

## Figures

| Figure | Channels | What it is |
|---|---|---|
| `period_error_ps` | 12.0, 15.125, 15.5, 15.875, 16.0 | Worst error of any judged fdiv period against its expected length in locally measured DCO periods |
| `offgrid_period_error_ps` | 12 + 1/64, 15 + 63/64 | The same, on channels whose step changes from count to count, and whose step reaches 32 |

The bench splits the 5 ps of a count into the three parts of its error and prints each:

| Figure | Row (project) | Limit | What it is |
|---|---|---|---|
| `inl_step_ps` | fractional_division_inl | 3 ps | Largest INL difference of any two codes, from the interpolator's own bench deck (`benches/interp.sp`) run at this corner's band and code in the same bench: the error of a count that its two codes give once settled. Any two codes count, not only those of the listed channels, because a channel whose moves land where the INL is steepest is as hard |
| `scatter_ps` | fractional_division_scatter | 1 ps | Largest difference of the same judged counts of 15.5 in lanes 3 and 4, whose edges fall at other places between the simulator's time points |
| `tail_ps` | fractional_division_tail | 1 ps | Largest error of a judged count timed by a move of 28 codes or more, less INL(its code) - INL(the previous count's code) from the INL sweep: what the last sub-steps of a long move leave in the count, with the scatter of its two edges |

A missing or extra edge shows as an error of about one DCO period (1300 ps), so it can't pass. The bench also fails
when a transient gives more or fewer fdiv edges than its counts need, or when fdiv rises while the counter is held in
reset. The DCO period is measured over the DCO edges that span each fdiv period. `period_error_ps` is held to the
specification's row fractional_division, and `offgrid_period_error_ps` to the project row fractional_division_offgrid
of the same bound.

The bench prints each channel's judged errors, each transient's DCO frequency and the range of its code changes after
their fdiv edges, and its own run time (wall and CPU, the CPU time of both ngspice processes included).

## Results

### With the phase drivers

The runs of `signoff sim signoff/pll.toml divider --corner CORNER --out RUN` on 2026-12-22, in the working tree of this
commit (phase drivers, 13 ps step, schematic netlists), each beside ten to fifteen other simulations on the 8 cores.
The tt and fast runs released the counter at 80 ns, before the release moved to 100 ns; the slow run released it
at 100 ns.
Each value is the worst |error| of a channel's judged counts, in ps.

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

The bench prints its own run time. CPU time is that of the script and both ngspice processes. The table is from the
runs of 2026-12-20 in the working tree after 32b5e77. The runs of 2026-12-21 with the move flag (Results), on a machine
shared with other benches (load average 6 to 9 on its 8 cores), took 1133 s of wall time and 2049 s of CPU at tt (lanes
1081 and 1133 s), 900 s and 1608 s at slow (lanes 838 and 900 s). In the clean-clone CI run of commit c8844be
(2026-12-21), with a load average above 9 on the 8 cores, the bench took 1137, 1008 and 1637 s of wall time and 1366,
1186 and 2387 s of CPU at tt, slow and fast (doc/ci_times.md), so its wall budget was missed at every corner there.

| Corner | Wall | CPU | Lane 1 | Lane 2 | Budget |
|---|---|---|---|---|---|
| tt | 687 s | 1310 s | 625 s | 687 s | met |
| slow | 634 s | 1223 s | 592 s | 634 s | met |
| fast | 1407 s | 2674 s | 1273 s | 1407 s | missed |

The budget is 15 minutes of wall time and 30 minutes of CPU a corner. At fast a transient needs about 8 Newton
iterations a time point, against 4.5 at slow, because the interpolator and counter edges cross a 26 ps step in one or
two points, so each simulated nanosecond costs about 3.2 s against 1.5 s at tt and slow. The structure is close to its
least work: 28 judged counts, five lead-in counts, two warm-up counts and 80 ns of start-up in each transient. None of
the numerical changes tried kept the results and saved time (failure note "Divider bench over its time budget").
