# Detector trimmed on the testbench's edges

The detector's reference-path trim was set on its block testbench, which drives `fdiv` and `fdivb` from kit buf_4
cells fed by 60 ps edges. In the core the counter drives them, `fdiv` through two inverters and `fdivb` through a pass
gate and an inverter. At tt `fdiv` rises in 24 ps and `fdivb` falls in 43 ps (20 to 80%, with the core's line
buffers), against 21 and 23 ps from the buf_4 cells, and the two cross within 1.3 ps of each other (scratch transient
of the circuit of benches/bbpd_core.sp, 2026-12-25). With these edges the latch flipped 7 to 14 ps earlier. The core
testbench read -10.36, -11.97 and -10.66 ps without mismatch at tt, slow and fast, against -1.58, -4.66 and +2.89 ps
on the block testbench, and -2.77 to -14.54 ps over its ten samples at slow (standard deviation 3.82 ps,
`signoff sim signoff/pll.toml bbpd_core --corner slow -j 7`, the same day). That was within the 20 ps limit on these
draws, but only about 2.9 standard deviations from it.

Attempts at tt, each on a copy of the core testbench's netlist without mismatch (the same day):

| Change | Offset (ps) | Note |
|---|---|---|
| none | -10.31 | |
| counter pass gate 2 um instead of 1 um | -27.74 | fdivb now falls 31 ps before fdiv rises |
| counter pass gate 3 um | -33.91 | 45 ps before |
| kit buf_4 between counter and detector | -2.61 | fdivb 38 ps behind fdiv at the pins |
| kit buf_2 between counter and detector | -4.72 | fdivb 28 ps behind fdiv |
| weak cross-coupled inverters between the counter's inner outputs | | fdiv 140 ps later, abandoned |
| trim resistor 0.6 um instead of 0.9 um | -1.78 | |
| trim resistor 0.4 um | +2.96 | |
| reference pull-down L = 0.2 um instead of 0.3 um | +5.02 | |

The counter's own outputs cross within 1.3 ps, so the edges are not mistimed, and the latch's decision depends
strongly on which of the two inputs moves first, which rules out a pass gate sized for a faster `fdivb`. Added
buffers would move the decision point away from the `fdiv` that the logic sees. The fix trims the detector on the
counter's edges instead: the resistor ahead of the reference clock driver is 0.69 by 0.6 um. The core testbench now
reads -5.46 to +5.84 ps over the ten samples of every corner, and the block testbench, whose buf_4 edges are no longer
the trimmed case, +1.88 to +14.03 ps (doc/bbpd.md, Measured figures). The figures before the fix and the attempts come
from the core testbench as it first was, dividing by 16 with nine search steps; it now divides by 12 with seven
steps, which reads within 0.2 ps of it without mismatch and simulates about 40% less time.

At the two outer supply and temperature crossings (ss, -40 C, 1.71 V with low passives, and ff, 125 C, 1.89 V with
high passives) the core testbench read +18.27 and -25.60 ps with the 0.9 um resistor (copies of the crossing runs,
first deck) and reads +27.91 and -16.53 ps with the 0.6 um one (`make crossings` with the core testbench, the same
day). The resistor's delay follows the passives while the aperture follows the transistors, so the trim cannot hold
both, and no row binds the detector there.
