# DCO DAC sub-mirror weight set by drain voltage

The first LSB sub-mirror fed one unit through a PMOS mirror into a 16-unit NMOS diode, with bits 0 to 3 as 1, 2, 4 and 8 units on that diode's gate. Every device was the 0.42/0.5 um unit, yet the four LSB bits together came out 4% strong at tt and 4% weak at ss, -40 C, 1.71 V (scratch DC runs of the DAC alone, 2026-12-21), which is -0.67 and +0.57 LSB at every 16-code boundary. An operating point showed why. The LSB cells drain into the cascode node at 0.24 V, but the 16-unit diode sits at its own gate voltage of 0.50 V, and at this length a unit at 0.50 V carries 7.2% more than one at 0.24 V. The feeder unit, draining into the PMOS diode at 0.53 to 0.73 V, carried more than the cells by a similar and corner-dependent amount, so the two errors only partly cancelled. Cascoding the feeder alone made it worse (+1.2 LSB at tt, +2.5 LSB at ss cold).

Both the feeder and the LSB diode now have a small LVT cascode of their own with the DAC cascode's gate, so each sits within a few tens of millivolts of the cells' drain node. The carries then read -0.08 to +0.33 LSB at the corners and crossings in the same scratch runs, and the PMOS mirror was lengthened to 4 um so that its copies hold at unequal drains. In the dco bench, whose bias cell gives only about 12 uA at ss, -40 C, 1.71 V, the same DAC read +0.41 LSB there. A feeder cascode 0.2 um long in place of 0.15 um centres the error: over nine corners and crossings at 12, 20 and 31 uA of bias the worst scratch case fell from 0.40 to 0.20 LSB.

This DAC was first set aside, because its cascode bias started from a supply ramp only with help and then settled over about 500 ns (doc/failures/dco_dac_start_up.md). It returned with a cascode bias of its own. Its PMOS mirror is now 0.42/1 um so that it settles within about 20 ns, and MCBC is one finger of 0.42/0.2 um, which lowers the feeder's drain and centres the error that the shorter mirror adds (dnl_lsb from -0.243 to +0.200 LSB in the dco bench at every corner and crossing).
