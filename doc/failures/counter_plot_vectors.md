# Counter bench: loop vectors vanish after the first run

The first version of benches/counter.sp stopped at tt with "&half: no such variable" in the frequency sweep.
A vector made with `let` after a transient belongs to that run's plot, and the next `tran` starts a new plot
in which it can no longer be found. Create every vector that the sweep carries from one run to the next
(half, fmax, f_mhz, f_step) before the first `tran`, so that it lives in the constant plot.
