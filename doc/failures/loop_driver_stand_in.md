# Loop bench: phase drivers with unloaded outputs do not stand in for the interpolator

With the interpolator's two-stage phase drivers, the loop bench first loaded the DCO of its corner measurements
(coarse, curve and creep runs) with the four drivers alone, their outputs unloaded, as it had loaded it with the
first cut's phase buffers. At slow (`signoff sim signoff/pll.toml loop --corner slow`, 2026-12-22, working tree
after 7c5ca42) the ten-cycle transistor run moved from 120 ps to -29 ps in ten cycles while the model of the same
start, built on the curve of those runs, moved only to 60 ps: agreement_pct = 73.68 against 2.95 before, and
200.85 at tt against 37.28. The curve's steps spread from -0.78 to +0.08 LSB off their mean.

Cause: a driver's input pair couples each DCO phase to its load node through its gate-drain capacitance. In the
core that node carries 40 fF and, through the 600 fF coupling capacitor, the gates of eight unit pairs, so it
swings about 0.27 V (interp bench at tt); unloaded, it swings towards the full 0.84 V (estimate from the load and the pole), and the DCO sees a larger Miller load than in the core.
The ten-cycle run's difference, about 15 ps a cycle, is a frequency about 3 LSB from the curve (estimate from the
two records).

Fix: the bench loads the DCO with the whole interpolator, its targets and strobe held low and a kit inverter on
each output, as the core does.
