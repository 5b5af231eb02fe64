# DAC switch charge moved the mean frequency under a toggled code

The loop's delta-sigma toggles the DAC between two adjacent codes every reference cycle, so the mean frequency must
equal the mean of the two static codes. At the carry from bits 0 to 3 into bit 4 one LSB is 29 nA, which delivers
only 0.6 fC in a 20 ns cycle, while a minimum switch moves about 1 fC of channel charge each time it turns on or off.
Any switch between a DAC cell and the cascode node cs therefore sets the dither figure.

The dynamic deck (scratch copies at tt, ngspice, 2026-12-22, codes 399 and 400) read the figures below. Each step is
the mean frequency with the code toggled every 20 ns against the mean of the two static codes.

| DAC bits 0 to 4 | Dither at tt (LSB) | What the waveform showed |
|---|---|---|
| Cells on the LSB diode and the unit gate, switched on and off at cs | +1.19 (+1.48 at slow) | +3 MHz for 5 ns after the carry, -1 MHz after the return |
| Bits 0 to 7 steered between cs and a dump node | +1.62 | the dump node jumped 100 mV at each edge, the same overshoot |
| Steered, with half-size dummy switches on cs | +3.49 | an overshoot after both edges |
| Steered, with dummies on cs and on the dump node | not run to the end | the same overshoot in the toggle deck |
| PMOS unit copies steered into a 32-unit diode, mirrored 2 of 32 into cs | -0.068 | one LSB step, settled within about 4 ns |

Balancing the switch charge by dummies does not help, because the charge that reaches cs at the two edges differs
with the impedance on each side of the switch. The switches of bits 0 to 4 now sit in the feed of a 32-unit diode
that carries 32 to 63 units. Their charge moves a low-impedance node, and what reaches cs is divided by 16 through the
mirror. Bits 5 to 9 still switch at cs, so their carries (31/32 and above) have not been held to the same figure.
