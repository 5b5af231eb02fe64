# DAC bias nodes slewed after a supply ramp

The loop bench ramps the supply from zero in 2 ns and measures the DCO from 45 ns on, so every bias node of the DAC
must be settled by then. The first sizes of this revision fed the cascode gate vcas from an 8-unit replica copy
(3.7 uA into about 170 fF of cascode gates), the PMOS cascode gate pcg from a 2-unit diode of 0.42/4 um (0.93 uA into
about 160 fF), and the PMOS diode pb of the LSB copies from a 16-unit feeder (about 310 fF of 0.42/1 um gates). In a
scratch deck of the bias cell and the DCO at band 5, code 511, with the supply ramped in 2 ns and en raised through a
kit buffer at 6 ns (tt, ngspice, 2026-12-22), the ring gave its first edge only at 32.5 ns and read 1.3% slow from 45
to 60 ns and 0.96% fast from 85 to 100 ns, while pcg came down from the supply over about 100 ns and pulled pb with it.

The replica now runs at 32 units with a replica cell of 48 units and a diode of four fingers, the same ratios at four
times the current. pcg comes from a 32-unit feeder into a diode of two 0.42/1 um fingers, and the LSB copies are
0.42/0.5 um units fed by 32 units. The same deck then read +35 ppm from 45 to 60 ns and within 3 ppm from 85 ns on at
tt. The DAC's feeders, copies and replica draw about 95 uA from vdd in place of about 45 uA.
