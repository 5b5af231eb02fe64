# DCO phase kick at the DAC's carry into bit 7

At tt the channel locks at code 383.5, on the carry from 383 to 384, where bits 0 to 6 turn off and bit 7 turns on.
The loop bench's driven run steps the DCO, with its bias cell and every load it has in the core and the
interpolator stepping its target, through the model's own codes of the bench sequence, one a reference period
(`signoff sim signoff/pll.toml loop --corner tt`, 2026-12-23, working tree that became commit 4dad20b; the driven run finished and was read from its folder, and the bench itself was later stopped at its time limit). Against its static
curve the DCO gained 12.6 ps of phase over the period that starts with a step from 384 down to 383, 12.9 ps from 385
and 13.4 ps from 386. A step up from 383 to 384 gained 1.9 ps, and steps between 384, 385 and 386 within ±0.6 ps.
After the first step down the DCO also stayed 1.1 to 1.7 ps a period ahead of its curve at code 383 for the rest of
the run. Over the 32 periods the DCO ran 0.36 LSB faster than its curve, which is about what the first whole decks
read as a DCO 0.1 to 0.2 LSB faster in the loop than code by code.

The curve run crosses the carry only twice, one code at a time, and takes the mean of the two visits, so it cannot see
this. The delta-sigma in tracking crosses it about every other reference cycle, so the kick adds a pattern-dependent
frequency offset and phase disturbance that the static model does not have.

The likely cause is the turn-off of the seven LSB-side bits against the turn-on of bit 7's units, whose switches
see different nodes and different delays; no run has separated them yet. The loop bench now gives the model the phase
that each DAC change added in the driven run (doc/loop.md, Measurements at the corner), so the comparison and the
continuation carry the kick. The circuit is unchanged: a DAC whose carries add no net charge to the ring current
(matched switch timing across the LSB section and the unit array, or a carry-free segment code at 128) is the repair
once the whole specification is built.
