# Interpolator: sub-step engine misses the 1 GHz cycle at the slow corner

In the dynamic run at the slow corner and 1 GHz (scratch deck, N.f = 15.125) the code first moved only
every other DCO cycle, and after resizing it overshot the target by four codes. The decision path
(flip-flop, compare, freeze gate, next-state multiplexer) took about 950 ps, while a cycle that carries a
sub-step is only 875 ps long. The freeze on load was moved out of the data path into a gated engine clock,
the compare now uses XNOR gates into NAND3 and one OAI22, and both phases of the gated clock are made in
parallel, which brings the path to about 850 ps. That is still too close: one move in three overshoots
by a sub-step at 1 GHz, so the decision must be registered one cycle ahead (Results in the Phase
interpolator guide).
