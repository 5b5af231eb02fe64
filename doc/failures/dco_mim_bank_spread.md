# DCO range lost at fast with the MIM bank and a flat bias

With the Vgs/R bias cell, whose current no longer moves with temperature, the dco bench with the MIM bank read
f_min = 611.7 MHz at the fast corner and an overlap of 21.12% at the slow corner (scratch copy of the bench with the
candidate bias, `signoff sim`, 2026-12-21). The 1.35 um MIM units move by +26% and -22% between cap high and cap
low, because the edge term of a small square adds to the area term, and the bias current moves with the resistor
corner in the same direction. Band 15 at code 0 then spread by a factor of 1.97 between the fast and slow corners, and
the band steps grew to 11.6% at slow, where the DAC span shrinks to 14%. A bank of NMOS capacitors on
inverted band lines, whose steps follow the transistors, stepped by 6.5% to 7.5% at every corner, and band 15 spread by 1.41.

The NMOS capacitor bank was not adopted in the end, because it made the transistor decks of the loop bench too slow (doc/failures/dco_mos_bank_run_time.md).
