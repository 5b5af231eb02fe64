# DCO DAC bias nodes slow after a supply ramp

The revised DAC takes its cascode gate vcas from a feeder of its own, so it cannot rest at zero current, but its
first sizes still started slowly. In scratch transients of the bias cell and the DCO at band 5 with the supply ramped
from zero in 2 ns and en raised at 6 ns (tt, 2026-12-21), three nodes were late. With 8 units feeding a PMOS mirror
of 1/0.5 um into the vcas diode, vcas slewed with 2.3 uA after the cells turned on and pulled it down, and code 512
ran 854 ppm fast from 45 to 60 ns. With the LSB mirror at 1/2 um the mirror gate pb was charged by the 4-unit feeder
for about 30 ns. The LSB diode gate vl then rose with only one unit (286 nA) through about 60 fF of unit gates, from
40 to 80 ns, and code 511 ran 2642 ppm slow from 45 to 60 ns. The LSB diode runs at a sixteenth of the unit current
density, so more LSB feeder current into a larger diode barely helps.

The vcas mirror now copies twice from 16 units on minimum-width devices (9 uA into vcas at tt), the LSB mirror is
0.42/1 um, and MKV, a PMOS from vdd to vl whose gate is en, lifts vl to about 1 V while en is low. When the bias comes
up, the LSB diode pulls vl down to its level with far more than one unit, which is fast. Code 511 then reads 24 ppm
fast from 45 to 60 ns and within 2 ppm of its settled frequency from 85 ns on at tt. At slow, -40 C, 1.71 V the bias
cell itself comes up only about 35 ns after the ramp, so the ring is settled from about 55 ns.
