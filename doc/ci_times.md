# CI run time

These are the times of the clean-clone run of `bash .ci/run` on commit c8844be, on 2026-12-21, on this machine's
8 cores. The run used an empty HOME and `CI=true`, and ran `env -i PATH=... PDK_ROOT=/opt/pdk PDK=sky130A CI=true
bash .ci/run` in a fresh `git clone` with the shared specification folder beside it. Every figure was read from that
run's output or logs:

- The whole run: the last lines of `.ci/run`, which print the wall time and bash's `times` for the shell's children.
  Those are every process that CI waited for: make, signoff and every ngspice run.
- A deck bench (dco, interp, bbpd, counter, div8, cml2cmos): ngspice's `Total elapsed time` in the run's log, which
  every deck prints with `rusage totalcputime` at its end. The bench prints it again as `run_seconds`.
- divider: its `divider: run time` line (wall time of the script, and CPU time of the script and both ngspice
  processes), and each lane's `Total elapsed time`.
- loop: its `loop: run time` line (wall time of the script) and each ngspice run's `Total elapsed time`.

ngspice's elapsed time is wall time. While the block benches ran beside the loop and divider benches, the machine
had more runnable processes than cores: `uptime` read a load average of 9.3 over 5 minutes and 9.6 over 15 minutes at
33 minutes into the run. So one run took longer than it does alone on a quiet machine. On a quiet machine the loop
bench at fast took 1123 s (`signoff sim signoff/pll.toml loop --corner fast`, 2026-12-21, on the working tree whose
benches were committed as c8844be). In this run it took 1633 s.

## The whole run

| Figure | This run | Budget | Aim of the specification |
|---|---|---|---|
| Wall time | 3819 s (63.7 min) | 75 min | 30 min, missed by 33.7 min |
| CPU time, user and system, of all children | 311.2 min (5.19 core-hours) | 9 core-hours | |

signoff started its benches 1 minute after the run began, in this order (from the times of their command files):
dco, the interp samples, the bbpd samples, divider, counter, div8, cml2cmos, and the loop bench last, 13.2 minutes
after the first. The whole tt deck ran from 15.6 to 62.3 minutes into the run and ended the benches. The fault reruns
took 77 s after it. Had the deck started with the first bench and nothing else changed, the run would have taken about 50 minutes (1 +
48.1 + 1.3).

## Bench by bench

Times are in seconds. The budget is the architecture's time a run on one core (Verification). `minutes` is the bench's
time limit in signoff/pll.toml, set from the longest run of this table with a third more, rounded up to a whole
minute.

| Bench | tt | slow | fast | Budget | `minutes` | Within budget |
|---|---|---|---|---|---|---|
| dco | 127.6 | 117.1 | 131.3 | 4 min | 3 | yes |
| interp, 10 samples at slow | | 259.5 to 400.9 a sample, 3208 in all | | 5 min a sample | 9 | no: samples 9 and 10 took 394.6 and 400.9 s |
| bbpd, 10 samples a corner | 40.4 to 47.6 | 39.6 to 45.5 | 44.6 to 66.8 | 1.5 min a sample | 2 | yes |
| counter | 211.5 | 201.6 | 223.6 | 3 min | 5 | no: 22 to 44 s over at every corner |
| div8 | 74.7 | 71.2 | 83.7 | 3 min | 2 | yes |
| cml2cmos | 19.9 | 19.2 | 19.1 | 3 min | 1 | yes |
| divider, wall | 1137 | 1008 | 1637 | 15 min | 37 | no at every corner (divider_fast_time) |
| divider, CPU | 1366 | 1186 | 2387 | 30 min | | no at fast |
| loop | 2887 | 1296 | 1633 | tt 65 min, slow and fast 30 min | 65 | yes |

## Runs of the loop bench

| Run | tt | slow | fast |
|---|---|---|---|
| bands (four bands at code 512) | 23.6 | 18.7 | 16.3 |
| coarse (codes 256, 512 and 768 with the reference-path replicas) | 54.4 | 55.5 and 40.4 (two bands) | 73.2 |
| curve (eleven codes up and down) | 130.9 | 125.0 | 231.8 |
| detector (`benches/bbpd.sp`, nominal) | 55.5 | 67.6 | 65.4 |
| counter delay (`benches/counter.sp` at the channel) | 33.3 | 33.5 | 32.0 |
| INL (`benches/interp.sp` at the channel) | 682.2 | 656.5 | 698.1 |
| creep | 535.8 | 555.3 | 712.3 |
| whole transistor deck | 2805.2 | | |
| ten-cycle run on transistors | | 731.4 | 1113.5 |
| settling run | | 423.4 | 594.9 |

At tt the whole deck starts as soon as the coarse run ends, so the bench's time is that of the bands, the coarse run
and the deck. At slow and fast the ten-cycle run waits for the curve. The settling run waits for the creep and for
the block runs, which share one worker.

## Runs over a third of the tt deck

Every run other than the whole tt deck should take at most a third of it, which is 935 s in this run (2805 s / 3).
These runs took longer:

- Both divider lanes at tt (1064 and 1137 s), the second lane at slow (1007 s) and both lanes at fast (1536 and
  1637 s), listed as divider_fast_time.
- The ten-cycle run at fast (1113.5 s). On a quiet machine it took 808 s (the run of the loop bench at fast named
  above). It is listed as run_budgets.

The interpolator's samples 9 and 10 (394.6 and 400.9 s) and the counter bench at every corner (201.6 to 223.6 s)
also ran over their budgets of 5 and 3 minutes a run, under the load described above, and are listed as run_budgets
too. The whole run stays inside its 75 minutes and 9 core-hours.
