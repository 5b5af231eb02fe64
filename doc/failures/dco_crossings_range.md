# DCO range at the corner crossings

At the crossings of the supply and temperature ranges the DCO misses its range (doc/crossings.md, runs of `build/dev_crossings.toml dco`). In the runs of the present DCO bench on 2026-12-20 (working tree after 32b5e77), with ss devices at -40 C, 1.71 V and high resistors the top band reaches only 628.6 MHz, and with ff devices at 125 C and low resistors the bottom band stays at 693.1 MHz at 1.71 V and 803.8 MHz at 1.89 V. With ff devices at -40 C, 1.89 V and high resistors the top band now reaches 829.5 MHz; the earlier bench had read 796 MHz there, on older netlists. The starving current is mirrored from the bias cell, whose beta-multiplier current moves with the resistor corner and with temperature, from 11 uA to 31 uA at these crossings against 20 uA at the sign-off corners. The fix is a bias current that holds over resistor corner and temperature (a reference that cancels the resistor's spread), or a wider band range. Neither is made yet, and the case is listed in signoff/pending.

The NMOS capacitor bank with the Vgs/R bias cell held the range at every corner and crossing (doc/dco.md, Revision attempts), but neither was adopted (doc/failures/bias_vgs_settling.md and dco_mos_bank_run_time.md), so these misses remain.
