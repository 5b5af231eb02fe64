# Bias current settles slowly after enable

In the loop bench at tt the DCO frequency inside the core fell from 801 MHz to 760 MHz over the first 40 ns after start-up and was still moving, so two codes measured 16 LSB apart came out in the wrong order (`benches/loop.py`, fine code run). With an ideal 20 µA source the same DCO settles within 60 ns, so the drift comes from the bias cell, whose output overshoots by 13% at 40 ns after `en` and is within 0.05% only after about 250 ns. The core devices of the bias cell were shortened (NMOS 0.5/1 um, PMOS 1/0.5 um, from 2/4 um and 4/2 um), which cuts their gate load, and the output is now within 0.5% at 50 ns at every corner and at both crossings (scratch decks with the DCO's diode as the load). The loop bench still waits 100 ns before it measures or closes the loop.
