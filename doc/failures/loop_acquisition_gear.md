# Acquisition gear too slow

With the acquisition gear at KP × 2.5 and KI × 6.25, the model gave 2.6 MHz in acquisition instead of the planned 4 MHz (σ = 8 ps, K_DCO 160 ppm/LSB), and the loop bench needed 216 reference cycles, or 4.3 µs of transistor time. The ratios had been estimated before the latency was in the loop model. The filter now multiplies KP by 4 and KI by 16 in acquisition, which gives 4.04 MHz with 1.15 dB of peaking, settles the bench sequence at cycle 42 and shortens the run to 96 cycles (`scripts/loop_plan.py --preset-offset -2 --phase-ps 100`).
