# Gear shift before the integral settles

In the model of the loop bench (`scripts/loop_plan.py --both-signs`, K_DCO 160 ppm/LSB, 756.25 MHz, σ = 0) a gear shift at cycle 128 delayed settling from cycle 142 to 565. The acquisition integral had not yet absorbed the 2 LSB preset error, and the tracking gear, with 6.25 times less integral gain, took hundreds of cycles to pull it in. The plan now sweeps the shift and places it a few cycles after the earliest shift that keeps the best settling.
