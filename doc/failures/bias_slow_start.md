# Bias cell slow to start with large mirror gates

With the low-threshold mirror at 16/2 um and the outputs at twice that, node `pbias` carries about 2 pF of gate. A
kick that only raised `gy` through a source follower let the 10 uA core charge that node by itself, so at 50 ns after
`en` the output was still 0 to 12 uA at most crossings (scratch transient testbench, 2026-12-21). Shorter mirrors
(8/1 um) started in time but moved 0.2 to 0.34% for 1% of supply. The kick now pulls `pbias` down directly, and the
sense device watches `gy`, which rises to about 1.1 V once the core runs. The output reaches 90% of its final value
12.6 to 24.7 ns after `en` at every corner and crossing, and keeps the 2 um outputs.

The Vgs/R cell was not adopted in the end, because its output settles too slowly for the loop bench (doc/failures/bias_vgs_settling.md).
