# DCO heads too strong to starve the ring

In the first-cut ring of benches/dco_crossings.sp at tt, with heads and tails at twelve times the reference diode, raising the reference current by 39% moved the frequency by only 5%. The heads could supply far more than the inverters drew, so they sat in triode and the inverters set the delay. The mirror ratio was cut to six and the inverters were widened (8 um PMOS, 4 um NMOS), after which the frequency follows the reference current and the DAC span came out near 20%.
