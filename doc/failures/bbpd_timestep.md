# Offset search sensitive to the time step

The offset bisection in benches/bbpd.sp gave -86.4 ps at tt with a 2 ps step and -68.2 ps with a 20 ps step under the
default tolerances, because the regenerating latch amplifies the local truncation error near the decision. With
`reltol=1e-4` and `trtol=1` the 20 ps run reads -86.3 ps, within 0.2 ps of the 2 ps run, at a quarter of the run time.
The deck sets these options itself, so you should keep them when you change the stimulus.
