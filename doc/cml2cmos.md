# Differential to CMOS converter

The converter turns a differential clock of any swing from about 0.4 V peak to peak up to rail to rail into a CMOS
clock with balanced duty cycle. It drives `clk_out` into 100 fF at up to 800 MHz, and a copy sits inside the
interpolator behind its current-steering output.

An NMOS differential pair (4/0.15 um) with poly resistor loads of about 3 kohm (res_high_po, 0.35 by 2.5 um) amplifies
the input to about 0.5 V on each load. Its tail carries 160 uA, mirrored at eight times from the 20 uA that the bias
cell sources into `ibias`, where a 2/1 um diode terminates it. MIM capacitors (8 by 8 um) couple each load node into
an inverter whose input is held at its own switching threshold by an extra-high poly feedback resistor of about 230
kohm. Because each inverter is biased at its own threshold, it slices the amplified clock at the midpoint of its
swing, so the output duty follows the input duty at every corner rather than the NMOS to PMOS strength ratio. A two-
stage buffer (3/1.5 um, then 12/6 um) drives the output from the true phase, and a dummy first stage on the other
phase keeps both slicers equally loaded.

The coupling needs about 10 ns after power-up before the duty settles, so you should not use the first few output
cycles after the supply or the bias comes up.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| ibias | input | 20 uA sourced by the bias cell, terminated in the converter's own NMOS diode |
| inp | input | clock, true phase |
| inn | input | clock, complementary phase |
| out | output | CMOS clock, high while inp is above inn |

## Measured figures

The testbench (benches/cml2cmos.sp) powers the bias cell and feeds the converter from its `ibias_cml` output. Each
input is a 50% pulse at 800 MHz with 100 ps edges through 200 ohm, once with a swing of 0.4 V peak to peak around mid-
supply and once rail to rail. The output drives a 7 by 7 um MIM capacitor (about 100 fF) and a kit inverter
(sky130_fd_sc_hd__inv_2). Duty is read at the mid-supply crossings of the output after 60 ns, and the bench prints the
value farther from 50% as `duty_pct`. It stops with exit code 1 when an edge is missing. The table gives the signoff
run of that bench at each corner (schematic, no mismatch). Supply current is that of the converter alone, including
the charging of the load.

| Corner | Duty, 0.4 V swing | Duty, rail to rail | duty_pct | Supply, 0.4 V swing | Supply, rail to rail |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 49.5% | 50.8% | 50.8% | 388 uA | 412 uA |
| slow (ss, 125 C, 1.71 V) | 51.7% | 53.0% | 53.0% | 377 uA | 423 uA |
| fast (ff, -40 C, 1.89 V) | 48.1% | 48.7% | 48.1% | 399 uA | 408 uA |

The specification's limit is 45% to 55% (row output_duty). About 145 uA of each supply figure is the 100 fF load
switched at 800 MHz.

The same deck was also run once on the crossings, with the bias cell's current moving along. With ss devices at -40 C,
1.71 V and high resistors (10.9 uA of bias) the duty is 53.0% and 52.3%, and with ff devices at 125 C, 1.71 V and low
resistors (26.6 uA of bias) it is 50.9% and 50.8%.
