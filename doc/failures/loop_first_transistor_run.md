# First transistor loop run did not settle

The first complete run of the loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, 2026-12-20, working tree after 2d7cf22) ended with lock_error_ps = 477.6 against 100. fdiv started 60 ps late and drifted later by about 15 ps a cycle for 40 cycles, up to 665 ps, and was still 347 ps late at cycle 79, while the model of the same sequence settles by cycle 43. The DCO's DAC was not monotonic (doc/failures/loop_dev_dac_lsb_weight.md). The preset, code 592, lies just above a boundary where the frequency falls by about 20 LSB, so the DCO started far slower than the straight line through codes 588 and 620 promised, and the integral had to climb most of a segment at 0.08 LSB a cycle. The DAC now uses series stacks for bits 0 to 3, and the bench times the reference path from the start of its ramp, so that the first edge is 100 ps late as planned.
