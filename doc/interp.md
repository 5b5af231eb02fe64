# Phase interpolator

The interpolator places the counter's clock edge anywhere in the DCO period, in 32 steps of T/32. Four
phase drivers, one for each pair of complementary DCO phases, turn them into slow, shaped waves. Four unit currents are steered into
differential pairs driven by two adjacent phases, and the weighted sum crosses zero between them. A
comparator stage turns the differential sum into the CMOS clock `out`, and a small synchronous engine
walks the code toward the target once every DCO cycle, only ever toward earlier phases.

The schematic is `xschem/interp.sch` with four sub-schematics: `interp_buf` (one phase driver),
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
| lc2 lc1 lc0 | 3 | Gray code of T[4:2] + 2 | transparent latch, open while load is high |
| mv | 1 | Move flag: the next engine clock edge takes a sub-step | rising edge of the delayed ungated engine clock |

## Sub-step rule and its timing

Once every DCO cycle the engine applies the rule: if (C − T) mod 32 ≥ 4 then C := C − 4, else C := T.
C − 4 decrements the Gray count and keeps the thermometer. A move of m codes therefore takes ceil(m/4) DCO
cycles, and no move is made when C = T.

The decision is registered one cycle ahead in the move flag mv, which holds (C − T) mod 32 ≥ 4 for the code
that the state registers hold. mv alone selects the next-state multiplexers (the Gray decrement of C, or the
latched T), so only a multiplexer lies between the state flip-flops and the flag. On a cycle that moves, the
next code is C − 4 and the next flag is therefore (C − T) mod 32 ≥ 8. The engine finds it by testing C[4:2]
against T[4:2] + 1 when C[1:0] ≥ T[1:0] and against T[4:2] + 2 otherwise, through XNOR gates, a NAND3 and an
OAI22, and a complex gate combines the result with mv. On a cycle that does not move, the next code is T and
the next flag is 0. The Gray codes of T[4:2] + 1 and T[4:2] + 2 are formed from the target pins before the
latches.

| Path | Between | Gates |
|---|---|---|
| State | mv or the state flip-flops and the state flip-flops | Gray decrement, AOI22 multiplexer |
| Flag | the state flip-flops and the flag flip-flop | XNOR, NAND3, OAI22, flag gate |

The flag flip-flop is clocked by its own copy of the engine clock, nine inverters from the buffered clock,
so that it samples about 235 ps after the state flip-flops at the slow corner. The compare starts from the
state flip-flops and gets that skew, and a change of mv reaches the multiplexers only after the state
flip-flops have closed.

Every sub-step moves each unit by at most one phase toward an earlier phase, and a Gray step changes one
bit, so the one-hot lines hand over between neighbours only. The select drivers rise faster than they fall,
so the new pair turns on before the old one turns off and no unit current is ever left without a pair.
The engine clock is tapped from the output comparator, so the steering currents switch 0.3 to 0.5 ns
after the rising edge of out, in the high half of the differential sum and away from the counted edge.

### Strobe

The engine holds the code while `load` is high. A latch that is open while the engine clock is low
samples `load` and gates the clock of the six state flip-flops, so no edge samples a target that is still
passing through the transparent target latches. The flag flip-flop is clocked on every edge. On the edge
that the strobe holds, it samples (C − T) mod 32 ≥ 4 with T taken directly from the target pins, through a
second compare of C against T[4:2] and T[4:2] + 1 formed from the pins. The pins have been stable for more
than a period by then, so the first sub-step is taken on the first engine clock edge after `load` falls,
with no cycle of latency added by the flag. `load` must change between 50 ps and T − 200 ps after the
rising edge of `out`, on both of its edges, which the counter's strobe meets.

The counter's strobe rises 2 periods into a count and lasts one period, so the first sub-step is taken on
edge 4 of the count and an 8-step move (29 to 31 codes) takes edges 4 to 11. Its last sub-step shortens the
period that ends at edge 12, and the edge that ends the shortest count that moves (M = 13) follows one
period later, so most of that sub-step's settling falls inside the count. The slow part of the settling,
0.2 to 0.3 code of the whole move, still reaches the next count (Fractional divider testbench, Results).

## Circuit

| Part | Devices | Sizing |
|---|---|---|
| Phase driver | differential pre-driver (140 uA into two 6.0k wide-poly loads), 40 fF shaping capacitors, 600 fF coupling capacitors, 2.5k to a replica gate level | input pair 1.68/0.15 um, the 1.6 fF the DCO was sized with on each phase; shaping pole about 1 ns; both gates of a pair at the same DC level (see Phase drivers) |
| Unit cell | current source, two path switches, 16 select switches, 8 pairs, 8 keep-alive sources | 100 uA each, pairs W/L = 3/0.9 um (linear over a phase step, 2.1 mV of threshold sigma), 5 uA on every pair's source while unselected |
| Load | two 2.0k poly resistors | 0.4 V for the full 0.4 mA, output pole near 0.2 ns |
| Bias | NMOS diode (2 fingers) and an 830 fF MIM capacitor | 10 uA a finger, 10 fingers a unit, the capacitor holds the mirror gate when a unit switches |
| Output | two 5-transistor comparators (100 uA tails) and inverters | out and outb from mirrored comparators, the engine clock from its own inverter |
| Engine | 7 dynamic master-slave flip-flops, 13 static latches, gates | every transistor from the kit, no standard cells |

The block has 863 transistors: 16 in the phase drivers, 172 in the unit cells, 28 in the output stage,
646 in the engine and one bias diode. The dynamic flip-flops need the DCO running. After a stop the flag
can restart set with C within four codes of T, and the engine then goes once round the period before it
settles, so it reaches the target within 16 cycles of the restart.

### Phase drivers

Each driver takes a pair of complementary phases, ph(k) and ph(k+4), and drives the gates g(k) and g(k+4) of the
eight unit pairs that compare them. It has two stages.

- **Pre-driver.** A pair M1/M2 steers a 140 uA tail (fourteen fingers of the bias device) between two 6.0k
  wide-poly loads. The steered current settles within each half-period, and its level, 0.84 V over a load, is set
  by the current and the resistor alone. The pair's offset moves the two switching instants of a pulse in
  opposite directions, so the centre of the pulse stays.
- **Shaping pole.** Each load node carries 40 fF and, through a 600 fF coupling capacitor, the gates of its
  eight unit pairs: a pole of about 1 ns with the 6.0k load, ωτ near 4.7 at 756 MHz.
- **Common gate level.** Both gates of a pair take their DC level from one node, cm, through 2.5k resistors that
  carry no DC current. A driver's duty error, load mismatch or offset therefore cannot put a DC difference
  between the two gates that a pair compares, and the crossing of the shaped wave lies at the centre of each
  pulse. cm comes from a replica of the unit pair (3 x 3/0.9 um) on 3.6k, fed by 3k from vdd, so it sits about
  0.4 V under vdd and follows the pairs' gate-source voltage, which leaves the unit tails their room at the
  supply and temperature ends (row inl_pvt).

The first two-stage drivers were DC-coupled and passed the duty of each phase pair as a DC offset
(doc/failures/interp_driver_duty_offset.md); the coupled ones settle with a time constant of about 5 ns after the
DCO starts (doc/failures/interp_driver_coupling_settling.md).

Sizing against the kit's mismatch terms (about 3.4 mV·um per nfet_01v8 and 3.5 %·um for the wide poly body),
each sigma by hand from the device sizes:

| Device | Size | Sigma | What it moves |
|---|---|---|---|
| M1, M2 (pre-driver pair) | 1.68/0.15 um | 6.8 mV each | the width of each pulse, which the coupling removes; the centre stays |
| M3 (tail) | 14 x 2/1 um | about 1% of the current | the swing of both outputs together |
| R1, R2 (loads) | res_high_po_2p85, 51.7 um, 6.0k | 0.3% each | the pole and swing of one side: about 0.15 ps |
| C1, C2 and C5, C6 | 40 fF and 600 fF MIM | a few tenths of a percent | the pole of one side: about 0.1 ps |
| R5, R6 (to cm) | res_high_po_2p85, 21 um, 2.5k | 0.5% | no DC current, so no offset; 1% of the swing |
| Unit pairs | 3/0.9 um | 2.1 mV each, 2.9 mV a pair | that pair's share of an edge: about 3 ps at 0.93 mV/ps, about 1.6 ps of INL over four units |

The unit pairs remain the largest term. At tt the difference g(k) - g(k+4) has a fundamental of 195 mV
(0.93 mV/ps at its crossing) against 270 mV for the first cut's RC buffers, whose gates, however, differed in DC
level by up to 63 mV.

**Load on the DCO.** Each phase sees one gate of 1.68/0.15 um. The table gives the charge that a 756 MHz phase
with 150 ps edges draws on its rising edge divided by the supply, for the driver (its other input falling at the
same time, its tail biased from a 2-finger diode at 20 uA) and for the phase buffer input that the DCO was sized
with (doc/dco.md, Phase loads), both driven from ideal sources in one scratch transient (ngspice, 2026-12-22,
working tree of this commit):

| Condition | Driver input (fF) | Sized load (fF) | Difference (fF) |
|---|---|---|---|
| tt | 1.571 | 1.601 | -0.03 |
| slow (ss, 125 C, 1.71 V) | 1.710 | 1.661 | +0.05 |
| fast (ff, -40 C, 1.89 V) | 1.469 | 1.563 | -0.09 |
| ss, -40 C, 1.71 V | 1.665 | 1.527 | +0.14 |
| ff, 125 C, 1.89 V | 1.503 | 1.642 | -0.14 |

The drivers present the sized load within 0.15 fF on every phase, against the up to 54 fF that the bank
switches on a phase; the dco bench keeps the sized load.

**Harmonics.** The third and fifth harmonics of g(0) - g(4), from a scratch copy of the interp bench's deck at tt with
the DCO at band 4, code 375 (756.2 MHz without mismatch), run for 60 ns and read by an FFT over the 18 whole DCO
periods after 35 ns (ngspice, 2026-12-22, working tree of this commit and, for the first cut, commit 7c5ca42):

| Phase path | Fundamental (mV) | Third (dBc) | Fifth (dBc) |
|---|---|---|---|
| First cut: RC phase buffers, one a phase | 270 | -19.3 | -28.9 |
| Phase drivers | 195 | -20.6 | -30.7 |

The single 1 ns pole rejects the third and fifth harmonics about as the first cut's 0.8 ns pole did, 1 to 2 dB
better. A DC-coupled driver with a second pole of 2.5k and 32 fF read -27.1 and -41.8 dBc, but with 127 mV of
fundamental and the duty offset of doc/failures/interp_driver_duty_offset.md.

## Layout

The block is drawn by `layout/interp.tcl` in Magic, which sources one script for each part and places them:
`interp_buf.tcl` (one phase driver and the end piece of the driver row), `interp_units.tcl` (the four unit cells),
`interp_out.tcl` (the output stage), `interp_bias.tcl` (the bias diode, its MIM and the two load resistors) and
`interp_logic.tcl` (the engine). Every device comes from the kit's Magic generators, and every wire is a drawn
rectangle. `make layout` writes build/layout/interp.mag, its part and device cells, and build/layout/interp.gds, and
`make layout-png` draws doc/img/interp_layout.png from that GDS with KLayout.

![Interpolator layout](img/interp_layout.png)

### Floorplan

| Part | Place | Size (um) |
|---|---|---|
| Phase drivers | one row at the top, four drivers at a 48 um pitch between two 4 um end pieces | 200 x 61 |
| Gate bus | eight metal3 lines between two vss shield lines, under the driver row | 178 x 13 |
| Unit array | under the gate bus | 228 x 27 |
| Output stage | right of the unit array, its inputs level with the array's outputs | 21.2 x 21.6 |
| Bias and loads | above the output stage, mirrored so that outp and outn face the array | 25.2 x 23.9 |
| Engine | at the bottom, three mirrored rows of devices with their own metal2 track plan | 186 x 39 |
| Select channel | fifteen metal3 tracks between the engine and the unit array (a0 to a2b, d0 to d7, ck) | 228 x 14 |

A vss ring on metal1 inside a vdd ring on metal2 encloses the block, and each part's rails are tied to them. nb is one
metal4 net: a line above the driver row, fed down to each driver, the unit array, the output stage and the bias
diode. The phases enter on metal3 at the top edge, the target bits and `load` at the bottom edge, `out` and `outb`
leave on metal3 at the right edge, and `ibias` is labelled on the nb line at the top left. The block measures
50749 um2 with its ports, and Magic extracts 4201.5 fF of wiring capacitance (`signoff run signoff/interp.toml`,
2026-12-23).

### Matching

| Path | How it is matched |
|---|---|
| Phase drivers | four identical cells in one orientation, with end pieces of shorted dummies, so every driver has the same neighbours; each driver is a mirror image about its centre line (pair with dummies at its outer ends, tail fingers under the pair, loads, shaping and coupling capacitors) |
| Gate lines | every metal3 line of the gate bus has the same length, and each line has one metal2 drop from its driver and one metal2 rise to the array whose lengths add up to the bus height, so the eight lines carry the same metal and each crosses the other seven once |
| Unit currents | the forty tail fingers sit in one row in five mirrored groups of eight (ABCDDCBA, then BCDAADCB and so on), with two dummies at each end, so every unit's centroid is the row's centre |
| Unit pairs | 37 columns at 6 um: each unit a head column and one column for each of its eight pairs, every pair drawn alike with a pair on each side, dummy pairs at the row ends |
| Comparators | the out and outb comparators are mirror images about a shared vss rail, their inputs fed at the centre of equal trees |

The gate lines are not yet equal where they run inside the unit array. Their extracted capacitance reads 121.5 fF on
g0 and 129.6 fF on g7 against 135.4 to 139.9 fF on the others, because the array's own gate bus runs the eight lines
in order g0 to g7 at a tight pitch, so the end lines have one neighbour and the inner ones two (about 24 fF to each).
Shield lines between the array's gate lines, or a circular order, would make them alike.

### Extracted block

The drawn block passes both DRC decks and LVS (910 devices with the shorted dummies, 19 ports), and the layout fault
`tests/faults/interp_gate_drop_on_bus_layer.patch` (the drops from the drivers drawn on the bus's own layer) fails
LVS. On the extracted netlist, the INL deck with the DCO searched to the channel reads (ngspice, 2026-12-23, scratch
configuration with the interp deck at each corner's band and a start code, one run a corner):

| Corner | Searched code | DCO (MHz) | INL (ps) | What the codes show |
|---|---|---|---|---|
| tt | band 4, 620 | 756.30 | 292.19 | -101, -179 and +292 ps at codes 27, 30 and 31, -48.7 ps at 15, the others within 8 ps |
| slow | band 1, 542 | 756.02 | 640.78 | a ramp of 41.3 ps a code: the output stays at one phase, the engine never steps |
| fast | band 11, 715 | 756.29 | 6.16 | within 6.2 ps |

The same deck reads 2.81 ps at tt on the schematic (`signoff sim signoff/interp.toml interp --corner tt --schematic`).
The deck moves one code every four periods, so the 6.16 ps at fast holds only with each code held still. In the
divider, where the target moves by up to 31 codes a count, the extracted block miscounts at every corner, fast
included (scratch ngspice runs with the extracted interpolator in place of the schematic; their decks are not kept in
the project):

| Run | Corner | Counts (DCO periods) |
|---|---|---|
| Divider open loop at N.f 15 + 1/32 (15.03 a count), DCO held near 756 MHz | fast | 14.93 to 15.90 |
| The same | slow | every count a whole period long |
| The same with the schematic interpolator | not recorded | within 0.12 of a sub-step |
| Whole core, closed loop at 15.125 | tt | 15.45 to 17.38: fdiv about 65000 ppm slow, no lock |

So the loop does not lock with the drawn block, and the loop, divider, model and interp benches of signoff/pll.toml
simulate the schematic. The spur row, which the specification feeds from the extracted INL, fails because no INL of
the drawn block can be taken; the model's spur figure comes from the schematic INL. At tt and slow the strobe lines
ldb and ldi and the gated clock gck and gckb cross the whole engine row, and their drivers are too small for the
drawn wire (doc/failures/interp_drawn_engine_timing.md); the cause at fast is not traced. Two more effects of the
drawn block are measured. Each phase input carries 2.5 fF of wire, 0.67 fF of it to its complement, which moves the
DCO at band 4, code 375 from 756.20 to 714.92 MHz at tt, so the divider bench's fixed settings move to codes near
620, 542 and 715 at tt, slow and fast. And the extracted netlist made the interp deck 48% slower (778 against 524 s
at tt, both runs beside the same other runs).

## Results

### INL with the phase drivers

The `inl` row, run by `signoff sim signoff/pll.toml interp --corner slow -j 2 --out build/exp/interp-slow` on
2026-12-23 on the working tree with the phase drivers (schematic netlists, each sample at its own code, see Channel
search, the sweep from 78 ns), with the machine shared with the loop and divider benches:

| Slow sample | Code 233 (MHz) | First step: code, MHz | Sweep code | DCO (MHz) | inl_ps | Worst code | Largest step (ps, codes) | Code 0 move (ps) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 750.25 | 268, 753.50 | 284 | 756.58 | 9.684 | 13 | +7.63, 29 to 30 | +0.27 | 415.6 |
| 2 | 797.23 | 10, 757.59 | 3 | 756.29 | 5.250 | 3 | +4.77, 21 to 22 | -0.19 | 381.7 |
| 3 | 737.03 | 346, 751.50 | 374 | 756.92 | 8.005 | 8 | -6.61, 20 to 21 | -0.25 | 553.4 |
| 4 | 769.80 | 157, 755.01 | 164 | 755.49 | 11.891 | 2 | -6.91, 11 to 12 | +0.23 | 567.3 |
| 5 | 762.85 | 196, 755.95 | 198 | 756.17 | 12.566 | 8 | -10.13, 15 to 16 | +0.45 | 520.2 |
| 6 | 719.70 | 453, 759.56 | 433 | 755.90 | 7.996 | 14 | +4.86, 12 to 13 | +0.00 | 489.7 |
| 7 | 730.91 | 383, 757.81 | 374 | 755.84 | 12.360 | 4 | -6.62, 3 to 4 | +0.20 | 445.8 |
| 8 | 734.31 | 362, 757.33 | 356 | 756.03 | 9.134 | 0 | +6.16, 14 to 15 | -0.27 | 498.1 |
| 9 | 769.56 | 158, 756.38 | 157 | 756.05 | 8.042 | 4 | -6.10, 15 to 16 | +0.35 | 510.1 |
| 10 | 736.98 | 346, 765.92 | 290 | 754.35 | 7.965 | 15 | +6.74, 13 to 14 | +0.36 | 563.2 |

The first two columns are the probes, and the DCO column is the mean frequency over the sweep. Every sample swept
within 0.25% of 756.25 MHz (754.35 to 756.92 MHz), at codes 3 to 433 of band 1. The row allows 8 ps in every sample
and is missed in seven of ten, with 5.25 to 12.57 ps, and the budget of 5.5 ps for the worst sample is missed too.
Each sample reads within 1 ps of its figure at band 1, code 233 (the earlier run below), where the DCO ran at 718 to
796 MHz, so the INL does not follow the DCO frequency over that range, and the best sample stays the best at the
channel. The code 0 move stays within 0.45 ps, so the drivers and the DCO have settled after the last code change
when the sweep starts. Over the sweep the INL of a sample moves in steps of up to 10.1 ps from one code to the next,
where one unit moves from one pair to the next (see Driver headroom and gate level).

The earlier run at one code for every sample, by `signoff sim signoff/pll.toml interp --corner slow -j 2 --out RUN`
on 2026-12-22 on the same circuit (the DCO at band 1, code 233, the sweep from 48 ns):

| Slow sample | DCO (MHz) | inl_ps | Worst code | Code 0 move (ps) | ngspice (s) |
|---|---|---|---|---|---|
| 1 | 749.45 | 9.651 | 13 | -0.63 | 764.5 |
| 2 | 796.00 | 5.576 | 18 | -1.31 | 763.7 |
| 3 | 735.80 | 8.115 | 8 | -0.65 | 561.4 |
| 4 | 768.65 | 12.003 | 2 | -0.31 | 595.7 |
| 5 | 762.38 | 12.166 | 8 | +0.20 | 522.6 |
| 6 | 718.31 | 8.939 | 14 | -0.46 | 524.4 |
| 7 | 729.81 | 12.159 | 4 | -0.36 | 603.2 |
| 8 | 733.20 | 8.856 | 21 | -1.32 | 599.8 |
| 9 | 768.60 | 8.023 | 5 | -0.09 | 528.1 |
| 10 | 735.83 | 8.067 | 15 | -0.53 | 505.8 |

It missed the row in nine of ten samples, against 19.6 to 78.8 ps with the first cut's buffers. Its largest step
was 9 ps in sample 5 (-12.2, -4.0 and +5.3 ps at codes 8, 9 and 10).

Without mismatch, the INL at the loop's channel code (the loop bench's INL run of this deck, `signoff sim
signoff/pll.toml loop --corner CORNER`, 2026-12-22, working tree of this commit; tt at band 4, code 382, slow at
band 1, code 244) has a period of four codes:

| Codes | tt (ps) | slow (ps) |
|---|---|---|
| 0 to 7 | -2.3, +0.9, +1.8, +0.2, -2.6, +0.7, +1.7, +0.4 | -1.2, +0.1, +0.7, +0.7, -1.1, +0.2, +0.7, +0.7 |
| 8 to 15 | -2.8, +0.7, +1.5, +0.2, -2.5, +0.8, +1.8, +0.3 | -1.7, -0.7, +0.2, +0.3, -1.5, -0.1, +0.5, +0.5 |
| 16 to 23 | -2.6, +0.6, +1.6, -0.0, -2.8, +0.6, +1.6, +0.4 | -1.2, +0.0, +0.7, +0.8, -1.1, +0.2, +0.8, +0.7 |
| 24 to 31 | -2.7, +0.8, +1.6, +0.1, -2.6, +0.8, +1.8, +0.2 | -1.4, +0.0, +0.7, +0.6, -1.4, +0.2, +1.0, +1.0 |

The worst code reads 2.78 ps at tt and 1.68 ps at slow, against the budget of 1.5 ps. In every group of four the
code with all four units on one phase (k = 0) comes 2.5 to 4.5 ps earlier at tt than the three codes that share
units between two phases, so the systematic part is an even pattern of the step k, not the odd one (k = 1 early,
k = 3 late, about 1.6 ps) that linear weights on sinusoidal phases give. A likely cause, not yet checked by a run,
is the output stage: the sum of two phases a step apart is up to 8% smaller than that of one phase, its slope at
the comparator's input falls with it, and the comparator's delay rises. The same pattern at the divider's code gives
its `inl_step_ps` (doc/divider.md).

Earlier attempts at the drivers, on the same command with five samples (2026-12-22, working tree after 7c5ca42):

| Phase path | inl_ps over five slow samples | Note |
|---|---|---|
| DC-coupled drivers, second pole 2.5k and 32 fF | 31.0 to 493.6 | duty offset (doc/failures/interp_driver_duty_offset.md) |
| DC-coupled drivers, second pole 1.2k | 18.0 to 53.6 | same |
| Coupled drivers, 5.0k to a 9k and 12k divider | 18.2 to 24.5 | first codes still settling (doc/failures/interp_driver_coupling_settling.md) |
| Coupled drivers, 2.5k to a divider three times stiffer, sweep from 28 ns | 6.1 to 12.5 | first codes 2 to 10 ps late |
| The same, sweep from 48 ns (ten samples, above) | 5.6 to 12.2 | |

### INL at the supply and temperature ends

The project row inl_pvt, run by `signoff sim signoff/pll.toml interp_ends -j 2 --out build/exp/interp-ends` on
2026-12-23 on the working tree with the phase drivers, with the loop bench's INL helper holding each corner's code
(`inl_search = 0`), without mismatch:

| Corner | Temperature (C) | Supply (V) | Band, code | DCO (MHz) | inl_ps | Worst code | ngspice (s) |
|---|---|---|---|---|---|---|---|
| slow | -40 | 1.71 | 1, 233 | 691.35 | 3.509 | 4 | 516 |
| slow | -40 | 1.89 | 1, 233 | 731.56 | 3.262 | 12 | 537 |
| slow | 125 | 1.71 | 1, 233 | 755.82 | 1.508 | 8 | 421 |
| slow | 125 | 1.89 | 1, 233 | 778.59 | 1.447 | 8 | 422 |
| fast | -40 | 1.71 | 11, 527 | 724.01 | 5.791 | 16 | 466 |
| fast | -40 | 1.89 | 11, 527 | 756.74 | 5.574 | 16 | 469 |
| fast | 125 | 1.71 | 11, 527 | 746.72 | 3.476 | 8 | 536 |
| fast | 125 | 1.89 | 11, 527 | 765.09 | 2.832 | 0 | 568 |

The row holds the worst end to 8 ps and is met at all eight, with 1.45 to 5.79 ps. At every end the worst code has
all four units on one phase, the four-code pattern that the loop bench's runs without mismatch show (INL with the
phase drivers).

### Driver headroom and gate level

Slow sample 5 has the largest step of the ten, -10.13 ps from code 15 to 16, where unit 3 moves from pair 3 to pair
4. Its deck from the ten-sample run (INL with the phase drivers) was rerun by ngspice on one thread (2026-12-23, working tree with the phase drivers,
576 s), with each driver's tail node (t), gate level (cm), load nodes and pair gates saved, and the drain node and
current of every tail device. It found the same codes and frequencies, and the figures below are read over the
sweep (78 to 256.5 ns).

| Driver | Tail node min, mean, max (V) | Tail current min, mean, max (uA) | cm (V) | Gate swing, g(k) - g(k+4) (mV) | Crossing against equal spacing (ps) |
|---|---|---|---|---|---|
| 0 (ph0, ph4) | 0.172, 0.397, 0.576 | 89.5, 104.8, 111.2 | 1.3672 | 165.5 | +0.68 |
| 1 (ph1, ph5) | 0.164, 0.384, 0.555 | 88.7, 105.9, 112.8 | 1.3768 | 167.3 | -0.84 |
| 2 (ph2, ph6) | 0.167, 0.396, 0.563 | 89.7, 106.5, 113.4 | 1.3553 | 167.2 | -0.35 |
| 3 (ph3, ph7) | 0.167, 0.393, 0.578 | 90.7, 105.7, 112.2 | 1.3687 | 167.2 | +0.51 |

The gate swing is the fundamental's amplitude, and the crossing is that of the fundamental. The tail headroom is
short. A 2/1 um finger of the tail at the measured gate level (0.755 V) keeps 95% of its saturated current down to
0.230 V and carries 84% of it at 0.165 V, read from a DC sweep of the kit device without mismatch (ngspice, slow,
2026-12-23). The tail node falls to 0.16 to 0.17 V at every transition, and the tail current falls by 15% once each
half-period, as that sweep predicts. All four drivers do so within 2 uA and 8 mV of one another, and their swings
agree within 1.1% and their crossings lie within 0.84 ps of equal spacing, so the headroom moves every phase alike.

The gate levels spread over 21.5 mV (1.355 to 1.377 V), and the two gates of each pair sit within 0.1 mV of each
other. Through the unit tails, which sit at 0.25 to 0.27 V at the settled edges (about 97% of the saturated current),
the gate level moves a unit's current by at most 1.0% from one pair to another (unit 0: 73.50 uA on pair 6, driver
2, to 74.25 uA on pair 5, driver 1). A sum over the four units of each unit's current on its pair times its driver's
swing, at its driver's measured crossing, reads a worst INL of 2.75 ps and -1.6 ps for the step from code 15 to 16,
and differs from the measured INL by 5.66 ps rms over the 32 codes, against 5.44 ps rms for the measured INL itself.

Neither the tail headroom nor the gate level explains the step. What remains lies inside the unit cells
and the output stage, past the pair gates. At the measured swing the gate difference crosses at 0.79 mV/ps, so a
pair's threshold sigma (2.9 mV) moves a step by about 1.3 ps rms, also far short of 10 ps.

### INL with the first cut's RC phase buffers

The `inl` row was measured by the phase-path bench described under Benches, with the DCO at band 3 and DAC
code 316. The runs below were made on 2026-12-20 on the schematic netlists, working tree after 32b5e77.

| Run | Command |
|---|---|
| slow, ten mismatch samples | `signoff sim signoff/pll.toml interp --corner slow -j 2 --out RUN` |
| slow, no mismatch | `signoff sim signoff/pll.toml interp --corner slow --samples 0 --out RUN` |
| tt, no mismatch | `signoff sim signoff/pll.toml interp --corner tt --samples 0 --out RUN` |

| Slow sample | DCO (MHz) | inl_ps | Worst code | Code 0 move (ps) | ngspice (s) |
|---|---|---|---|---|---|
| 1 | 752.08 | 31.13 | 28 | +0.83 | 334 |
| 2 | 803.00 | 78.81 | 3 | -3.06 | 347 |
| 3 | 785.25 | 45.17 | 28 | +3.51 | 295 |
| 4 | 804.05 | 39.73 | 11 | +1.20 | 285 |
| 5 | 816.93 | 45.33 | 8 | +0.58 | 290 |
| 6 | 761.22 | 52.02 | 20 | +0.65 | 292 |
| 7 | 716.18 | 54.79 | 20 | +3.40 | 284 |
| 8 | 811.51 | 52.49 | 8 | -0.01 | 255 |
| 9 | 764.49 | 52.78 | 0 | -1.49 | 274 |
| 10 | 666.87 | 19.64 | 4 | +0.60 | 283 |
| no mismatch | 761.98 | 9.23 | 28 | +1.28 | 348 |
| tt, no mismatch | 833.99 | 9.62 | 28 | +1.70 | 361 |

With the move flag (clocked one inverter from the engine clock in this run) the tt deck without mismatch reads
inl_ps = 7.25 (833.99 MHz),
against 9.62 for the engine of commit d58e4c0 on the same deck, and no code moved by more than 2.5 ps. Code 0
moved by +0.73 ps over the sweep against +1.70 ps, and up to half of that move can appear in `inl_ps`. Both
figures come from the deck that `signoff sim signoff/pll.toml interp --corner tt --samples 0 -j 1` wrote on
2026-12-21 (working tree after d58e4c0), run by ngspice directly (490 and 458 s) and read by
`benches/interp_figures.py`, because signoff's own run stopped at its 9-minute limit on the loaded machine.
The slow mismatch samples were not run again.

The row allows at most 8 ps in every sample, so it is missed in all ten, by 2.5 to 10 times. The ten
runs took 24.8 minutes on two cores, with the machine shared with other runs. Note that mismatch moves the
DCO from 667 to 817 MHz at the same band and code, and the loop bench finds its own code.

Without mismatch the INL at slow has two maxima and two minima over the period:

| Codes | INL (ps) |
|---|---|
| 0 to 7 | +3.47, +4.23, +5.49, +6.88, +6.47, +4.38, +2.83, +2.51 |
| 8 to 15 | -0.50, -1.57, -2.27, -2.87, -3.63, -1.93, +0.36, +3.64 |
| 16 to 23 | +4.59, +3.34, +2.43, +1.85, -0.15, -0.42, -0.98, -1.91 |
| 24 to 31 | -2.51, -4.19, -5.30, -6.79, -9.23, -6.42, -2.96, +1.15 |

This pattern comes from the DCO. `div8` loads ph0 and `cml2cmos` loads ph0 and ph4, and no other phase
carries those loads, so the stage that drives ph0 and ph4 is slower and its slower edges also delay the
next stage. The table gives the rising zero crossing of each differential phase (ph(k) - ph(k+4)) against
k·T/8, in ps, from a copy of the deck that saves every phase (slow, no mismatch, in a state of the deck
that found its operating point by ngspice's standard stepping and ran the DCO at 757.8 MHz). With `div8`
and `cml2cmos` removed from the copy, every phase lies within 0.12 ps of its place and inl_ps falls from
8.17 to 2.05.

| Phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| With the core's loads | 0.05 | 5.06 | 0.13 | -4.06 | 0.35 | 3.31 | -0.36 | -4.46 |
| Without div8 and cml2cmos | 0.00 | 0.12 | 0.07 | 0.04 | 0.06 | -0.02 | 0.04 | -0.01 |

Mismatch adds far more, and it comes from the phase buffers. A copy of the deck that saves the phases and
the pair gates (g0 to g7) was run with the mismatch of slow sample 2. The DCO phases stay within 6.5 ps of
their places, but the zero crossings of g(k) - g(k+4) lie 68, 61, -13, 7, -55, -53, 6 and -21 ps from
theirs (k = 0 to 7, mean removed). The gate nodes swing only 0.21 V, around mean levels that differ by up
to 63 mV from phase to phase, and the difference of a pair crosses zero at 0.73 mV/ps, so every mV of
offset between g(k) and g(k+4) moves that phase by 1.4 ps. Interpolating these gate crossings linearly
between codes predicts a worst INL of 67.6 ps against the 78.8 ps measured, with 8.4 ps rms left for the
pairs, unit currents and comparators. The DC level of each gate is set by the buffer's duty cycle and
the R1 to R2 ratio, so mismatch in the minimum-size first inverter and in the two narrow poly resistors
lands directly on the phase. The pair gates of a phase and its complement need a common DC
level (or a far steeper crossing) before the row can be met, and the phase loads must be balanced, for
example by a dummy of the `div8` input and of the `cml2cmos` pair on every other phase.

Code 0 is measured once before the sweep and once at its end, and moved by -3.1 to +3.5 ps in the runs
above. The DCO frequency still creeps after its start at 8 ns (0.08% over 180 ns at slow without
mismatch), and the move is not removed from the figure, so up to half of it can appear in `inl_ps`. The
fourth edge after a sub-step lies within about 1 ps of its final place (the third, fourth and fifth edges
moved by 0.7 ps and 0.4 ps in a 6.6 ps run), so the settling of the sub-step adds less than that.

The step limit was checked on slow sample 1 by the same deck with a 6.6 ps limit, run by ngspice on the
deck that signoff writes. It read inl_ps = 31.128 against 31.134 at 13 ps, and the codes agreed within
0.15 ps rms and 0.30 ps at worst.

### Sub-step engine at 1 GHz

The engine is checked at the slow corner and 1 GHz by a scratch deck outside the repository: the netlisted
interpolator and counter on eight ideal sinusoidal phases through 300 ohm, a 20 uA source on `ibias`, and the
accumulator's codes from PWL sources through kit buffers, in turn 15.125 (28 codes in counts of 16), 12 + 1/64
(31 codes in a count of 13, then none in a count of 12), 31 codes in every count of 13, and 15.875. Each count is
judged on the codes in effect at its strobe. The runs were made on 2026-12-21 in the working tree after d58e4c0.

| Engine | Moves judged | Wrong moves | Flag or decision path at its longest | Cycle |
|---|---|---|---|---|
| decision in the cycle, strobe at edge 3 (d58e4c0) | 21 | 17, off by 96 ps to 1.1 ns (overshoots, then moves running into the next count) | state inputs settle 871 ps after the gated clock | 875 ps |
| flag clocked one inverter from the clock | 20 | 3 overshoots by a sub-step | flag input 760 ps after the state clock, 1 ps of slack | 875 ps |
| flag clocked five inverters from the clock | 20 | 1 (the flag missed its clear and the move went once round) | flag master 922 ps after the state clock, 27 ps before its clock | 877 ps |
| flag clocked nine inverters from the clock | 20 | none | flag master 925 ps after the state clock, 193 ps before its clock; state inputs 684 ps, 191 ps of slack | 875 ps |

With the flag clocked nine inverters from the engine clock it samples 209 to 235 ps after the state
flip-flops, and the compare (state flip-flop, XNOR, NAND3, OAI22, flag gate) settles at most 584 ps after the
flag clock, so the path between the flip-flops has 193 ps of slack at the slow corner and 1 GHz. Every move
came out right. The counts of 13 with a 31-code move read -1.7 to +14.5 ps and the counts of 12 after them down
to -9.3 ps, because at 1 GHz the last sub-step of such a move settles partly into the next count. The first
three rows are the failures on the way (failure notes "Interpolator: sub-step engine misses the 1 GHz cycle
at the slow corner" and "Interpolator: move flag clocked ahead of the state flip-flops").

### Earlier runs with ideal phases

The figures below were taken on the first engine, which decided each sub-step in the cycle itself. They come from transient runs of the netlisted block with eight ideal phases (120 ps edges
through 300 ohm), a 20 uA source on `ibias`, the targets from kit buffers, the strobe retimed on `out` by
a kit flip-flop, and a kit inverter on each output, in an earlier form of the bench. INL is the error of
the last settled edge of each code against c·T/32, after removing the mean delay. No mismatch was
applied in these runs.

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

A sub-step settles over a little more than one period, so the period after a step carries up to 0.9 code of
the step before it, and a single period can be up to 4.9 codes short instead of 4. The total of every move is
exact. The slow part of that settling is what the divider bench still reads on 12 + 1/64 (Fractional divider
testbench, Results).

## Benches

`benches/interp.sp` measures the INL on the real phase path, and `benches/interp_figures.py` turns its
waveforms into `inl_ps`. Signoff runs the pair as bench `interp`, and the locked row `inl` runs it at
the slow corner with ten mismatch samples.

The deck holds a DCO (`dco`) at a band and DAC code of its own, fed by its own bias cell (`bias`), which also
feeds the interpolator and an output converter as in `spice/pll_core.spice`. The DCO phases carry the
loads they carry in the core: the interpolator on all eight, `div8` on ph0 (its output into a kit buffer
and a 20 fF wire), and `cml2cmos` on ph0 and ph4 with its rated 100 fF on `clk_out`. `out` and `outb` each
drive a sky130_fd_sc_hd__inv_2, whose 2/1.3 um input stands in for the counter's clock inverter (2/1 um),
because the counter itself would add 260 transistors to every run. Every digital line into a block
(both enables, band, DAC bits, target bits and `load`) passes a sky130_fd_sc_hd__buf_2, and every one but
`load` carries the core's 20 fF wire MIM.

| Setting | Value | Reason |
|---|---|---|
| `inl_band`, `inl_code` | 1, 233 | near 756 MHz at the slow corner without mismatch, with the loads above; the search starts from this code |
| `inl_search` | 1 | each sample searches its own code for 756.25 MHz (see Channel search); 0 holds `inl_code` |
| Bias cell enable | high from the operating point | the interpolator's bias node otherwise takes about 100 ns at slow |
| DCO enable | rises at 0.5 ns | the ring starts from its reset state and runs from about 8 ns (10 to 16 ns at slow) |
| Probes | four DCO periods from 24 ns and from 54 ns, a code change at 33 and 63 ns | the ring is within 0.1% of its frequency from about 24 ns, and a change of the upper DAC bits settles within 0.1% only after about 18 ns |
| Sweep start | 78 ns with the search, 48 ns without | 15 ns after the last code change, or 32 ns after the DCO starts, for the phase drivers' coupled gates (time constant about 5 ns) |
| Sweep | target 0, then 31 down to 0 | every move is one code toward an earlier phase, so each takes one sub-step |
| Slot | 4 periods of 756.25 MHz a code | the fourth edge of `out` after `load` falls precedes the next sub-step |
| Strobe | request retimed by two sky130_fd_sc_hd__dfxtp_1 and an and2b | `load` high for exactly one period, 530 to 600 ps after `out` at slow |
| Integration | trap, 13 ps step limit, operating point by a 500 ns transient | see Results for the step comparison |

The band and DAC levels are derived in the deck from the two lines `.param inl_band = B` and
`.param inl_code = C`. The deck holds no path and includes no models or cells, so another bench can run
it at its own corner and setting by rewriting those lines and adding the corner's header, the cell
netlists and the kit's standard cells. A bench that brings its own locked code also rewrites
`.param inl_search = 1` to 0, so that the sweep runs at that code from 48 ns. The loop bench's INL helper
does so, and `interp_ends` runs through it.

### Channel search

Mismatch moves the DCO by up to 5% at one band and code (719.7 to 797.2 MHz over the ten slow samples at band 1,
code 233), and the `inl` row is at 756.25 MHz. Each sample therefore finds its own DAC code in the same
transient, before the sweep. The control script stops the transient at the end of each of two probes, reads
the DCO frequency from four periods of `ph0 - ph4`, changes the levels of the ten DAC sources, which still
reach the DCO through their kit buffers, and resumes. Each change takes the frequency as proportional to the
code plus 4100 (`inl_base`), which matches K_DCO near 756 MHz at the three corners (206 to 228 ppm an LSB at codes
525 to 634). The first probe reads the DCO at `inl_code`, the second at the
first new code, and the sweep runs at the second new code. Codes are limited to 0 to 1023 and the band is
held. A secant through the two probes is not used, because a sample's DAC can give 15 LSB less than its
average gain across one major carry (doc/failures/interp_bench_channel_search.md).

The deck prints one line for each probe and one for the sweep:

```
interp_search: code 233 at 797.226 MHz
interp_search: code 10 at 757.594 MHz
interp_sweep: band 1 code 3 searched
```

Without the search the last line reads `held` and there are no probe lines.

The target changes at the start of each slot, and a strobe request follows 0.6 period later. A kit
flip-flop samples the request on the inverted `out` (the counter's clock inverter, inverted once more), a
second flop delays it by one period, and an and2b makes a strobe of exactly one period from the two, so
that `load` cannot span one or two edges as the DCO drifts against the request. Four strobes at code 0
precede the sweep and bring the engine from its start-up code to 0. The request train runs on after the
sweep, so one more strobe (code 31) falls near the end of the run.

The deck writes `interp_wave.txt` (`out`, `ph0`, `ph4`, `load` and target bit 4). The script finds the
sweep by the first rise of target bit 4, takes the strobe before it (code 0) and the 32 after it, and for
each takes the fourth rising edge of `out` after `load` falls. Its delay after the rising zero crossing of
`ph0 - ph4` before it, divided by the local DCO period (the mean of the three periods around that
crossing), is the code's phase. INL is the phase minus c/32, wrapped about its circular mean, with the
mean removed, converted to seconds by the mean local period. The script prints the probes, the sweep's band
and code with the DCO frequency over the sweep and its offset from the channel, the strobe timing, every
code, the move of code 0 from before the sweep to its end, and then the figures `dac_code`, `dco_mhz`,
`run_seconds` (ngspice's run time) and `inl_ps`, the worst |INL|.

The script fails, and prints no figure, when the waveform file or the log is missing, when the waveform
file is garbled or lacks a signal, when the log does not hold exactly one sweep line, when a searched sweep
lacks its two probes or a code or frequency in these lines is not a number in range, when a searched sweep
runs more than 0.5% from 756.25 MHz, when a signal never switches, when the sweep never starts or has fewer
than 33 strobes, when the strobes are unevenly spaced or not one period long, when `load` changes outside
50 ps to T - 200 ps after the rising edge of `out`, or when a code has fewer than four edges before the next
sub-step. Its tests are in `tests/test_interp_figures.py`.

You can use the measurement from another script:

```python
from benches.interp_figures import measure_file

inl, period = measure_file("RUN/interp_wave.txt")   # 32 values in seconds, codes 0 to 31, and the DCO period
```

`measure(waves)` takes the same signals as a dictionary of arrays (`time`, `out`, `ph0`, `ph4`, `load`,
`target4_a`).

A slow sample took 382 to 567 s of ngspice on one thread in the ten-sample run above, with other runs sharing
the machine. The time step is held at 13 ps throughout, so the run time follows the simulated time: the search
lengthens the transient from 226.5 to 256.5 ns (13%). Every searched sample accepted 20,461 time points, and
sample 2 held at code 233 accepted 18,145 (a copy of its deck with `inl_search = 0`, run by ngspice on 2026-12-23).

`benches/interp_ends.py` (bench `interp_ends`) runs the same deck without mismatch at the four supply and
temperature ends (1.71 and 1.89 V, -40 and 125 C) of slow and fast, with the divider bench's band and code for its
corner, through the loop bench's INL helper. It prints the DCO frequency, every code's INL and `inl_ps`, the worst
|INL|, which the project row inl_pvt holds to the inl row's 8 ps. Its tests are in `tests/test_interp_ends.py`.
