# DCO frequency creep after a band change

After a band change the DCO's frequency crept up for more than a microsecond. A bank capacitor whose switch is off
had a floating bottom plate, which follows its phase through the MIM capacitor. While the plate sat low it dipped
below vss on each cycle, so the off switch conducted for part of the cycle and still loaded the phase. That conduction
charged the plate only slowly, and the load fell with it. In scratch runs of one DCO built as in benches/dco.sp
(ngspice, 2026-12-20, working tree after 32b5e77), band 0 at code 0 at tt rose by 0.80% during the first microsecond
after a switch from band 15, and at slow the overlap of bands 0 and 1 fell from 12.1% at 5 to 25 ns to 10.1% at 950 to
1000 ns. The loop bench's DCO held at the channel's code moved by 1.3 to 2.2 LSB over its runs at slow and fast.

The NMOS capacitor bank that was tried has no floating node and did not creep, but it made the loop bench's
transistor decks about 40% slower (doc/failures/dco_mos_bank_run_time.md).

The MIM bank now holds every off plate at vmid, about half the supply, through an xhigh poly resistor of about seven
times the reactance of its capacitor at 600 MHz, from a level line per bit that is at vmid while the bit is off and at
vss while it is on. The plate then swings between about 0.35 and 1.45 V and its switch stays off. The first level
divider was too weak and still let the frequency settle over about 100 ns (dco_plate_level_divider.md). With the
present divider the project row creep reads the change from 100 ns to 2 us after a band change in the dynamic bench at
each corner, and the figures are in doc/dco.md (Creep and dither).
