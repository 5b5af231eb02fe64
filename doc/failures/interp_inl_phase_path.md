# Interpolator: INL on the DCO phase path misses its row

The phase-path bench (`signoff sim signoff/pll.toml interp --corner slow -j 2`, 2026-12-20, working tree
after 32b5e77) read inl_ps = 19.6 to 78.8 over the ten slow mismatch samples against 8 ps, and 9.23
without mismatch. Two causes were found.

Without mismatch, `div8` on ph0 and `cml2cmos` on ph0 and ph4 slow the DCO stage that drives those two
phases, so ph1 and ph5 come 3 to 5 ps late and ph3 and ph7 4 ps early. With those loads removed from a
copy of the deck, the phases lie within 0.12 ps of their places and inl_ps falls from 8.17 to 2.05. The
fix is an equal load on every phase, for example dummies of the `div8` input and the `cml2cmos` pair.

With mismatch, the phase buffers dominate. In sample 2 the DCO phases stay within 6.5 ps, but the pair
gates g(k) and g(k+4) sit at DC levels up to 63 mV apart, and their difference crosses zero at only
0.73 mV/ps, so the phases reaching the pairs are off by up to 68 ps. The buffers set each gate's DC level
from their own duty cycle and R1 to R2 ratio. The fix lies in the buffer: a common DC level for the two
gates of a pair, or a much steeper crossing, with larger devices and resistors where mismatch remains.
