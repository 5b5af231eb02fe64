# Settling run lost lock on the slope past its creep table

With the creep run cut to 400 ns, the settling runs at slow and fast drifted away after the gear shift
(`signoff sim signoff/pll.toml loop --corner slow` and `--corner fast`, 2026-12-23, commit e3d04ed). At slow the
phase error rose by about 1 ps a cycle from cycle 60 to 96 ps at cycle 103, so the window mean read +28.39 ps and
the model's continuation 188.51 ps. At fast it rose to 285 ps by the end of the run and lock_error_ps read 284.75 ps.

The behavioural oscillator adds the creep to its code table through `pwl(time, ...)`, and ngspice's pwl() function
carries the line through the last two points on beyond the table instead of holding the last value. Two windows of
the slow creep that differed by 0.02 LSB, noise of the window count, became a ramp of about 1 LSB a microsecond,
five times what the tracking integral can follow. While the creep run lasted as long as the closed-loop run, the table
always reached past the run's end, so the slope never came into play. The model holds the creep flat beyond its last
window, so run and model also disagreed there.

Fix: the table ends with a point at 1 s at the last window's value. The slow and fast settling runs, rerun on the same records
by a scratch script outside the repository that calls the bench's own `run_settling` (2026-12-23, commit 9b4e6ec),
read 14.35 ps, a window mean of +10.76 ps and 16.56 ps in the continuation, and the fast one 17.61 ps, −12.84 ps
and 18.66 ps.
