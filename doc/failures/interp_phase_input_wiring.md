# DCO channel moved by the drawn phase inputs

The drawn interpolator's phase inputs each carry 2.5 fF of wire from the top edge to the driver's input pair, 0.67 fF
of it to the complementary phase (Magic's extraction of layout/interp.tcl, 2026-12-23). The DCO was sized with
1.6 fF on each phase, so the extra wire slows the ring: at tt, band 4, code 375 the interp deck read 714.92 MHz with
the extracted block against 756.20 MHz with the schematic. The INL sweep, which steps the code every four channel
periods, then ran out of step with the DCO and read errors that were not the interpolator's.

Fix: the interp deck of signoff/interp.toml searches the DAC code for the channel before its sweep (`interp_ends.py
--search`). With the extracted block the search lands on codes 620, 542 and 715 at tt, slow and fast (bands 4, 1 and
11), against the divider bench's settings of 375, 233 and 527. Those settings, and the dco bench's sized phase load,
must take the drawn wiring when the extracted block enters the benches of signoff/pll.toml.
