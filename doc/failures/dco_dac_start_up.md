# Cascoded DAC starts slowly from a supply ramp

A DAC with an LSB sub-mirror and a cascode on every cell met the DNL row at every corner and crossing in the dco
bench (dnl_lsb -0.126 to +0.131, `signoff sim signoff/pll.toml dco --corner CORNER -j 2`, 2026-12-21, commit 00633b0),
and its current moved by only 0.04% for 1% of supply. It was not adopted, because it does not start cleanly.

The cascode gate vcas is made by a PMOS mirror (MPB, MPC) from a 2-unit feeder, and the feeder's own cascode takes
its gate from vcas. With vcas at zero the feeder's cascode is off, the mirror carries nothing and vcas stays at zero,
so the loop has a second stable state in which the DAC sinks no current. The dco bench starts from an operating
point and found the working state, except at two of its 31 DNL points at ss, -40 C, 1.71 V (vp at vdd, a DNL of
44333 LSB). The loop bench ramps the supply from zero, and at slow and fast its first DCO run gave no edge from 45 to
60 ns.

A long NMOS from vdd to vcas with its gate on the mirror's gate pb (0.42/8 um) lifted vcas while pb sat at vdd, and
the ring then started at every corner tried. It still took 450 to 500 ns to settle, because pb carries 0.4 pF of
long mirror gates and moves only with the feeder's 0.57 uA. In a scratch deck of the bias cell and the DCO at band
15, code 512, with the supply ramped in 2 ns (tt, 2026-12-21), the ring ran at 496 MHz from 50 to 100 ns, fell to
287 MHz at 200 to 250 ns and settled at 526 MHz after 450 ns. At ss, 125 C, 1.71 V it moved from 428 MHz down to 288
MHz and back to 509 MHz over the same time. The loop bench measures the DCO within 60 ns of enable and stopped on a
curve that fell with the code at tt and fast. An inverter that sensed vcas to drive a kick on pb did not work either,
because vcas sits only 0.44 V above vss at ss, -40 C, where the low-threshold sense device stayed off and held the
kick on.

The DAC now takes vcas from a branch of its own: 16 units on the ibias gate feed a short PMOS mirror of minimum
width, which copies 32 units into the vcas diode. Nothing in that branch depends on vcas, so the DAC has no state
without current. The LSB feeder keeps its cascode on vcas, which is harmless because vcas no longer depends on it. The
nodes that were still slow on the way are in doc/failures/dco_dac_bias_slew.md.
