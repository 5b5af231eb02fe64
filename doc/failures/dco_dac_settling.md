# DCO frequency settles for tens of nanoseconds after a DAC step

The loop bench's first curve run stepped the DAC one code every 20 ns through codes 604 to 616 and back (tt, band 5,
the DCO with its bias cell and every load it has in the core, 2026-12-20, working tree after 32b5e77). Averaged over
both directions, the steps between adjacent codes ranged from -8.9 to +4.0 LSB around a mean gain of 156 ppm an LSB,
so the table was not even monotonic. A step from code 606 to 610 took tens of nanoseconds to arrive.

Three causes were found in turn. The series stacks of the first cut's bits 0 to 3 recharged their inner nodes with a
fraction of a unit current. The whole-unit DAC that replaced them put bits 0 to 3 on a 16-unit diode fed with one
unit, so its gate node vl settled over 15 to 25 ns after every disturbance. With that node made stiff, the charge of
the switches at the cascode node still moved the mean frequency by more than one LSB when the code was toggled every
reference cycle (dco_lsb_switch_charge.md).

Bits 0 to 4 are now PMOS unit copies steered between a 32-unit diode and a dump diode, each carrying 32 to 63 units,
and the diode is mirrored 2 of 32 into cs. Their switches move low-impedance nodes, and what reaches the ring is
divided by 16. In the toggle scratch deck at tt (2026-12-22) a step from code 399 to 400 settled within about 4 ns
with no overshoot beyond 0.2 MHz, and the dynamic bench holds the mean frequency under a toggled code as the project
row dither (doc/dco.md, Creep and dither).
