# Fractional divider testbench

The divider testbench (`benches/divider.py`, bench `divider`) checks the fractional division of the DCO, the
interpolator and the counter together on transistors. It runs the open-loop core of `spice/pll_core.spice` with the DCO
at a fixed band and code near 756.25 MHz, the reference held low, and the accumulator's outputs (target, n and plus1)
driven count by count from PWL sources through kit buffers. The detector, the monitor prescaler and the output
converter stay in the core, so every block carries its real load.

## Sequence

The seven channels run one after another in two transients, which ngspice runs at the same time on one thread each.

| Transient | Channels in order | Counts | Simulated time |
|---|---|---|---|
| lane 1 | 16.0, 15 + 63/64, 15.875 | 16 | 412 ns |
| lane 2 | 12.0, 12 + 1/64, 15.5, 15.125 | 19 | 433 ns |

1. The core starts from a supply ramp, and the counter leaves reset at 80 ns. The interpolator's output starts at
   about 57 ns at slow and 49 ns at fast (lanes of 15.875 released at 40 ns, 2026-12-20, working tree after
   32b5e77). The first count (the warm-up count) runs with n = 0 on the first channel's start target. The target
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
| 15.5 | 2 | 16 |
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

A missing or extra edge shows as an error of about one DCO period (1300 ps), so it can't pass. The bench also fails
when a transient gives more or fewer fdiv edges than its counts need, or when fdiv rises while the counter is held in
reset. The DCO period is measured over the DCO edges that span each fdiv period. `period_error_ps` is held to the
specification's row fractional_division, and `offgrid_period_error_ps` to the project row fractional_division_offgrid
of the same bound.

The bench prints each channel's judged errors, each transient's DCO frequency and the range of its code changes after
their fdiv edges, and its own run time (wall and CPU, the CPU time of both ngspice processes included).

## Results

Every figure below comes from `signoff sim signoff/pll.toml divider --corner CORNER -j 2 --out DIR` on 2026-12-20,
in the working tree after 32b5e77, on the schematic netlists with estimated wire loads. Each value is the worst
|error| of a channel's judged counts, in ps.

| Channel | tt | slow | fast |
|---|---|---|---|
| 12.0 | 2.47 | 2.14 | 3.30 |
| 15.125 | 7.42 | 6.58 | 7.25 |
| 15.5 | 1.36 | 2.65 | 5.92 |
| 15.875 | 6.05 | 9.59 | 11.92 |
| 16.0 | 2.63 | 0.41 | 1.98 |
| 12 + 1/64 | 26.97 | 66.16 | 14.59 |
| 15 + 63/64 | 7.56 | 2.51 | 4.61 |
| `period_error_ps` | 7.42 | 9.59 | 11.92 |
| `offgrid_period_error_ps` | 26.97 | 66.16 | 14.59 |
| DCO in the transients | 756.42 MHz | 756.38 MHz | 756.37 and 756.57 MHz |

Both rows are missed at every corner. On 12 + 1/64 the errors come in pairs: the count of 13 with a 31-code move is
long by some amount and the count of 12 after it is short by the same amount (+25.6 and −27.0 ps at target 29 at tt,
+65.4 and −66.2 ps at slow). The last of the eight sub-steps lands after its count has ended, and by how much depends
on the target. A run of 12.0 and then 12 + 1/64 over 16 counts at tt (one transient built by the bench's own
functions, 2026-12-20, working tree after 32b5e77) read from −2.2 to +31.0 ps on the count of 13 depending on the
target, so four counts see only part of its spread. On the other channels single counts carry the interpolator's INL
steps and sub-steps that settle just past their DCO period. Every judged count also carries a few ps of numerical
scatter from the 26 ps step: the same codes read up to 4.6 ps apart at tt and 6.3 ps at fast from one period of the
pattern to the next (failure note "Same codes, different period error").

## Run time

The bench prints its own run time. CPU time is that of the script and both ngspice processes. The table is from the
same runs as the results above. In the clean-clone CI run of commit c8844be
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
