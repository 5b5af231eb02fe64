# DCO DAC cascode left in triode

The first cascode for the DAC cells was a standard NMOS (32/0.15 um) whose gate sat on an NMOS diode of one unit current (0.42 um wide, 1 to 4 um long). In scratch DC runs of the DAC alone at tt (ideal 20 uA into the ibias diode, a copy of the head diode from vdd, 2026-12-21), that gate reached only 0.64 to 0.70 V while the cascode needed about 0.6 V of Vgs at 65 uA. The cells' common drain node cs sat at 20 to 50 mV, every cell was in triode, and the DAC span fell from 27% of the code-0 current to 8% to 16%. The head diode leaves little room above the cells: the cascode's drain sits at 0.45 V at ss, -40 C, 1.71 V, so cs cannot simply be raised to the cells' own gate voltage.

The cascode is now an LVT device of 64/0.15 um, and its gate is a long NMOS diode (0.42/8 um) on two units from a PMOS mirror. This holds cs at 0.26 V at tt and 0.16 V at ss, -40 C, 1.71 V with 12 uA of bias, with at least 0.3 V left across the cascode.

This DAC was first set aside, because its cascode bias started from a supply ramp only with help and then settled over about 500 ns (doc/failures/dco_dac_start_up.md). It returned with a cascode bias of its own, and the diode that sets vcas is now four fingers of 0.42/2 um on 32 units.
