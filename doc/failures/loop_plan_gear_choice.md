# Gear shift chosen too early with the mean load

With the mean load in the filter, the gear rule of the bench plan (the earliest pair of shifts 8 cycles apart that settle at the best cycle, plus 8) chose a shift at cycle 48 instead of 64 at 756.25 MHz and instead of 72 at 680 MHz (`scripts/loop_plan.py --kdco-ppm 156.5 --lock-code 610.46 --preset-offset -2 --phase-ps 100 --no-bandwidth`, noiseless, 2026-12-20, working tree after 32b5e77). Shifts at 40 and 48 now stayed within the 100 ps settling limit, while 56 settled only at cycle 328. The judged window of the shift at 48 held a mean error of −29 to −39 ps at 756.25 MHz and −33 to −41 ps at 680 MHz. At that point the acquisition integral was still moving toward the locked code, and the 16-cycle mean, which lags it by 7.5 cycles, loaded a value from behind it. The 100 ps settling limit cannot tell such a shift from a good one.

The plan now also takes the mean phase error over each shift's judged window and requires it within 10 ps for the shift and the one 8 cycles later. It shifts at cycle 80 at 756.25 MHz (96-cycle run, window mean −1.3 ps) and at 88 at 680 MHz (104-cycle run, −1.5 ps).
