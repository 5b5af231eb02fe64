# Interpolator: sub-step engine misses the 1 GHz cycle at the slow corner

In the dynamic run at the slow corner and 1 GHz (scratch deck, N.f = 15.125) the code first moved only
every other DCO cycle, and after resizing it overshot the target by four codes. The decision path
(flip-flop, compare, freeze gate, next-state multiplexer) took about 950 ps, while a cycle that carries a
sub-step is only 875 ps long. The freeze on load was moved out of the data path into a gated engine clock,
the compare now uses XNOR gates into NAND3 and one OAI22, and both phases of the gated clock are made in
parallel, which brings the path to about 850 ps. That was still too close: one move in three overshot
by a sub-step at 1 GHz. The decision is now registered one cycle ahead in a move flag, so that only the
next-state multiplexer lies between the state flip-flops (Sub-step rule and its timing in the Phase
interpolator guide).
