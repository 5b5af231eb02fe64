# Interpolator: move flag clocked ahead of the state flip-flops

In the first form of the registered move flag, the flag flip-flop was clocked by one inverter from the
buffered engine clock, while the six state flip-flops take the gated clock from a NOR that drives all of
them. In a scratch run of the interpolator and counter on ideal phases at the slow corner and 1 GHz
(2026-12-21, working tree after d58e4c0), the flag clock ran 103 ps ahead of the state clock. The flag
compare starts from the state flip-flops, and its result settled 757 to 764 ps after the state clock against
the next flag clock at 764 to 781 ps, so the flag path had no slack left, and three of ten 31-code moves in a
count of 13 overshot by a sub-step.

The flag flip-flop now takes its clock from the buffered engine clock through five inverters, so that it
samples after the state flip-flops and the compare gains the skew. The flag's own change reaches the
next-state multiplexers only after the state flip-flops have closed, so no hold time is lost.
