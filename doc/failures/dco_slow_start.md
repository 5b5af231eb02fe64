# DCO slow start after enable

In the first block netlist the enable pulled the ibias diode to ground, and at the slow corner (benches/dco.sp run by hand, band 15, code 0) the first steady period came 29 ns after enable. The 20 uA bias had to charge about 1 pF of mirror gates, then the head gate node had to fall by 1 V. The ibias diode now stays biased, the enable opens a switch in the drain path of the DAC instead, and the head devices were halved to 2 um. The first steady period now comes about 12 ns after enable, which costs about 12% of frequency that the DAC base current could recover if needed.
