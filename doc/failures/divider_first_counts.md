# Channel with large moves judged right after start-up

A tt run of 15.125 alone over three periods of its code pattern (warm-up, one lead-in and 24 judged counts,
2026-12-20, working tree after 32b5e77) gave these errors, in ps, for the same codes in each period:

| Target | Period 1 | Period 2 | Period 3 |
|---|---|---|---|
| 15 | +8.88 | +2.83 | +0.40 |
| 19 | −3.57 | +1.49 | +1.36 |
| 23 | −2.74 | −1.65 | −4.63 |
| 3 | +4.21 | +8.57 | +3.99 |

The first two judged counts, which start at 116 and 136 ns, lie 5 to 8 ps off the later periods, more than the
scatter between periods 2 and 3 (up to 4.6 ps). Their cause is not traced. The bias cell is still settling then (the
DCO frequency rose by 0.1% between 80 and 200 ns at slow), and the interpolator has just gone from a warm-up count to
seven sub-steps a count.

Each transient therefore starts with a channel without moves (16.0 and 12.0) and the chained off-grid channel after
it, so that 15.875 and 15.125 are judged from about 240 ns on, at no cost in run time. A run of 12 + 1/64 right after
12.0 showed no such start: its errors follow the target (+31.0 and −28.7 ps at target 9, −2.2 and −0.1 ps at target
11) from the first judged count on.
