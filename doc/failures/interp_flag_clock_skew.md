# Interpolator: move flag clocked ahead of the state flip-flops

In the first form of the registered move flag, the flag flip-flop was clocked by one inverter from the
buffered engine clock, while the six state flip-flops take the gated clock from a NOR that drives all of
them. In a scratch run of the interpolator and counter on ideal phases at the slow corner and 1 GHz
(2026-12-21, working tree after d58e4c0), the flag clock ran 103 ps ahead of the state clock. The flag
compare starts from the state flip-flops, and its result settled 757 to 764 ps after the state clock against
the next flag clock at 764 to 781 ps, so the flag path had no slack left, and three of ten 31-code moves in a
count of 13 overshot by a sub-step.

With the clock taken through five inverters, the flag sampled 72 ps after the state flip-flops. Most
cycles then had 132 ps of slack, but on one clear the flag's master settled 922 ps after the state clock
against its own clock at 949 ps, the flag stayed set and a 28-code move went once more round the period
(-483.4 and -516.3 ps on two counts of 16). The flag flip-flop now takes its clock through nine inverters.
The flag's own change reaches the next-state multiplexers only after the state flip-flops have closed, so
no hold time is lost.
