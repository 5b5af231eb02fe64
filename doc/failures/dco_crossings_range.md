# DCO range at the corner crossings

At the crossings of the supply and temperature ranges the first-cut DCO missed its range (doc/crossings.md, runs of
`build/dev_crossings.toml dco` on 2026-12-20, working tree after 32b5e77). With ss devices at -40 C, 1.71 V and high
resistors the top band reached only 628.6 MHz, and with ff devices at 125 C and low resistors the bottom band stayed at
693.1 MHz at 1.71 V and 803.8 MHz at 1.89 V. The starving current was mirrored from a beta multiplier, whose current
moved with the resistor corner and with temperature from 11.6 to 38 uA over the crossings, and the MIM band bank moved
with the cap corner in the same direction as the current.

The bias cell is now a Vgs/R reference that holds within 5% over supply and temperature at each corner (doc/bias.md),
and the band bank is made of NMOS capacitors whose steps follow the transistors (doc/dco.md). In the dco bench at all
three corners and twelve crossings (2026-12-21, commit d5fee3e) f_min is at most 561.9 MHz and f_max at least
846.8 MHz, and the rows range_low_pvt and range_high_pvt hold them.
