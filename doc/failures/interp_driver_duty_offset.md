# Interpolator: a DC-coupled differential driver passes the phases' duty to the pair gates

The first two-stage drivers steered 140 uA between two 6.0k wide-poly loads from the complementary phases ph(k)
and ph(k+4), and reached the pair gates through RC poles without a coupling capacitor. Over five slow mismatch
samples (`signoff sim signoff/pll.toml interp --corner slow --samples 5 -j 4`, 2026-12-22, working tree after
7c5ca42) the INL read 70.1, 493.6, 69.0, 31.0 and 100.7 ps with a second pole of 2.5k and 32 fF, and 32.4, 18.5,
43.7, 53.6 and 18.0 ps with 1.2k and no capacitor, against 8 ps. A copy of sample 1's deck that saved the driver
nodes showed the mean levels of each driver's two outputs 9.4, -2.8, 9.1 and 14.9 mV apart and the zero
crossings of g(k) - g(k+4) from -26.8 to +29.5 ps off their places, while the DCO phases lay within 2 ps of
theirs.

Cause: a fully switched pair puts I·R·(1 - 2D) between the mean levels of its two outputs, where D is the duty
of ph(k) - ph(k+4). A DCO whose rising and falling edges differ by a picosecond under mismatch moves that DC
difference by about 1.3 mV, and a DC difference at the gates moves the crossing of the shaped wave by DC over its
slope. The loads' own mismatch adds about 1.3 mV.

Fix: each driver output reaches its pair gates through a 600 fF coupling capacitor, and both gates of a pair
take their DC level from one node (cm) through 2.5k resistors that carry no DC current. The crossing of the
fundamental then lies at the centre of each pulse, whatever its width. The same five samples read 18.2 to 24.5
ps with the coupling, most of it at the first codes of the sweep (doc/failures/interp_driver_coupling_settling.md).
