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

The DCO's figures with this cell and the whole-unit DAC are in doc/dco.md (Measured figures). Before the DAC was
replaced, the dco bench was run with this cell and the first cut's DCO on 2026-12-21, working tree after commit 7667878, with
`signoff sim signoff/pll.toml dco --corner CORNER -j 2` at tt and slow, which runs each corner and its four crossings.
At fast the same command with `-j 1` was stopped after its first two points, and the two crossings at 125 C were run
with `--at temp=125 --at vdd=1.71,1.89`. The slow corner is its crossing at 125 C and 1.71 V, and the fast corner its
crossing at -40 C and 1.89 V, so that crossing was not run again.

| Corner | f_min_mhz (max 600) | f_max_mhz (min 800) | overlap_pct (min 40) | pushing_pct_per_pct (stretch, max 0.3) | dnl_lsb (within 0.5) | Band and code for 756.25 MHz | run_seconds |
|---|---|---|---|---|---|---|---|
| tt | 391.4 | 1095 | 44.08 | 0.488 | -0.894 | 4, 624.4 | 206.5 |
| tt, -40 C, 1.71 V | 368.2 | 1024 | 45.14 | 0.8358 | -0.998 | 3, 586.7 | 206.4 |
| tt, -40 C, 1.89 V | 391 | 1111 | 48.69 | 0.535 | +0.788 | 4, 582.9 | 199.7 |
| tt, 125 C, 1.71 V | 399.7 | 1083 | 39.01 | 0.4421 | -1.531 | 4, 593.2 | 192 |
| tt, 125 C, 1.89 V | 412.1 | 1138 | 43.12 | 0.2891 | -1.177 | 4, 359.5 | 188.6 |
| slow | 289.6 | 912.2 | 24.91 | 0.4747 | -2.130 | 1, 416.3 | 182.3 |
| slow, -40 C, 1.71 V | 262.9 | 841.1 | 33.09 | 0.9458 | -1.213 | 0, 301.2 | 186.3 |
| slow, -40 C, 1.89 V | 281.6 | 923.8 | 37.34 | 0.6108 | +0.968 | 1, 463.5 | 178.6 |
| slow, 125 C, 1.71 V | 289.6 | 912.2 | 24.91 | 0.4747 | -2.130 | 1, 416.3 | 169.3 |
| slow, 125 C, 1.89 V | 299.4 | 964.8 | 29.55 | 0.3085 | -1.724 | 2, 786 | 215.5 |
| fast | 568.4 | 1406 | 57.79 | 0.5014 | +0.667 | 10, 528.2 | 220.7 |
| fast, -40 C, 1.71 V | 538.1 | 1305 | 54.96 | 0.7656 | -0.913 | 9, 649.2 | 220 |
| fast, 125 C, 1.71 V | 564.7 | 1305 | 49.72 | 0.4317 | -1.162 | 9, 435.4 | 202.1 |
| fast, 125 C, 1.89 V | 581.1 | 1366 | 53.62 | 0.2723 | -0.832 | 10, 488.9 | 200 |

The range holds at every corner and crossing. The highest f_min is 581.1 MHz (fast, 125 C, 1.89 V), where the first
cut read 803.8 MHz, and the lowest f_max is 841.1 MHz (slow, -40 C, 1.71 V), where the first cut read 628.6 MHz. The
band overlap is missed at tt, 125 C, 1.71 V (39.01%) and at every slow point (24.91% to 37.34%), against 10.83% at
slow with the first cut. It is set by the MIM bank's first step, which at slow (11.9% from band 1 to band 0) is nearly
as large as a band's DAC span (about 15%), and the bias current moves it only a little. Pushing is 0.27 to 0.95 %/%
against 1.0 to 1.69 %/% with the first cut, so the DAC and the ring now carry most of it. The DNL is that of the DAC's
stacked LSBs (doc/dco.md).

## Loop bench

The loop bench at slow (`signoff sim signoff/pll.toml loop --corner slow`, 2026-12-21, working tree after commit
7667878 with this cell) stopped in its band sampling with "oscillator gave 5 edges from 105.0 to 120.0 ns". It reads
bands 0, 5, 10 and 15 at code 512 over 15 ns windows and needs 6 rising edges in each, and band 15 runs at about
317 MHz at slow with this cell (doc/failures/bias_loop_band_sampling.md). A scratch copy of the bench that samples
bands 0, 3, 6 and 9 and is otherwise unchanged ran through at slow (private configuration with the loop entry alone,
same day, 1510 s). Its DCO curve at band 2, codes 818 to 828, rose from 755.18 to 756.22 MHz (K_DCO 149.5 ppm an
LSB, locked code 827.04), and the DCO held at code 823 moved by +2.09 LSB from 110 to 1950 ns, which is the band
bank's creep. It printed the figures below, beside those of the first cut's cell at slow (working tree of commit
87c77ce).

| Figure | This cell (scratch copy of the bench) | First cut | Limit |
|---|---|---|---|
| lock_error_ps | 18.38 | 68.09 | at most 100 |
| lock_window_mean_ps | +9.36 | -35.56 | -25 to 25 |
| count_error_ps | 11.19 | 12.81 | at most 5 |
| wrong_sign_count | 0 | 0 | 0 |
| agreement_pct | 21.98 | 42.50 | at most 20 |

The bench itself has not run through at slow with this cell, and it has not been run at tt or fast.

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
A cascode bias taken from a copy of MN1 let the core rest near zero current after a slow supply ramp
(doc/failures/bias_cascode_start.md).

## Not measured

No mismatch run has been made on this cell, and it has no layout.
