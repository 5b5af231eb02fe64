# Loop bench: the curve's first code read before the DCO had settled

With the whole interpolator standing in beside the DCO (doc/failures/loop_driver_stand_in.md), the loop bench at slow
(`signoff sim signoff/pll.toml loop --corner slow`, 2026-12-22, working tree after 7c5ca42) stopped with "locked
code 248.41 lies outside the measured codes": its curve read 754.415 MHz at code 227 and 753.910 at 228, a step of
-5.51 LSB, and K_DCO 148.1 ppm/LSB against about 229 from the coarse run. At tt the first step read -0.80 LSB.

The curve visits each code twice, up and then down, 20 ns a visit, and the first visit of code 227 came at 85 to
100 ns. In the waveforms of that run the up visit of each code read higher than its down visit by 0.67 MHz at 105
to 120 ns, then 0.24, 0.086, 0.032 and 0.009 MHz at the next codes: the DCO was still settling, with a time
constant of about 20 ns, until about 200 ns. The likely cause, not checked by a run of its own, is the bias cell,
whose interpolator line now carries the phase drivers' 56 tail fingers beside the units' 40 and the 830 fF
capacitor, and which also feeds the DCO.

Fix: the curve's first code waits until 240 ns (CURVE_WARM), where the settling left is about 0.001 MHz by the same
time constant. The next run at slow read a clean curve (steps -0.07 to +0.05 LSB, K_DCO 230.5 ppm/LSB) but stopped
again: its coarse run, whose first code (256) it also read at 85 to 100 ns, had read 760.44 MHz there and put the
channel near code 231.7, while the curve placed it at 243.31, outside the eleven codes measured. The coarse run's
first code now waits until 240 ns as well. The creep run, whose start the loop itself goes through after its release
at 100 ns, keeps its timing.
