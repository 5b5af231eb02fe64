# DCO frequency creep after a band change

After a band change the DCO's frequency creeps up for more than a microsecond. A bank capacitor whose switch is off has a floating bottom plate, which follows its phase through the MIM capacitor. While the plate sits low it dips below vss on each cycle, so the off switch conducts for part of the cycle and still loads the phase. That conduction charges the plate only slowly, and the load falls with it. In a scratch run at tt that saved every node, only the off plates moved between 40 and 110 ns (their mean rose from 0.30 to 0.34 V), while the frequency rose by 0.23%. In scratch runs of one DCO built as in benches/dco.sp (ngspice, 2026-12-20, working tree after 32b5e77), band 0 at code 0 at tt rose by 0.80% during the first microsecond after a switch from band 15 and was still rising, and at slow the overlap of bands 0 and 1 fell from 12.1% at 5 to 25 ns to 10.1% at 950 to 1000 ns.

The dco bench now keeps one band order in every pass and reads each setting within 25 ns of its change, so its figures are those of a freshly switched band and both code ends of a band see the same history. The circuit is not changed. A defined DC level for an off plate, held by a device stronger than the pumping, would remove the creep. Until then the band search and gain trim measure a moving frequency, and band_overlap at slow, 10.83% in the bench, is lower once the band has settled.

The NMOS capacitor bank that was tried for the next revision has no floating node. In the same kind of scratch run at tt (2026-12-21, commit d5fee3e), band 0 at code 0 after a switch from band 15 read 979.50 MHz from 60 to 100 ns and 979.40 MHz from 950 to 1000 ns, a change of -0.01%. It was not adopted, because it made the transistor decks of the loop bench too slow (doc/failures/dco_mos_bank_run_time.md), so the creep remains.
