# The drawn engine's strobe and clock lines are too slow at the slow corner

The INL deck on the extracted interpolator read a pure ramp of 41.3 ps a code at the slow corner, so the output
never moved, and at tt it read errors of -101 to +292 ps at codes 27 to 31 and smaller ones at 7 and 15. The
schematic reads 2.8 ps at tt on the same deck. In the divider the extracted block miscounts at fast as well, which
this note does not explain (doc/interp.md, Extracted block).

A short probe deck was used to find the cause. It holds the extracted interpolator alone, with ideal phases at
756.25 MHz (250 ps edges), 20 uA into ibias, the INL deck's strobe retiming, and targets 0, 31, 10, 30, 5 and 17
for 12 periods each, and it saves the engine's nodes (ngspice, 2026-12-23, working tree after 7ee72b3 with the
drawn layout). Each variant was run at the slow corner unless noted.

| Netlist | Code held by the state flip-flops | gck peak (V) | gck at half supply after ck (ps) |
|---|---|---|---|
| Schematic | follows every target, sub-steps of 4 | 1.70 | 180 to 200 |
| Schematic, 30 fF on gck, 27 fF on gckb and ck | sub-steps, one edge missed | 1.29 | 350 to 470 |
| Extracted | 0 throughout | 1.41 (low level 0.31) | 400 to 580 |
| Extracted, tt | follows the target, several sub-steps missed, a wrong code on one load | 1.28 | 420 to 460 |
| Extracted, gck and gckb wiring halved | 0 throughout | 1.37 | |
| Extracted, gck and gckb wiring removed | 0 throughout | 1.66 | |
| Extracted, gck and gckb gates three times wider | 0 throughout | 1.64 | |
| Extracted, ldb and ldi inverters 4 and 3 times wider | follows the target by direct loads, mv never set | 1.20 | 420 to 650 |
| Extracted, both changes above | follows the target by direct loads, mv never set | 1.64 | 300 to 370 |
| Extracted, both changes above, tt | follows every target, sub-steps of 4 | 1.79 | 220 to 280 |
| Extracted, both changes above and the strobe latch enlarged | ldq and mv set, but a wrong first code on most moves | 1.65 | 300 to 320 |

The total failure comes from the target latches' enable lines. ldb is driven from `load` by an inverter of
0.42/0.84 um, and ldi by one of 0.84/1.68 um, while the drawn lines carry 68.0 and 67.3 fF of wiring, because
they run in metal2 along the whole bottom row (about 162 um) to the 13 latches. During the one-period strobe
ldb fell from 1.67 V to only 0.28 V and ldi rose to only 1.11 V, against full swings within 0.4 ns on the
schematic, so the latches never opened and every edge reloaded the old target.

The gated clock is the second fault. The NOR that makes gck (nfets 0.42 um, series pfets 1.68 um) and the NAND
that makes gckb (0.84 um throughout) drive 30.6 and 27.1 fF of wiring across the six state flip-flops, and at
the slow corner gck neither reaches the rails nor leads the flag's delayed clock by the intended skew. Most of
that capacitance is under 1 fF each to the metal1 stubs of about twenty nets that the track crosses, so it does
not shrink much with a different track.

With both fixed, the strobe latch (ldq) still fails at the slow corner. It peaked at 0.36 V, because its input
stage (two 0.42 um nfets in series) discharges ldqb (17.4 fF of wiring) only in the short time in which `load`
and the low half of the delayed clock cki overlap. The flag then never takes the held edge, mv stays clear, and
every move is made as one direct load, which breaks the sub-step rule. With the latch's input devices three
times wider (nfets 1.26 um, pfets 2.52 um) and its output inverter twice as wide, ldq and mv are set at the slow
corner, but on most moves the first edge after the strobe still loads the target directly and the engine then
goes round the period (31 to 10, 26, 22, 18, 14 and 10). The flag's timing against the gated clock at the slow
corner was not resolved.

The nets cannot be made short enough in the row layout, since each one has to reach devices spread over the
row. The gates that drive them have to be made larger.

Fix, not yet made: larger drivers for the lines that cross the row, tried only by scaling widths in copies of the
extracted netlist (probe deck at slow and tt, 2026-12-23). Both the strobe lines and the gated clock together give
correct sub-steps of four at tt; at slow, with the strobe latch enlarged as well, the flag is set but on most moves the
first edge still loads the target directly and the engine goes once round the period, so the flag's timing against
the gated clock needs another look once these sizes are drawn.

| Gate | Devices | Drawn (um) | Tried (um) |
|---|---|---|---|
| ldb inverter | MN5, MP6 | 0.42, 0.84 | 1.68, 3.36 |
| ldi inverter | MN7, MP8 | 0.84, 1.68 | 2.52, 5.04 |
| gck NOR | MN225, MN226, MP227, MP228 | 0.42, 0.42, 1.68, 1.68 | 1.26, 1.26, 5.04, 5.04 |
| gckb NAND | MN230, MN231, MP232, MP233 | 0.84 each | 2.52 each |
| strobe latch input | MN214, MN215, MP212, MP213 | 0.42, 0.42, 0.84, 0.84 | 1.26, 1.26, 2.52, 2.52 |
| ldq inverter | MN216, MP217 | 0.42, 0.84 | 0.84, 1.68 |

The schematic change goes back through the divider, loop and model benches, so it waits for the next change of the
engine, with the drawn block then entering signoff/pll.toml.
