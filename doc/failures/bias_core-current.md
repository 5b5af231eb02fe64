# Bias core current off by a factor of 25

The first resistor (extra-high poly, 0.35 by 20 um) gave 0.84 uA at each output instead of 20 uA (scratch start-up
testbench, tt). Its length had been set for a few hundred ohms a square, but extra-high poly is near 2 kohm a square,
so the resistor was about 114 kohm where 20 kohm was wanted, and the beta multiplier's current falls with the square
of the resistance. The resistor is now 0.69 by 5.4 um, chosen from a sweep of its length at the three corners.
