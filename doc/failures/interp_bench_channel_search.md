# Interpolator INL bench: the first channel search missed the channel by 0.55%

The first form of the per-sample channel search probed the DCO at inl_code from 24 ns, changed the code at 33 ns by
the model (frequency proportional to the code plus 4100), probed again from 42 ns and took the secant through the
two probes for the sweep code. On slow mismatch sample 1 (a scratch copy of the interp deck run by ngspice, slow,
seed 1, 2026-12-23, working tree with the phase drivers) the second probe read 751.25 MHz at code 268, the secant
then gave code 442, and the DCO ran at 784.7 MHz.

Two causes, both seen in the DCO's period-by-period frequency in the same copy:

- A code change that switches the upper DAC bits (233 to 268 turns bits 5 to 7 off and bit 8 on) overshoots by about 2% within
  3 ns, dips to the old frequency near 9 ns and settles within 0.1% only about 18 ns after the change. The probe
  at 42 ns read the dip.
- With the second probe moved to 58 ns, code 268 read 753.45 MHz, 3.2 MHz above code 233, where the local gain
  (170 to 226 kHz an LSB between codes 268, 299 and 442) gives 6 to 8 MHz. Across the 255 to 256 carry this sample's
  DAC gives about 15 LSB less than its average gain, so a secant over that span halves the slope, and the sweep
  code 299 ran at 760.4 MHz, 0.55% high.

Fix: the second probe starts at 54 ns, 21 ns after the first change, and both code changes use the model, whose
slope is local to the probe. On the same sample the sweep code became 284, and on sample 2 (797.2 MHz at code
233) the two steps gave codes 10 and 3 and 756.3 MHz. The script now fails a searched sweep that runs more than
0.5% from 756.25 MHz. The carry error belongs to the DCO's DAC under mismatch; the dco bench judges DNL without
mismatch only.
