# DCO bench stopped by a breakpoint off the step grid

A first deck of the one-DCO bench stopped at every corner with "Timestep too small; time = 1.5349e-07, timestep = 2.5e-23", at a band change whose PWL corners lay on a 10 ps grid, between the points of the 20 ps time step. The step left before the breakpoint was one unit in the last place of the time. With every breakpoint moved onto the 20 ps grid, as in the earlier deck, the same deck ran to its end.
