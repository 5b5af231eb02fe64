# DCO supply pushing above the stretch limit

benches/dco.sp gives a supply pushing of 1.2%/% at tt and 1.4%/% at the slow corner at band 7, code 512, against the stretch limit of 0.3%/%. With a fixed 20 uA source in place of the bias cell it was 0.6%/% at tt, so about half comes from the bias cell, whose output into the DCO's diode rises by 0.87% for 1% of supply at tt. Of the other half, the DAC reference rises by 0.35% for 1% of supply through drain-induced barrier lowering in its short units, and the head and tail currents rise with their drain voltages. A supply-independent bias, longer DAC units and cascoded heads, or a regulated ring supply, are the candidate fixes. The row is a stretch row and gates nothing, so the first cut keeps the simpler circuit.

The Vgs/R bias cell brought the pushing to 0.51 to 0.56 %/% at the corners, and with the cascoded DAC as well to 0.31 to 0.43 %/% (doc/dco.md, Revision attempts). Neither was adopted, because both settle too slowly after enable (doc/failures/bias_vgs_settling.md and dco_dac_start_up.md). Low-threshold ring PMOS at 0.35 um reached 0.30 %/% at tt but cost 20% to 28% of f_max in scratch copies of the dco bench.
