# DCO drawing current while disabled

An operating point of the dco netlist at tt with en low drew 70 uA from vdd, of which only the 20 uA of ibias was expected. Two reset devices held ph0 low and ph4 high, and through the latch and inverter NMOS of the last stage they formed a path from vdd to vss of 50 uA. The PMOS reset on ph4 was removed, so only ph0 is held low, and the disabled current is now the 20 uA of ibias alone. At the slow corner the first steady period still comes about 11 ns after en rises.
