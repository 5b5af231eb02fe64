# Bias cell

The bias cell is a self-biased beta multiplier. Two NMOS devices (MN1 and MN2, 2/4 um, MN2 four times in parallel) and
a PMOS mirror (MP1, MP2) force equal currents in two branches, and the extra-high poly resistor R1 (0.69 by 5.4 um) in
the source of MN2 sets that current to 10 uA. Three PMOS outputs at twice the core size (4/2 um, two in parallel)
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

## Measured figures

The figures below come from a transient testbench (schematic, no mismatch) in which each output drives an NMOS diode
of W/L = 2/1 um. The supply ramps from 0 to vdd in 1 us, and `en` either rises at 1.2 us or follows the supply ramp.
Start-up time is the time at which `ibias_dco` passes 16 uA (80% of nominal). The output with `en` low is read 2 us
after `en` falls.

| Corner | Output current | Supply current | Start-up after `en` | 16 uA reached, `en` on the ramp | Output with `en` low |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 20.09 uA | 81.5 uA | 17 ns | 0.91 us | 62 pA |
| slow (ss, 125 C, 1.71 V, res high) | 20.36 uA | 82.3 uA | 22 ns | 0.93 us | 144 pA |
| fast (ff, -40 C, 1.89 V, res low) | 19.13 uA | 78.1 uA | 13 ns | 0.88 us | 47 pA |

The three outputs are identical copies, so the table lists one. The diode voltage at the output is 0.87 V at tt, which
leaves about 0.9 V across the output PMOS.

The current is nearly flat over the three corners because the beta multiplier's current falls with mobility and with
the square of the resistance, and between the slow and fast corners these partly cancel. At the crossings they add
instead. With ss devices at -40 C, 1.71 V and high resistors the outputs carry 10.9 uA, and with ff devices at 125 C,
1.71 V and low resistors they carry 26.6 uA. Both crossings start up. Each receiving block must work over this range
of bias current. No mismatch run has been made on this cell.
