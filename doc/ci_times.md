# CI run time

These are the times of the clean-clone run of `bash .ci/run` on commit 67d92d9, started on 2026-12-23 at 02:27 on
this machine's 8 cores, with an empty HOME and `CI=true`, as `env -i PATH=... HOME=... PDK_ROOT=/opt/pdk PDK=sky130A
CI=true bash .ci/run` in a fresh `git clone` with the shared specification folder beside it. Every figure was read
from that run's logs: ngspice's `Total elapsed time` for a deck bench, the `run time` line of the divider and loop
benches, and each loop run's own seconds in the bench's output. ngspice's elapsed time is wall time. `uptime` read a
load average of 14 to 16 on the eight cores for most of the run, so one run takes about twice what it takes alone.

The run did not pass. signoff stopped the divider at fast at its limit of 62 minutes, with its second lane of 661 ns
unfinished, and the loop bench at fast at its limit of 120 minutes, while it still waited for its creep run, which
had started after the curve. signoff reported the spec group after 7200 s with 17 of 40 items passed; every other failing
item was not read from the report, which the run had not written when this was recorded. The commits after it set the divider's limit to 86 minutes, start the loop bench's creep run right after
its fine run, let the settling run start without waiting for the driven run, raise the priority of the runs on the
loop bench's critical paths, and shorten the driven run to 16 periods. No clean-clone run has measured those commits.

## Bench by bench

Times are in seconds.

| Bench | tt | slow | fast | Budget | `minutes` |
|---|---|---|---|---|---|
| loop | 5130 | 5840 | stopped at its limit | tt 50 min, slow and fast 30 min | 120 |
| loop: coarse and fine runs | 647 and 519 | 594 and 824 | 1003 and 959 | | |
| loop: whole deck or ten-cycle run | 2928 | 1865 | finished, read from its folder | | |
| loop: creep run | 2636 | 2630 | | | |
| loop: driven run | 1638 | 1449 | | | |
| divider, wall | 3590 | 3428 | stopped at 62 min | 15 min | 86 |
| interp, 10 samples at slow | | 642 to 1087 a sample | | 5 min a sample | 25 |
| interp_ends, 8 ends | | 473 to 537 a run | | | 20 |
| dco, the corner runs | 655 | 585 | 532 | 4 min | 20 |
| counter | 88 | 78 | 87 | 3 min | 6 |
| div8 | 58 | 53 | 56 | 3 min | 3 |
| bbpd, 10 samples a corner | 36 to 61 a sample | | | 1.5 min a sample | 3 |
| cml2cmos | 18 to 20 at the three corners | | | 3 min | 1 |

The loop bench at tt spent 21 minutes on its band, coarse and fine runs before the whole deck started, and the deck's
88 cycles took 49 minutes; the bench then waited 35 minutes for its creep run, which had started after the curve.
