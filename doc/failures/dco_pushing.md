# DCO supply pushing above the stretch limit

The first cut gave a supply pushing of 1.12 %/% at tt, 1.69 at slow and 1.00 at fast at band 7, code 512, against the
stretch limit of 0.3 %/%. About half came from the bias cell, whose output rose by 0.87% for 1% of supply. The Vgs/R
bias cell moves by 0.10 to 0.15 %/%, and the pushing is now 0.527 at tt, 0.557 at slow and 0.506 at fast, and 0.29 to
0.99 over the twelve crossings, the highest at ss, -40 C, 1.71 V (dco bench, 2026-12-21, commit d5fee3e).

What is left belongs to the DCO. In operating points of the DCO alone with a fixed 20 uA at band 7, code 512, the DAC
current into the head diode rises by 0.35 %/% at tt, 0.31 at slow and 0.48 at ss and -40 C, because the DAC's output
sits one diode below vdd, and the tail mirror's copy rises by 0.59, 0.52 and 0.73 %/%. A tail mirror copy of 1 or 2 um
length at the same W/L left its rise where it was, and heads and tails of 0.6 um let the inverters set the delay and
raised the pushing to 0.69 %/% at slow (doc/failures/dco_long_heads.md). At ss and -40 C the inverters' PMOS run out
of headroom at 1.71 V, which is why pushing is highest there. The kit's low-threshold PMOS has no model at the ring's
0.15 um length, and at 0.35 um (scratch copies of the dco bench, 2026-12-21) it brought the pushing to 0.297 %/% at tt,
0.387 at slow and 0.462 at ss, -40 C, 1.71 V, but f_max fell to 676 MHz at slow, because the longer PMOS carry more
gate capacitance. With heads of 46 fingers and larger bank units the pushing rose again to 0.459 at slow while f_max
reached only 702.5 MHz there, and narrower low-threshold inverters (6 and 3 um) raised it to 0.63 %/% at slow with the overlap down to 35.8%, so range_high was still missed and the ring was not changed. The next steps are a DAC
output held at a fixed voltage (a cascode whose gate is a bias, not `en`), low-threshold ring PMOS with narrower
inverters to win back the speed, or a regulated ring supply. The row is a stretch row and gates nothing.
