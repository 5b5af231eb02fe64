# Bias cell

The bias cell is a self-biased beta multiplier. Two NMOS devices (MN1 and MN2, 0.5/1 um, MN2 four times in parallel) and
a PMOS mirror (MP1, MP2, 1/0.5 um) force equal currents in two branches, and the extra-high poly resistor R1 (0.69 by 5.4 um) in
the source of MN2 sets that current to 10 uA. Three PMOS outputs at twice the core size (1/0.5 um, two in parallel)
source 20 uA each from vdd into the `ibias` pin of the DCO, the interpolator and the output converter. Every receiving
block ends its `ibias` net in its own diode-connected NMOS to vss and mirrors from there.

The core also has a zero-current state, so a start-up branch is added. A long weak PMOS (0.42/10 um) pulls node
`start` high while the core is off, and MKICK then pulls the mirror gate `pbias` toward vss, which makes MP2 drive
current into `nbias`. Once `nbias` rises, the low-threshold sense device MSENSE pulls `start` to vss and MKICK turns
off. In normal operation `start` stays below 3 mV at every corner, so the kick device carries no current.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| en | input | active high, CMOS level |
| ibias_dco | output | 20 uA sourced into the DCO's diode |
| ibias_pi | output | 20 uA sourced into the interpolator's diode |
| ibias_cml | output | 20 uA sourced into the output converter's diode |

When `en` is low, `pbias` is pulled to vdd, `nbias` and `start` are pulled to vss, and the outputs carry leakage only.

The core devices are short so that their gate capacitance is small. With the first sizes (NMOS 2/4 um, PMOS 4/2 um)
the output overshot by 13% after `en` and took about 250 ns to settle within 0.05%, which every transistor bench of the
core had to wait out. With the short devices it is within 0.5% at 50 ns.

## Measured figures

The first table was measured on the first sizes and is kept for the start-up times, which the short devices only
shorten. The second table gives the output current of the present sizes, from scratch transient decks in which the
output drives an NMOS diode of W/L = 29.4/0.5 um (the DCO's own), the supply ramps in 2 ns and `en` rises at 6 ns.


The figures below come from a transient testbench (schematic, no mismatch) in which each output drives an NMOS diode
of W/L = 2/1 um. The supply ramps from 0 to vdd in 1 us, and `en` either rises at 1.2 us or follows the supply ramp.
Start-up time is the time at which `ibias_dco` passes 16 uA (80% of nominal). The output with `en` low is read 2 us
after `en` falls.

| Corner | Output current | Supply current | Start-up after `en` | 16 uA reached, `en` on the ramp | Output with `en` low |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 20.09 uA | 81.5 uA | 17 ns | 0.91 us | 62 pA |
| slow (ss, 125 C, 1.71 V, res high) | 20.36 uA | 82.3 uA | 22 ns | 0.93 us | 144 pA |
| fast (ff, -40 C, 1.89 V, res low) | 19.13 uA | 78.1 uA | 13 ns | 0.88 us | 47 pA |

| Condition | Output at 50 ns | Output at 100 ns | Output at 300 ns |
|---|---|---|---|
| tt, 27 C, 1.8 V | 20.54 uA | 20.57 uA | 20.59 uA |
| slow (ss, 125 C, 1.71 V, res high) | 22.02 uA | 22.02 uA | 22.02 uA |
| fast (ff, -40 C, 1.89 V, res low) | 19.64 uA | 19.64 uA | 19.73 uA |
| ss, -40 C, 1.71 V, res high | 11.70 uA | 11.66 uA | 11.61 uA |
| ff, 125 C, 1.71 V, res low | 31.02 uA | 31.02 uA | 31.01 uA |

The three outputs are identical copies, so the tables list one. The diode voltage at the output is 0.87 V at tt, which
leaves about 0.9 V across the output PMOS.

The current is nearly flat over the three corners because the beta multiplier's current falls with mobility and with
the square of the resistance, and between the slow and fast corners these partly cancel. At the crossings they add
instead. With ss devices at -40 C, 1.71 V and high resistors the outputs carry 11.6 uA, and with ff devices at 125 C,
1.71 V and low resistors they carry 31.0 uA. Both crossings start up. Each receiving block must work over this range
of bias current. No mismatch run has been made on this cell.

## Vgs/R reference tried

A Vgs/R reference was drawn to hold the DCO's range at the crossings. A low-threshold NMOS (3/1 um) senses the voltage
across an xhigh poly resistor (0.69 by 20.5 um), a low-threshold follower (8/1 um) holds that voltage at the sensing
device's own gate-source voltage, and a low-threshold PMOS mirror with outputs of 16/2 um returns the current. In a
scratch transient testbench on its netlist (ngspice, 2026-12-21, commit 8f2060c) it gave 19.79 uA at tt, 16.54 uA at
slow and 23.93 uA at fast, 16.5 to 23.9 uA over every corner and crossing, 0.10 to 0.15% of output for 1% of supply,
and reached 90% of its output 12.6 to 24.7 ns after `en`. With it the DCO's range and band overlap held at all twelve
crossings (doc/dco.md, Revision attempts).

It was not adopted, because its output takes about 100 ns to settle within 0.1%, and the loop bench's DCO curve,
measured from 80 ns on, came out falling with the code at tt and slow (doc/failures/bias_vgs_settling.md,
bias_vgs_headroom.md and bias_slow_start.md). The cell in xschem/bias.sch is the first cut's beta multiplier.

A second Vgs/R cell, at 20 uA with short cascoded low-threshold mirrors and a cascode bias of its own, settled within
0.021% by 50 ns and held 16.3 to 23.5 uA over every corner and crossing. With it and the whole-unit DAC the DCO held
its range everywhere, but the whole tt deck did not finish within its 65 minutes, so it was not adopted
(doc/failures/dco_bias_tt_deck_time.md).

## Requirements for the next revision

The output must keep the DCO's range at every combination of 1.71/1.89 V and −40/125 C at each corner, and settle
within 0.1% by about 50 ns after `en`, because the loop, divider and interpolator benches measure the DCO from then
on. The first cut moves from 11.6 to 31.0 uA across those crossings, and the DCO's range follows it. A reference that
tracks what the ring needs, or a regulated ring supply inside dco or bias, are both allowed. About half of the DCO's
supply pushing comes from this cell's own supply sensitivity (0.87% of output for 1% of supply).
