# DAC cascode bias rests at zero current after a supply ramp

The first whole-loop runs with the cascoded DAC (loop bench at slow and fast, 2026-12-21, working tree after the
merge of the DAC, bias and band bank) stopped at once: the oscillator gave no edge from 45 to 60 ns. The dco bench had
passed at every corner and crossing, because it starts from an operating point, and one of its 31 DNL points at
ss, -40 C, 1.71 V read vp at vdd for codes 0 and 64, a DNL of 44333 LSB.

The cascode gate vcas is made by the PMOS mirror (MPB, MPC) from the feeder MCB, and the feeder's own cascode MCBC
takes its gate from vcas. With vcas at zero MCBC is off, the mirror carries nothing and vcas stays at zero, so the
loop has a second stable state in which MCAS is off and the DAC sinks no current. A transient that ramps the supply
from zero (every core and loop deck) lands in it. A scratch deck of the bias cell and the DCO at band 0, code 512,
with the supply ramped in 2 ns, showed vp at 1.57 V and no oscillation at tt.

The fix is a start-up device MSU, a long NMOS (0.42/8 um) from vdd to vcas with its gate on pb. While the mirror is
off pb sits at vdd, MSU lifts vcas and the feeder turns on. Once pb falls to its working level, MSU's gate is only
0.7 to 0.9 V above vcas and the long device passes little. The same scratch deck then oscillated at tt, at ss with
-40 and 125 C, and at ff with -40 and 125 C. An inverter that sensed vcas to drive a kick on pb did not work,
because vcas sits only 0.44 V above vss at ss, -40 C, where the low-threshold sense device stayed off and the kick
held pb down.
