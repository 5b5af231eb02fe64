# DCO supply pushing above the stretch limit

benches/dco.sp gives a supply pushing of 0.60%/% at tt and 0.75%/% at the slow corner at band 7, code 512, against the stretch limit of 0.3%/%. The frequency rises with the supply. An operating point at 1.8 V and 1.818 V shows the DAC reference current rising by 0.35% for 1% of supply, through drain-induced barrier lowering in the short DAC units, and the rest comes from the head and tail currents rising with their drain voltages. Longer DAC units and cascoded heads, or a regulated ring supply, are the candidate fixes. The row is a stretch row and gates nothing, so the first cut keeps the simpler circuit.
