# Interpolator: sub-step engine missed the 1 GHz cycle at the slow corner

In the dynamic run at the slow corner and 1 GHz (scratch deck, N.f = 15.125) the code moved only every
other DCO cycle, and later, after resizing, overshot the target by four codes. The decision path (flip-flop,
compare, freeze gate, next-state mux) took about 950 ps, while a cycle that carries a sub-step is only
875 ps long. The freeze on load was moved out of the data path into a gated engine clock, the compare now
uses XNOR gates into NAND3 and one OAI22, and both phases of the gated clock are made in parallel.
