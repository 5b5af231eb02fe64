# DCO heads and tails too long to starve the ring

To lower the supply pushing, a variant with heads, tails and their diodes at 0.6 um (W 4 um, the same W/L) was run at
the slow corner (scratch copy of the dco bench, 2026-12-21). The longer devices carry more current at the same W/L,
because the short ones lose threshold to roll-off, so the heads no longer starved the inverters. f_max rose from 813 to
1045 MHz, the DAC span fell to 9% to 15%, the overlap to 17.3%, and pushing rose from 0.49 to 0.69 %/%. The heads and
tails stay at 0.3 um.
