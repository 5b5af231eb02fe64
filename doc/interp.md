# Phase interpolator

The interpolator places the counter's clock edge anywhere in the DCO period, in 32 steps of T/32. Eight
phase buffers turn the DCO phases into slow, nearly triangular waves. Four unit currents are steered into
differential pairs driven by two adjacent phases, and the weighted sum crosses zero between them. A
comparator stage turns the differential sum into the CMOS clock `out`, and a small synchronous engine
walks the code toward the target once every DCO cycle, only ever toward earlier phases.

The schematic is `xschem/interp.sch` with four sub-schematics: `interp_buf` (one phase buffer),
`interp_unit` (one unit current and its eight pairs), `interp_logic` (registers and sub-step engine) and
`interp_out` (comparators and the engine clock). The top level refers to them as `xschem/NAME.sym`, so
netlist it from the repository root with `make build/xschem/interp.spice`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ibias | in | 20 uA sourced by the bias cell into the block's own NMOS diode |
| ph0 ... ph7 | in | DCO phases, ph(k+1) lags ph(k) by T/8, ph(k+4) is the complement of ph(k) |
| target0 ... target4 | in | Target code T, static CMOS, latched while `load` is high |
| load | in | Strobe from the counter, CMOS, high for about one clock period |
| out | out | CMOS clock for the counter, rising edge c·T/32 after the rising edge of ph0 plus a fixed latency |
| outb | out | Complement of out, from its own comparator |

## Code convention

Code c = 4i + k (i = 0 to 7, k = 0 to 3) puts 4 − k unit currents on phase i and k on phase i + 1
(mod 8), so the output edge lies c·T/32 after the edge of ph0. A larger code gives a later edge. Phase i of
4 or more is phase i − 4 with the pair's outputs swapped, which the DCO's complementary phases give for free.

Inside the engine the code is held in six registers: i as a 3-bit Gray count (g2, g1, g0) and k as a
thermometer (c0 = k ≥ 1, c1 = k ≥ 2, c2 = k ≥ 3). Unit j (j = 0, 1, 2) sits on phase i + cj and unit 3
always on phase i. The Gray count is decoded into eight one-hot lines d0 to d7. In each unit, path B
connects the unit current to pair p when dp is high, and path A connects it to pair p when d(p−1) is high.
The thermometer bit selects the path, so every unit sees exactly one pair at a time.

| Register | Width | Content | Clock |
|---|---|---|---|
| g2 g1 g0 | 3 | Gray code of i = C[4:2] | rising edge of the engine clock |
| c0 c1 c2 | 3 | Thermometer of k = C[1:0] | rising edge of the engine clock |
| lg2 lg1 lg0 | 3 | Gray code of T[4:2] | transparent latch, open while load is high |
| lk0 lk1 lk2 | 3 | Thermometer of T[1:0] | transparent latch, open while load is high |

## Sub-step rule and its timing

Once every DCO cycle the engine applies the rule: if (C − T) mod 32 ≥ 4 then C := C − 4, else C := T. It
tests C[4:2] against T[4:2] when C[1:0] ≥ T[1:0], and against T[4:2] + 1 otherwise (the latter as a
comparison of the decremented Gray count with the latched Gray target). C − 4 decrements the Gray count
and keeps the thermometer. A move of m codes therefore takes ceil(m/4) DCO cycles, and no move is made when
C = T.

Every sub-step moves each unit by at most one phase toward an earlier phase, and a Gray step changes one
bit, so the one-hot lines hand over between neighbours only. The select drivers rise faster than they fall,
so the new pair turns on before the old one turns off and no unit current is ever left without a pair.
The engine clock is tapped from the output comparator, so the steering currents switch about a quarter
period after the rising edge of out, near the peak of the differential sum and away from both crossings.

The engine holds the code while `load` is high. The latches follow the target during the strobe, and the
first sub-step is taken on the first engine clock edge after `load` falls. `load` must therefore change
between 50 ps and T − 250 ps after the rising edge of `out`, on both of its edges, which the counter's
strobe meets (353 ps after the clock edge at tt, 3.34 periods at the slow corner). With the counter's strobe
rising 3 periods into a count and lasting one period, the first sub-step shortens period 5 and an 8-step
move (29 to 31 codes) ends with period 12, inside the shortest count that moves (M = 13).

## Circuit

| Part | Devices | Sizing |
|---|---|---|
| Phase buffer | two inverters, R1 6.1k series, R2 9.5k to vdd, C1 215 fF MIM | first inverter 0.42/0.84 um, about 2 fF on the DCO phase; the gate node sits near 0.7 vdd with a time constant near 0.8 ns |
| Unit cell | current source, two path switches, 16 select switches, 8 pairs | 100 uA each, pairs W/L = 2/0.6 um so that a pair stays linear over a phase step |
| Load | two 2.0k poly resistors | 0.4 V for the full 0.4 mA, output pole near 0.2 ns |
| Output | two 5-transistor comparators (100 uA tails) and inverters | out and outb from mirrored comparators, the engine clock from its own inverter |
| Engine | 6 dynamic master-slave flip-flops, 6 static latches, gates | every transistor from the kit, no standard cells |

The block has 641 transistors: 32 in the phase buffers, 140 in the unit cells, 28 in the output stage,
440 in the engine and one bias diode.

## Results

RESULTS

## Benches

`benches/interp.sp` sweeps the target down from 31 to 0, one code every eight periods of 756.25 MHz, with
the strobe retimed on `out` by a kit flip-flop as the counter does it. It writes the output waveform, and
`benches/interp_figures.py` prints `inl_ps`, the worst |INL| over the 32 codes after removing the mean
delay, from the last edge of each window. Eight ideal phases with 120 ps edges through 300 ohm drive it, and
the bias cell feeds `ibias`.
