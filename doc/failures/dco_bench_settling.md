# DCO bench figures read before the ring settled

The earlier dco bench measured bands 0 and 1 within 30 ns of `en`, while the ring was still starting, and read each supply level 3 to 12 ns after its 1% step, while the frequency still settled. At tt the first period after a step lies 0.5% to 1% beyond the settled value and settles in about 8 ns. At slow the first period after the step up lies 1.3% short and the frequency still rises after 16 ns. In a scratch run at tt that stepped the supply at band 7 (ngspice, 2026-12-20, working tree after 32b5e77), the earlier window gives a pushing of 1.19 %/% and the settled window 1.13 %/%. The earlier bench read 1.18 %/% at tt and 1.51 %/% at slow, where the present one reads 1.12 and 1.69. The present bench warms up for 40 ns, takes each supply step at band 6 16 ns before it measures band 7, and measures the low level twice so that a steady drift cancels.
