# DCO crept after a band change with a weak off-plate level

The first version of the biased band bank held every off plate at vmid through its resistor, with vmid taken from
two xhigh poly resistors of about 330 kOhm in series that `en` switched off. In the dynamic deck (benches/dco_dynamic.sp
in scratch copies, ngspice, 2026-12-22) the DCO held at band 4, code 399 at tt still rose from 765.0 MHz at 145 ns to
766.9 MHz at 600 ns after the change from band 15, a creep of 14.3 LSB, and 48.6 LSB at slow. A saved-node run showed
why. The plates that turn off at a band change take about 0.45 pC from vmid, which fell from 0.93 to 0.61 V and came
back with a time constant near 100 ns through the 165 kOhm divider. While a plate sits low it dips below vss on every
cycle, and its off switch conducts. Even a settled plate moves the frequency by about 80 LSB for 1 V of its level,
through the voltage dependence of the switch's drain junction, so vmid must be within a few millivolts by 100 ns.

A divider of 36 kOhm resistors still left 0.33 LSB between 140 and 590 ns. The NMOS that passes vmid to the level line
had its source near 0.9 V and was nearly off through its body effect, and the divider, switched off while `en` was
low, let the plates start at 1.3 V. The divider is now two 29 kOhm resistors that stay on (about 31 uA), and the pass
devices are low-threshold with two fingers. vmid falls to 0.62 V at the change and is back within a millivolt by 100
ns, and the creep from 100 ns to 2 us reads -0.001 LSB at tt in the same scratch deck. The dynamic bench holds it as
the project row creep.
