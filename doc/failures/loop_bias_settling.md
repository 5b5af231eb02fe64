# Bias current settles slowly after enable

In the loop bench at tt the DCO frequency inside the core fell from 801 MHz to 760 MHz over the first 40 ns after start-up and was still moving, so two codes measured 16 LSB apart came out in the wrong order (`benches/loop.py`, fine code run). With an ideal 20 µA source the same DCO settles within 60 ns, so the drift comes from the bias cell, whose output overshoots by 13% at 40 ns after `en` and is within 0.05% only after about 250 ns. Every core deck of the loop bench now holds the counter in reset for 250 ns before it measures or closes the loop. A faster bias cell would shorten the bench by about a quarter.
