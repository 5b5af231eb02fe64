# Interpolator: select gap drops the output for a cycle

With the phase selects decoded by NOR3 gates, the old select fell before the new one rose, and for about
150 ps at the slow corner no pair carried the unit currents. The current sources fell into triode, the
output collapsed to zero differential and the dynamic run at 1 GHz (scratch deck, slow, N.f = 15.125)
lost output edges. The selects now come from NAND3 gates and inverters with a strong pull-up and a weaker
pull-down, so the new pair turns on before the old one turns off, and the mirror gate carries an 830 fF
MIM capacitor against the remaining kicks.
