# Bias cell resting near zero current with the cascode bias taken from the core

The cascoded Vgs/R cell first took its cascode gate `pcas` from a diode-connected low-threshold PMOS (1/1 um) fed by
a copy of MN1 on node `nx`. With `en` high from the start of a 1 us supply ramp, the scratch start-up testbench
(2026-12-21) ended at 0.01 to 0.47 uA per output at 12 of the 15 corners and crossings, although the output had
passed 16 uA on the way. The core had started at about 1.2 V of supply, before the cascodes had headroom, and its
current then fell to zero with `gy` at 1.42 V, `pbias` at 0.06 V and `pcas` at 1.5 V. Less core current lowered the
sink on `pcas`, which turned the cascodes further off, and the start-up device took `gy` near 1.4 V for a running
core and stayed released.

`pcas` is now set by its own branch, an xhigh poly resistor (0.69 by 30 um, about 10 uA) into the diode, which `en`
switches. The cascodes are then biased whenever the supply is up, a high `gy` can only come with current in the core,
and the cell starts at every corner and crossing with `en` on a 1 us supply ramp and with `en` raised after a 2 ns
ramp.
