# Bias cell stuck at ss and -40 C

At the crossing of ss devices, -40 C, 1.71 V and high resistors, the scratch start-up testbench settled at 0.24 uA per
output with `start` at 1.68 V. The kick device then ran from `pbias` into `nbias`, and it held both nodes at 0.59 V,
where the sense device was too weak to pull `start` down and the PMOS mirror was nearly off. MKICK now pulls `pbias`
to vss, and MSENSE is a low-threshold device, so the cell starts in about 20 ns after `en` at every corner and
crossing.
