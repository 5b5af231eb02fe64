# CI run time

These are the times of the clean-clone run of `bash .ci/run` on commit d9ebc16, started on 2026-12-23 at 07:42 on
this machine's 8 cores, with an empty HOME and `CI=true`, as `env -i PATH=... HOME=... PDK_ROOT=/opt/pdk PDK=sky130A
CI=true bash .ci/run` in a fresh `git clone` with the shared specification folder beside it. Every figure was read
from that run's logs: ngspice's `Total elapsed time` for a deck bench, the `run time` line of the divider and loop
benches, each loop run's own seconds in the bench's output, and `.ci/run`'s own wall and CPU lines. ngspice's elapsed
time is wall time. Only the divider prints its own CPU time; for the other benches the run's CPU is known only as
the whole. For its first 14 minutes the tt deck of a development run shared the machine, and later the
project's tests and two runs of the logic bench, at niceness 10 and 5.

The run passed with `SIGNOFF OPEN`: every failing item is on the pending list. It took 5168 s (86.1 minutes) of wall
time and 629 minutes (10.5 core-hours) of CPU, against the plan's 60 minutes and 8 core-hours and inside the
ceiling of 90 minutes. The spec group took 5030 s and the fault reruns 46 s. The loop and divider benches held six of
signoff's eight run slots for their first hour, under a load average of 12 to 21 on the eight cores; once they ended, the dco
runs at the crossings and the three dco_dynamic runs were the last to start, and the load fell to 3 for the final ten
minutes.

## Bench by bench

Times are in seconds.

| Bench | tt | slow | fast | Budget | `minutes` |
|---|---|---|---|---|---|
| loop | 3494 | 3095 | 3355 | tt 50 min, slow and fast 30 min | 81 |
| loop: bands, coarse and fine runs | 43, 334 and 299 | 44, 346 and 671 | 45, 620 and 719 | | |
| loop: curve run, beside the fine run | 2022 | 874 | 1177 | | |
| loop: creep run, 400 ns | 1464 | 530 | 822 | | |
| loop: INL run | 957 | 1211 | 1133 | | |
| loop: whole deck or ten-cycle run | 2816 | 2033 | 1971 | | |
| loop: settling run | | 421 | 558 | | |
| divider, wall and CPU | 3790, 3820 | 3715, 3643 | 3854, 4019 | 15 min of wall, 30 of CPU | 94 |
| divider: lanes of 596 and 661 ns | 3614 and 3790 | 3504 and 3715 | 3718 and 3854 | | |
| interp, 10 samples at slow | | 360 to 1317 a sample | | 5 min a sample | 40 |
| interp_ends, 8 ends | | 284 to 333 a run | | | 20 |
| dco, the corner runs | 1071 | 1026 | 903 | 4 min | 24 |
| dco, the 12 crossings | 190 to 201 | 176 to 196 | 199 to 232 | 4 min | 24 |
| dco_dynamic | 513 | 512 | 527 | | 16 |
| counter | 52 | 48 | 57 | 3 min | 6 |
| div8 | 36 | 35 | 41 | 3 min | 3 |
| bbpd, 10 samples a corner | 26 to 33 a sample | | | 1.5 min a sample | 3 |
| cml2cmos | 12 to 13 at the three corners | | | 3 min | 1 |

Against the clean-clone run of 67d92d9, which was stopped at the hard limit of 7200 s, the loop bench gave back its
driven runs (1449 to 1638 s each) and most of its creep runs (2630 to 2636 s each for the whole run's length, now 530
to 1464 s for 400 ns), and its curve run now starts beside the fine run. The loop bench at tt took 58 minutes against
its 50: the deck started 11 minutes in and took 47 minutes. The divider, whose lanes need the 13 ps step for the
scatter row, is the largest budget still missed, at about 2.1 times its 30 minutes of CPU a corner.

## The run with the logic

The clean-clone run of commit cc6c74d (2026-12-23, started at 09:09, the same way) holds the logic and its bench, and
the dco_dynamic rows ahead of the other project rows. It passed with `SIGNOFF OPEN` in 5460 s (91.0 minutes) of wall
time and 668 minutes (11.1 core-hours) of CPU, a minute over the ceiling of 90 minutes. Beside it, for most of its
first 45 minutes, the phase-domain model's own tests and time runs used the machine at niceness 10, so its times read
a few percent above those of d9ebc16, whose figures it repeated to the last digit. The project's tests took 56 s,
the logic bench 65.8 s and the fault reruns 62 s.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 3619 | 3136 | 3611 |
| loop: whole deck or ten-cycle run | 3121 | 2302 | 2423 |
| divider, wall and CPU | 4083, 4055 | 3964, 3873 | 4155, 4275 |
| interp, 10 samples at slow | | 383 to 1272 a sample, and sample 1 stopped at its limit of 25 minutes | |
| dco, the corner runs | up to 995 | | |
| interp_ends | | 418 to 423 a run | |
| dco_dynamic | 503 to 556 a run | | |

The first interpolator sample, which starts beside the loop and divider benches, was stopped at its limit of 25
minutes, so `inl` was judged on nine samples in that run; `inl` is on the pending list, so the run stayed open rather
than failing. The commits after it raise that limit to 40 minutes, the dco bench's to 24, the loop bench's to 81
and the divider's to 93, from the longest measured time of both runs with a third more, and set the logic bench's to
4. The `minutes` column above holds those limits. The limits of dco_dynamic, interp_ends, counter, div8 and bbpd lie
above their measured times with a third more and were left as they were, because no clean-clone run has tried
tighter ones. No clean-clone run has measured these commits.

## The run with the model bench

The clean-clone run of commit dd45f24 (2026-12-23, started at 14:29, the same way) adds the model bench at the three
corners and the DCO-heads fault, whose row is the model bench's drift_room. It passed with `SIGNOFF OPEN` in 7003 s
(116.7 minutes) of wall time and 753 minutes (12.6 core-hours) of CPU, 197 s inside the hard limit of 120 minutes. The
project's tests took 82 s, the spec group 5664 s and the fault reruns 1228 s. For its last 90 minutes a design study
of the DCO ran beside it, one ngspice process at niceness 19. From its 35th minute the running model benches were
given niceness −3 by hand, which the commit after it makes the bench set itself; the tt bench ran its first 18
minutes at niceness 0.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 3460 | 2933 | 3330 |
| divider, wall | 4220 | 3986 | 4103 |
| model | 1705 | 1172 | 1124 |
| dco, the corner runs | 860 | 821 | 844 |
| interp, 10 samples at slow | | 423 to 1025 a sample | |

The model benches started 16, 30 and 45 minutes into the run, as slots freed beside the loop and divider benches.
Under the fault, the model bench reran at the three corners after every other check, two of them at once and the
third about ten minutes later, which is most of the 1228 s. The commit after this run therefore takes that fault out
of `signoff/pll.toml` (its patch stays in `tests/faults/` and is listed in `signoff/pending`), which leaves the fault
reruns near the minute that the counter and accumulator faults take, and a run of about 98 minutes by estimate. No
clean-clone run has measured that commit.


The divider took 4220 s at tt in this run, so its limit is now 94 minutes, that time with a third more. The model
bench's 40 minutes lie above its 1705 s with a third more (38 minutes).

## The run with the drawn interpolator

The clean-clone run of commit 4f7f8d3 (2026-12-23, started at 21:17, the same way) draws the interpolator with Magic
and runs `signoff run signoff/interp.toml` (DRC, LVS, extraction, the extracted block's INL at tt and the layout fault)
beside `signoff run signoff/pll.toml`, whose benches still simulate the schematic. It passed with `SIGNOFF OPEN` for
both configurations in 5873 s (97.9 minutes) of wall time and 741 minutes (12.4 core-hours) of CPU. The project's
tests took 123 s, the PLL's spec group 5662 s and its fault reruns 47 s; the interpolator's drawn checks took 20 to
34 s each and its fault 43 s. Its INL bench stopped at its 20-minute limit after the DCO search, one run beside
the PLL's twenty or so, so the limit is now 45 minutes by estimate.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 3463 | 3313 | 3723 |
| divider, wall | 4265 | 4176 | 4412 |
| model | 1369 | 1249 | 1220 |

The divider's limit is now 99 minutes (4412 s with a third more) and the loop's 83 (3723 s with a third more).
