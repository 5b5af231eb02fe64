# NMOS capacitor bank slows the loop bench's transistor decks

The NMOS capacitor band bank (low-threshold 0.42/1.6 um units with their source and drain on inverted band lines)
held its band steps at 6.3% to 7.7% at every corner and crossing and removed the creep after a band change. The dco
bench ran no slower with it, but the loop bench's transistor decks did. With the bank, the first cut's bias cell and
DAC, the ten-cycle runs took 1068 s at slow and 1549 s at fast (`signoff sim signoff/pll.toml loop --corner CORNER`,
2026-12-21, working tree of commit aebeb46), against 731 and 1114 s in the clean-clone CI run of c8844be, and the
whole tt deck, then 96 cycles long, had not finished when the bench's 65 minutes ran out.

A scratch copy of the slow ten-cycle deck cut to 140 ns (`ngspice -b`, 2026-12-21, the cells of that run with only
the DCO changed) took 701.8 s, 39,425 Newton iterations and 5782 time points with the NMOS bank, against 502.9 s,
24,002 iterations and 5446 time points with the first cut's MIM bank, on the same loaded machine. Each time point
needs more iterations, because the 32 capacitors switch between depletion and inversion on every phase edge, a
strongly nonlinear charge that the MIM plates and their switches do not have. At 40% more time the whole tt deck
would take about 70 minutes in CI against its budget of 65. The same cut deck with every block of the first cut,
the interpolator's earlier engine included, took 52,120 iterations over 5575 time points (795.4 s on a more loaded
machine), so the interpolator's move flag does not add to the time.

The DCO keeps the MIM bank. A bank that follows the transistors and stays cheap to simulate (MIM plates switched by
complementary switches that tie the off plate to a rail, with a unit whose size cancels the cap corner, or MOS
capacitors held in inversion by a gate bias) is the next step.
