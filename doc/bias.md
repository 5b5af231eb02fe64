# Bias cell

The bias cell is a Vgs/R reference. The low-threshold NMOS MN1 (3/1 um) senses the voltage across the extra-high poly
resistor R1 (0.69 by 20.5 um), and the follower MN2 (8/1 um) holds that voltage at MN1's own gate-source voltage, so the
core current is Vgs(MN1)/R1, about 10 uA. A low-threshold PMOS mirror (MP1 and MP2, 16/2 um) returns the current of the
R1 branch to MN1's drain, which closes the loop. Three PMOS outputs of twice the core size (MPD, MPP and MPC) source 20 uA
each from vdd into the `ibias` pin of the DCO, the interpolator and the output converter. Every receiving block ends its
`ibias` net in its own diode-connected NMOS to vss and mirrors from there.

MN1 works in moderate inversion, where its gate-source voltage falls by only about 0.4 mV/K (0.65 V at -40 C, 0.59 V
at 125 C at tt), and the kit's model of R1 has almost no temperature coefficient (a fixed 0.6 V drives the same
current within 0.05% from -40 to 125 C), so the output moves by only 8% over the temperature range. The loop holds MN1's
drain at a fixed voltage above vss, so the core current does not follow the supply. The outputs are 2 um long, which
keeps their own channel-length modulation to about 0.1% of output for 1% of supply. What is left is the resistor
corner: with resistors high the current is 16% below tt, with resistors low 21% above. Note that the regular kit PMOS
needs about 1.4 V of source-gate voltage at this current density, so the mirror and the outputs are low-threshold
devices, and MP2 keeps at least 0.32 V across it at 1.71 V.

The core also has a zero-current state, so a start-up branch is added. A long weak PMOS (0.42/10 um) pulls node
`start` high while the core is off, and MKICK then pulls the mirror gate `pbias` toward vss, which makes MP2 drive
current into `gy` and turns MN2 on. Once `gy` rises to about 1.1 V, MSENSE pulls `start` to vss and MKICK turns off.
In normal operation `start` stays within a few millivolts of vss at every corner.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| en | input | active high, CMOS level |
| ibias_dco | output | 20 uA sourced into the DCO's diode |
| ibias_pi | output | 20 uA sourced into the interpolator's diode |
| ibias_cml | output | 20 uA sourced into the output converter's diode |

When `en` is low, `pbias` is pulled to vdd, `gy` and `start` are pulled to vss, and the outputs carry leakage only.

## Measured figures

The figures come from a scratch transient testbench on the netlist of xschem/bias.sch (ngspice, 2026-12-21, working
tree after commit 8f2060c), with the kit's corner files as `signoff sim` loads them. `ibias_dco` drives an NMOS diode of
70 x 0.42/0.5 um (the DCO's own) and the other outputs drive 2/1 um diodes. The supply is steady, `en` rises at 5 ns,
and the output is read at 995 ns. Supply sensitivity compares the mean output over 800 to 995 ns with the mean over
1800 to 1995 ns after a 1% supply step at 1000 ns. Start-up is the time from `en` to 90% of the final output. The
output with `en` low comes from an operating point.

| Corner | Output | Start-up | Supply sensitivity | Supply current | Output with `en` low |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 19.79 uA | 18.0 ns | 0.11 %/% | 79 uA | 34 pA |
| slow (ss, 125 C, 1.71 V, RC high) | 16.54 uA | 24.7 ns | 0.11 %/% | 66 uA | 2.1 nA |
| fast (ff, -40 C, 1.89 V, RC low) | 23.93 uA | 12.6 ns | 0.12 %/% | 98 uA | 4 pA |

| Process and passives | -40 C, 1.71 V | -40 C, 1.89 V | 125 C, 1.71 V | 125 C, 1.89 V |
|---|---|---|---|---|
| tt | 20.40 uA | 20.66 uA | 18.73 uA | 18.92 uA |
| ss, RC high | 18.00 uA | 18.28 uA | 16.54 uA | 16.73 uA |
| ff, RC low | 23.66 uA | 23.93 uA | 21.79 uA | 22.02 uA |

The supply sensitivity lies between 0.10 and 0.15 %/% at all twelve crossings, and start-up between 12.6 and 24.7 ns.
With `en` low the outputs leak up to 55 nA at ff and 125 C, through the low-threshold outputs. The first cut (a beta
multiplier on the same resistor) moved from 11.6 to 38 uA over these crossings and by 0.7 to 2.2 %/% of supply.

The three outputs are identical copies, so the tables list one. No mismatch run has been made on this cell.
