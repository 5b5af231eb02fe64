# DCO range at the corner crossings

At the crossings of the supply and temperature ranges the DCO misses its range (doc/crossings.md, runs of `build/dev_crossings.toml dco`). With ss devices at -40 C and high resistors the top band reaches only 604 MHz, with ff devices at -40 C and high resistors 796 MHz, and with ff devices at 125 C, 1.71 V and low resistors the bottom band stays at 639 MHz. The starving current is mirrored from the bias cell, whose beta-multiplier current moves with the resistor corner and with temperature, from 11 uA to 31 uA at these crossings against 20 uA at the sign-off corners. The fix is a bias current that holds over resistor corner and temperature (a reference that cancels the resistor's spread), or a wider band range. Neither is made yet, and the case is listed in signoff/pending.
