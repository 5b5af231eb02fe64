# Counter and divide-by-8

## Counter

The counter divides the interpolator clock by M = 12 + n + plus1, where n = n[2:0] runs from 0 to 4, so M is 12
to 17. It is a Johnson (twisted-ring) shift register of nine TSPC flip-flops (q0 to q8), all clocked by one
buffered copy of clk. Stage 0 loads the NOR of two taps chosen among q5 to q8, so q0 is high for the first
floor(M/2) edges of a count and low for the rest. fdiv is q0 through two inverters, and fdivb is its
complement through a pass gate and one inverter, the pass gate standing in for the missing inverter. Every count
starts from stage 0, so the delay from clk to fdiv is the same at every modulus. In the tt run at 800 MHz the
count periods match M clock periods within 3 ps.

The strobe is load = q2 and not q3. A static master-slave register samples n0, n1, n2 and plus1 on the rising edge
of load and decodes them into the tap enables. The taps first matter at edge 6 of the count, so the modulus
sampled at the strobe sets the length of the same count. Values of n above 4 count as 4. Until the block is drawn, its
schematic carries a kit MIM capacitor of about 10 fF as the estimated load of the clock wire along the nine
flip-flops.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| rst_n | in | Active-low reset, static, works with clk stopped |
| clk | in | Interpolator output, CMOS, counted on its rising edges |
| n0, n1, n2 | in | n = n[2:0], 0 to 4, sampled on the rising edge of load |
| plus1 | in | Adds one to the modulus, sampled with n |
| fdiv | out | High for the first floor(M/2) clk periods of each count |
| fdivb | out | Complement of fdiv |
| load | out | Strobe near the start of each count, for the accumulator's outputs and the interpolator |

| M | n + plus1 | Taps into stage 0 | fdiv high (periods) |
|---|---|---|---|
| 12 | 0 | q5 | 6 |
| 13 | 1 | q5, q6 | 6 |
| 14 | 2 | q6 | 7 |
| 15 | 3 | q6, q7 | 7 |
| 16 | 4 | q7 | 8 |
| 17 | 5 | q7, q8 | 8 |

### Count and strobe timing

Edges are counted from the clk rising edge that starts the count (edge 0). Each event follows its edge by the
delay given in the last column, measured at tt and 756.25 MHz from the clk pin to the output at half the supply.

| Event | Edge, M = 12 | Edge, M = 17 | Delay after the edge at tt |
|---|---|---|---|
| fdiv rises, fdivb falls | 0 | 0 | 394 ps |
| load rises, n and plus1 sampled | 2 | 2 | 367 ps |
| load falls | 3 | 3 | 429 ps |
| fdiv falls, fdivb rises | 6 | 8 | 351 ps |
| next count starts | 12 | 17 | 394 ps |

At 756.25 MHz load rises 2.28 clk periods after the edge that starts the count and stays high for 1.05 periods at
tt (`signoff sim signoff/pll.toml counter --corner tt`, 2026-12-21, working tree after d58e4c0). The strobe sits at
edge 2 so that the interpolator's longest move (8 sub-steps on edges 4 to 11) ends a period before the edge that ends
the shortest count that moves (failure note "Last sub-step of a long move landing after its count"). The accumulator
updates n, plus1 and the target on the rising edge of fdiv, so its outputs must settle within about two clk periods
less the fdiv delay. fdiv is high for 45.9% of a
13-period count. fdiv and fdivb cross within 10 ps of each other at both edges and every corner.

### Reset

While rst_n is low, every flip-flop holds its precharged node low, so fdiv is low, fdivb is high and load is low.
The first count starts at the first clk rising edge after rst_n rises, and that count uses n and plus1 as sampled
at its own strobe. rst_n must rise at least 250 ps before that edge. At the slow corner and 1 GHz the count still
starts on time with 216 ps of lead and slips by one clk period with 116 ps.

The flip-flops are dynamic, so clk must keep running outside reset. Every modulus still counts right at
100 MHz at the slow and fast corners.

## Divide-by-8

The divide-by-8 takes one DCO phase through two inverters, which square up its slow edges, and divides it in three
ripple TSPC toggle stages. Each stage feeds its inverted output back to its data input and clocks the next stage
through an inverter. The stages start in any state, so the divider needs no reset.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| in | in | DCO phase |
| out | out | in divided by 8, for the frequency monitor |

## Results

The figures come from `signoff sim` of the benches counter (benches/counter.sp) and div8 (benches/div8.sp) on the
schematics at tt, slow and fast, with the runs in build/signoff/ (dev_counter.sim.counter,
dev_counter.sim.counter_slow, dev_counter.sim.counter_fast and dev_counter.sim.div8). The counter bench checks
the length of six consecutive counts (17, 12, 13, 14, 15, 16) against M clk periods. It steps from 1000 MHz to
2000 MHz in 500 MHz steps and tries 250 MHz below the first failure. The divide-by-8 bench checks three output
periods against eight input periods, stepping from 800 MHz to 4000 MHz in 100 MHz steps. A figure at the top of
its sweep means that the block counted right at every step.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Counter fmax (MHz) | 2000 | 2000 | 2000 | at least 1000 |
| Divide-by-8 fmax (MHz) | 4000 | 4000 | 4000 | at least 1500 |
| clk to fdiv delay at 756.25 MHz (ps) | 394 | 503 | 311 | |
| Counter supply current at 756.25 MHz (uA) | 200 | 199 | 204 | |

With the strobe moved to edge 2 the counter bench was run again at tt only
(`signoff sim signoff/pll.toml counter --corner tt -j 1`, 2026-12-21, working tree after d58e4c0), and read
the same fmax (2000 MHz), clk to fdiv delay (394 ps), fdiv duty (45.9%) and supply current (200.7 uA). The slow
and fast columns are from the strobe at edge 3.

The divide-by-8 draws 65 uA at 756.25 MHz at tt (scratch transient of the bench circuit).

| Block | NMOS | PMOS | Total |
|---|---|---|---|
| counter | 134 | 125 | 259 |
| div8 | 21 | 18 | 39 |
