# Bias core out of headroom with regular PMOS

The first Vgs/R core had a regular PMOS mirror (4/2 um) and kept the kick on the mirror gate. In the scratch
transient testbench it gave 0.35 to 13.4 uA over the corners and crossings, and about 4 uA at tt, where 20 uA was wanted.
The regular kit PMOS needs about 1.4 V of source-gate voltage at 10 uA in a 4/2 um device (1.47 V at ss and
-40 C), so with the 0.5 V across R1 the follower MN2 was left in triode and the loop could not close. The kick, still
pulling `pbias` down, held it there. The mirror and the outputs are now low-threshold PMOS (16/2 um), MN1 and MN2 are
low-threshold NMOS, and the kick pulls `pbias` only until `gy` rises. The core then keeps about 0.3 V of headroom at
1.71 V and the output is 16.5 to 23.9 uA over every corner and crossing.

The Vgs/R cell was not adopted in the end, because its output settles too slowly for the loop bench (doc/failures/bias_vgs_settling.md).
