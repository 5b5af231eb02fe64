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
| lh2 lh1 lh0 | 3 | Gray code of T[4:2] + 1 | transparent latch, open while load is high |
| lk0 lk1 lk2 | 3 | Thermometer of T[1:0] | transparent latch, open while load is high |

## Sub-step rule and its timing

Once every DCO cycle the engine applies the rule: if (C − T) mod 32 ≥ 4 then C := C − 4, else C := T. It
tests C[4:2] against T[4:2] when C[1:0] ≥ T[1:0], and against T[4:2] + 1 otherwise. Both Gray codes
are formed from the target pins before the latches, so only XNOR gates, a NAND3 and one OAI22 lie in the
decision path. C − 4 decrements the Gray count and keeps the thermometer. A move of m codes therefore
takes ceil(m/4) DCO cycles, and no move is made when C = T.

Every sub-step moves each unit by at most one phase toward an earlier phase, and a Gray step changes one
bit, so the one-hot lines hand over between neighbours only. The select drivers rise faster than they fall,
so the new pair turns on before the old one turns off and no unit current is ever left without a pair.
The engine clock is tapped from the output comparator, so the steering currents switch 0.3 to 0.5 ns
after the rising edge of out, in the high half of the differential sum and away from the counted edge.

The engine holds the code while `load` is high. A latch that is open while the engine clock is low
samples `load` and gates the clock of the six state flip-flops, so no edge samples a target that is still
passing through the transparent target latches. The first sub-step is taken on the first engine clock
edge after `load` falls. `load` must therefore change between 50 ps and T − 200 ps after the rising
edge of `out`, on both of its edges, which the counter's strobe meets (353 ps after the clock edge at tt,
3.34 periods at the slow corner). With the counter's strobe rising 3 periods into a count and lasting one
period, the first sub-step shortens period 5 and an 8-step move (29 to 31 codes) ends with period 12,
inside the shortest count that moves (M = 13).

A cycle that carries a sub-step is T/8 shorter than T, and the decision path (flip-flop, compare, next-state
multiplexer) must fit into it. At the slow corner it takes about 0.85 ns, which fits at 756.25 MHz but
not yet at 1 GHz (see Results).

## Circuit

| Part | Devices | Sizing |
|---|---|---|
| Phase buffer | two inverters, R1 6.1k series, R2 8.9k to vdd, C1 215 fF MIM | first inverter 0.42/0.84 um, about 2 fF on the DCO phase; the gate node sits near 0.7 vdd with a time constant near 0.8 ns |
| Unit cell | current source, two path switches, 16 select switches, 8 pairs | 100 uA each, pairs W/L = 2/0.6 um so that a pair stays linear over a phase step |
| Load | two 2.0k poly resistors | 0.4 V for the full 0.4 mA, output pole near 0.2 ns |
| Bias | NMOS diode (2 fingers) and an 830 fF MIM capacitor | 10 uA a finger, 10 fingers a unit, the capacitor holds the mirror gate when a unit switches |
| Output | two 5-transistor comparators (100 uA tails) and inverters | out and outb from mirrored comparators, the engine clock from its own inverter |
| Engine | 6 dynamic master-slave flip-flops, 10 static latches, gates | every transistor from the kit, no standard cells |

The block has 691 transistors: 32 in the phase buffers, 140 in the unit cells, 28 in the output stage,
490 in the engine and one bias diode. The dynamic flip-flops need the DCO running, and after a stop the
engine reaches the target within eight cycles of the restart.

## Results

The figures below come from transient runs of the netlisted block with eight ideal phases (120 ps edges
through 300 ohm), a 20 uA source on `ibias`, the targets from kit buffers, the strobe retimed on `out` by
a kit flip-flop, and a kit inverter on each output. INL is the error of the last settled edge of each code
against c·T/32, after removing the mean delay. No mismatch was applied in these runs.

| Run | Corner | Result |
|---|---|---|
| Static sweep, 756.25 MHz, codes 31 to 0 | tt | worst INL 1.75 ps, rms 0.70 ps |
| Static sweep, 756.25 MHz, codes 31 to 0 | slow | worst INL 2.47 ps, rms 1.01 ps |
| Supply current, static code, 756.25 MHz | tt | 1.49 mA (2.68 mW) |
| Supply current, moving code, 756.25 MHz | tt | 1.55 mA (2.79 mW) |
| N.f = 15.125, 756.25 MHz (28 codes a count) | tt | 28.0 codes a count in 7 sub-steps, no edge gained or lost, largest period shortening 4.6 codes |
| N.f = 15.125, 756.25 MHz | slow | 28.0 codes a count, no edge gained or lost, largest shortening 4.9 codes |
| N.f = 15.125, 1 GHz | tt | 28.0 codes a count, no edge gained or lost, largest shortening 4.7 codes, 2.94 mW |
| N.f = 15.125, 1 GHz | slow | two of three counts right, the third overshoots by one sub-step (timing) |
| N.f = 15.5, 756.25 MHz (16 codes a count) | tt | 16.0 codes a count in 4 sub-steps, no edge gained or lost, largest shortening 4.5 codes |
| N.f = 15.5, 756.25 MHz | slow | 16.0 codes a count, no edge gained or lost, largest shortening 4.9 codes |
| N.f = 15.875, 756.25 MHz (4 codes a count) | tt | 4.0 codes a count in one sub-step, no edge gained or lost, largest shortening 4.3 codes |

The systematic INL has a period of four codes (k = 3 codes late by up to 2 ps), as expected from linear
weights on near-triangular phases.

Two limits remain. A sub-step settles over a little more than one period, so the period after a step
carries up to 0.9 code of the step before it, and a single period can be up to 4.9 codes short instead of 4.
The total of every move is exact. At the slow corner and 1 GHz the decision path has almost no margin
in a shortened cycle, and a move can overshoot by one sub-step. The next step is to register the decision
one cycle ahead, so that only the next-state multiplexer remains between the flip-flops.

## Benches

`benches/interp.sp` sweeps the target down from 31 to 0, one code every eight periods of 756.25 MHz, with
the strobe retimed on `out` by a kit flip-flop as the counter does it. It writes the output waveform, and
`benches/interp_figures.py` prints `inl_ps`, the worst |INL| over the 32 codes after removing the mean
delay, from the last edge of each window. Eight ideal phases with 120 ps edges through 300 ohm drive it, and
a 20 uA source stands in for the bias cell, whose start-up in this deck has not yet been checked. One run
takes about 25 minutes at the slow corner.
