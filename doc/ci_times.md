# CI run time

These are the times of the clean-clone run of `bash .ci/run` on commit e73f4c9, on 2026-12-22, on this machine's
8 cores, the first run with the locked rows in their new order (the closed loop first, the divider second). The run
used an empty HOME and `CI=true`, and ran `env -i PATH=... PDK_ROOT=/opt/pdk PDK=sky130A CI=true bash .ci/run` in a
fresh `git clone` with the shared specification folder beside it. Every figure was read from that run's output or
logs:

- The whole run: the last lines of `.ci/run`, which print the wall time and bash's `times` for the shell's children.
  Those are every process that CI waited for: make, signoff and every ngspice run.
- A deck bench (dco, dco_dynamic, interp, bbpd, counter, div8, cml2cmos): ngspice's `Total elapsed time` in the run's
  log, which every deck prints at its end. The bench prints it again as `run_seconds`.
- divider: its `divider: run time` line (wall time of the script, and CPU time of the script and both ngspice
  processes).
- loop: its `loop: run time` line (wall time of the script) and each ngspice run's `Total elapsed time`.

ngspice's elapsed time is wall time. In the new order every long run starts in the first minutes, so the block
benches run beside the loop bench at every corner and the divider's six lanes: `uptime` read a load average of about
17 on the eight cores in the first half of the run. One run therefore takes two to three times what it takes alone.

That run ended SIGNOFF FAIL for one reason: the dco bench at fast was stopped at its limit of 12 minutes, which had
been set from development runs (doc/failures/dco_bench_ci_time_limit.md). Commit 76bbb8a set every bench's limit
from this run, its longest run with a third more, and the clean-clone run of 76bbb8a that followed passed in 3698 s
(61.6 minutes). That run's bench-by-bench times were not kept; the tables below are those of the run of e73f4c9.

## The whole run

| Figure | Run of e73f4c9 | Run of 76bbb8a | Budget | Met |
|---|---|---|---|---|
| Wall time | 3967 s (66.1 min) | 3698 s (61.6 min) | 60 min, and CI under 90 min | no: 6.1 and 1.6 min over (run_budgets) |
| CPU time, user and system, of all children | 476.3 min (7.94 core-hours) | not kept | 8 core-hours | yes, by 0.06 core-hours |
| Loop bench at tt | 3075 s (51.3 min) | not kept | 50 min | no: 1.3 min over (run_budgets) |
| Fault reruns, all of them | 51 s | not kept | 15 min for the longest | yes |

signoff started its benches about a minute after the run began, in the order of the locked rows: the loop bench at
each corner first, then the divider, then the block benches. The whole tt deck is one ngspice process of 72
reference cycles with every analog block on transistors; it took 2982 s and ended the bench runs. The fault reruns
took 51 s after it.

## Bench by bench

Times are in seconds. The budget is the architecture's time a run on one core (Verification). `minutes` is the bench's
time limit in signoff/pll.toml, set from the longest run of this table with a third more, rounded up to a whole
minute.

| Bench | tt | slow | fast | Budget | `minutes` | Within budget |
|---|---|---|---|---|---|---|
| loop | 3075 | 2075 | 2828 | tt 50 min, slow and fast 30 min | 69 | no: tt 1.3, slow 4.6 and fast 17.1 min over (run_budgets) |
| divider, wall | 1558 | 1733 | 2753 | 15 min | 62 | no at every corner (divider_fast_time) |
| interp, 10 samples at slow | | 430 to 1125 a sample | | 5 min a sample | 25 | no: every sample over (run_budgets) |
| dco, with its crossings | 458.6 | 451.5 | stopped at 720 | 4 min | 20 | no: beside the loop and divider benches |
| dco_dynamic | 630 to 678 at the three corners | | | none set | 16 | no budget |
| counter | 57 to 72 at the three corners | | | 3 min | 6 | yes |
| div8 | 47 to 55 at the three corners | | | 3 min | 3 | yes |
| bbpd, 10 samples a corner | 28 to 40 a sample | | | 1.5 min a sample | 3 | yes |
| cml2cmos | 15 to 18 at the three corners | | | 3 min | 1 | yes |

The dco bench at fast repeated its setting at fast's own supply and temperature near the end of the run, with less
beside it, in 264 s. In the later clean-clone run that a helper's simulations shared for its first 30 minutes, the
dco bench at fast took 1177 s of its 20 minutes; its limit is the one figure of this table that a heavier load than
that of the run of e73f4c9 could still reach.

## What the order changed

In the run of c8844be (2026-12-21, the old order) the loop bench started 13.2 minutes into the run and the whole tt
deck ended it at 62.3 minutes, after 46.8 minutes of its own. In the new order the deck starts in the first minutes
and takes longer, 49.7 minutes, because every other run of CI now packs beside it rather than before it. The whole run
came out about as long (66.1 against 63.7 minutes) and used more CPU (7.94 against 5.19 core-hours), because the
DCO's biased band bank makes every transistor deck 24 to 25% slower a simulated nanosecond
(doc/failures/dco_bank_resistor_run_time.md) and the dco_dynamic bench is new.
