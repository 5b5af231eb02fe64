# Interpolator INL bench: strobes lost while the bias cell started

In the first form of the phase-path bench the bias cell and the DCO shared one enable line, as in the
core. At the slow corner the interpolator's bias node (its 830 fF MIM on the mirror gate) charged for
about 100 ns, so `out` made no edge until 51 ns and the first strobes of the sweep were never sampled.
The DCO frequency also crept by 0.2% over the next 150 ns, which moved the output latency during the
sweep (scratch runs of benches/interp.sp at slow without mismatch). The bench now enables the bias
cell from the operating point on, through its own kit buffer, and raises the DCO's `en` at 0.5 ns.
The ring starts from its reset state, `out` switches from 11 ns, and the sweep starts at 28 ns.
