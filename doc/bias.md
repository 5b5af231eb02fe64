# Bias cell

The bias cell is a Vgs/R reference with cascoded low-threshold mirrors. A low-threshold NMOS (MN1, two 3/1 um units)
senses the voltage on node `nx`, across two xhigh poly resistors in parallel (R1A and R1B, 0.69 by 20.5 um each). The
low-threshold follower MN2 (two 16/1 um units) holds `nx` at the gate-source voltage of MN1, so the core carries
Vgs(MN1)/R1, about 20 uA. A low-threshold PMOS mirror (MP1 and MP2, 16/1 um) with cascodes MC1 and MC2 (8/0.5 um)
returns the current to MN1. Three outputs of the same size as the core's mirror (MPD, MPP and MPC, each under its own
cascode) source 20 uA each from vdd into the `ibias` pin of the DCO, the interpolator and the output converter. Every
receiving block ends its `ibias` net in its own diode-connected NMOS to vss and mirrors from there.

The cascode gate `pcas` is set by its own branch, a narrow low-threshold PMOS diode (MPB, 1/1 um) fed by an xhigh poly
resistor (RB, 0.69 by 30 um, about 10 uA) that `en` switches. It leaves 0.21 to 0.47 V across the mirror devices at
every corner and crossing, and the cascodes hold their drain voltage while the supply moves.

The core also has a zero-current state, so a start-up branch is added. A long weak PMOS (MSUP, 0.42/10 um) pulls node
`start` high while the core is off, and MKICK then pulls the mirror gate `pbias` toward vss. Once the core runs, `gy`
(the gate of MN2) rises to 1.1 to 1.35 V, MSENSE pulls `start` to vss and MKICK turns off. In normal operation `start`
stays below 4.1 mV at every corner and crossing, so the kick device carries no current.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| en | input | active high, CMOS level |
| ibias_dco | output | 20 uA sourced into the DCO's diode |
| ibias_pi | output | 20 uA sourced into the interpolator's diode |
| ibias_cml | output | 20 uA sourced into the output converter's diode |

When `en` is low, `pbias` and `pcas` are pulled to vdd, `gy` and `start` are pulled to vss, RB is opened, and the
outputs carry leakage only.

## Sizing

The output must settle within 0.1% by 50 ns after a 2 ns supply ramp, because the loop, divider and interpolator
benches measure the DCO from then on. The time constant of a mirror node grows with the square of the mirror's length and
with the ratio of the current it mirrors to its diode's own current. The mirrors are therefore 1 um long, and the
core runs at 20 uA with 1:1 outputs, so `pbias` carries five 16/1 um gates and settles within about 10 ns of the kick.
Short mirrors alone move by 0.2 to 0.34% for 1% of supply, so the outputs and the core are cascoded. MN2 is wide to
keep `gy` low enough for MC2 at 1.71 V and -40 C.

The current follows Vgs(MN1)/R1, so the resistor corner and the temperature coefficient of the low-threshold NMOS set
its spread. The cell draws 89 to 129 uA from vdd with the three outputs running, of which 40 to 59 uA is its own.

## Measured figures

The figures below come from scratch transient testbenches on the netlist of xschem/bias.sch (ngspice, 2026-12-21,
working tree after commit 7667878, no mismatch). The `ibias_dco` output drives an NMOS diode of W/L = 29.4/0.5 um
(0.42/0.5 um, 70 in parallel, the DCO's own), `ibias_pi` a 2/1 um diode pair with a 20 by 20 um MIM capacitor as in
the loop bench, and `ibias_cml` a 2/1 um diode. The supply ramps from 0 to vdd in 2 ns and `en` rises through a kit
buffer at 6 ns. Supply sensitivity is read from steps of the supply to 1% high at 1 us and 1% low at 1.3 us, each
read 300 ns after the step. Times are from the start of the supply ramp. The other two outputs, whose diodes sit higher, read 0.13 to
0.56% less, so the table lists `ibias_dco`.

| Condition | 50 ns (uA) | 100 ns (uA) | 300 ns (uA) | 1 us (uA) | 50 ns against 1 us | 100 to 300 ns | % of output for 1% of supply | 90% of final |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 19.463 | 19.463 | 19.463 | 19.463 | +0.001% | 0.000% | 0.017 | 15.8 ns |
| tt, -40 C, 1.71 V | 20.275 | 20.275 | 20.275 | 20.275 | +0.001% | 0.000% | 0.061 | 17.2 ns |
| tt, -40 C, 1.89 V | 20.340 | 20.340 | 20.340 | 20.340 | 0.000% | 0.000% | 0.016 | 13.9 ns |
| tt, 125 C, 1.71 V | 18.505 | 18.503 | 18.503 | 18.503 | +0.010% | 0.000% | 0.038 | 17.4 ns |
| tt, 125 C, 1.89 V | 18.555 | 18.554 | 18.554 | 18.554 | +0.004% | 0.000% | 0.024 | 14.8 ns |
| slow (ss, 125 C, 1.71 V, res high) | 16.299 | 16.295 | 16.295 | 16.295 | +0.021% | 0.000% | 0.028 | 19.6 ns |
| ss, -40 C, 1.71 V, res high | 17.982 | 17.981 | 17.981 | 17.981 | +0.002% | 0.000% | 0.085 | 19.2 ns |
| ss, -40 C, 1.89 V, res high | 18.066 | 18.066 | 18.066 | 18.066 | +0.001% | 0.000% | 0.025 | 15.2 ns |
| ss, 125 C, 1.89 V, res high | 16.324 | 16.323 | 16.323 | 16.323 | +0.007% | 0.000% | 0.012 | 16.4 ns |
| fast (ff, -40 C, 1.89 V, res low) | 23.494 | 23.494 | 23.494 | 23.494 | 0.000% | 0.000% | 0.012 | 12.8 ns |
| ff, -40 C, 1.71 V, res low | 23.434 | 23.434 | 23.434 | 23.434 | 0.000% | 0.000% | 0.051 | 15.5 ns |
| ff, 125 C, 1.71 V, res low | 21.901 | 21.900 | 21.900 | 21.900 | +0.006% | 0.000% | 0.046 | 15.7 ns |
| ff, 125 C, 1.89 V, res low | 21.971 | 21.970 | 21.970 | 21.970 | +0.003% | 0.000% | 0.025 | 13.5 ns |

The output lies within 16.3 to 23.5 uA (-18.5% to +17.5% of 20 uA) over every corner and crossing. It is within
0.021% of its 1 us value at 50 ns, moves by less than 0.001% from 100 to 300 ns, and moves by at most 0.085% for 1% of
supply. The diode voltage at the DCO's input is 0.54 to 0.72 V.

In a second testbench `en` rises with the supply on a 1 us ramp. The output reaches 90% of its final value at 0.64 to
0.77 us, when the supply is 1.1 to 1.3 V, at every corner and crossing, and settles at the values of the table. With
`en` held low after a 2 ns ramp, the output carries 2 pA at ss and -40 C, 109 pA at tt and 27 C, 8.8 nA at tt and
125 C, and 46 nA at ff and 125 C, where the low-threshold mirror and cascode leak.

## DCO with this cell

The DCO ends `ibias_dco` in a diode of 43 units of 0.42/0.5 um, so its input sits at 0.55 to 0.75 V over the corners
and crossings, against 0.54 to 0.72 V with the 70-unit diode of the table above. In scratch operating points of this
cell into both diodes (ngspice, 2026-12-22, seven corners and crossings, the passives-against-transistors ones among
them) the output changed by at most 0.03% between them, so the table holds for the DCO as it is. The DCO's own figures
with this cell are in doc/dco.md (Measured figures).

## Earlier cells

The first cut was a beta multiplier (NMOS 0.5/1 um, PMOS mirror 1/0.5 um, an xhigh poly resistor of 0.69 by 5.4 um).
Its current fell with mobility and with the square of the resistance, which partly cancel between the slow and fast
corners (20.4 uA at slow, 19.1 uA at fast) but add at the crossings, so the outputs moved from 11.6 uA (ss, -40 C,
1.71 V, res high) to 31.0 uA (ff, 125 C, 1.71 V, res low), and the DCO's range followed them. It moved by 0.87% of
output for 1% of supply, about half of the DCO's pushing. It settled within 0.5% at 50 ns and moved by about 0.1% from
100 to 300 ns.

### Vgs/R reference tried

The first Vgs/R reference had the same core at 10 uA with long low-threshold mirrors (16/2 um) and uncascoded outputs
of twice their size. It gave 16.5 to 23.9 uA over every corner and crossing and 0.10 to 0.15% of output for 1% of
supply, but about 2 pF of gate on `pbias`, moved by the 10 uA core, took about 100 ns to settle within 0.1%, and the
loop bench's DCO curve came out falling with the code (doc/failures/bias_vgs_settling.md, bias_vgs_headroom.md and
bias_slow_start.md). The present cell keeps its core and replaces the long mirrors by short cascoded ones at 20 uA.
A cascode bias taken from a copy of MN1 let the core rest near zero current after a slow supply ramp, so the cascode
gate now has its own resistor branch.

## Not measured

No mismatch run has been made on this cell, and it has no layout.
