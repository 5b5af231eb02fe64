# Cosimulation output delay

In `benches/cosim_demo.sp` (tt) the buffered DAC bit changed about 1.2 ns after the `ref_d` edge that carried the decision. `d_cosim` delays its outputs by 1 ns unless the model sets `delay`. The model line now sets `delay=300p`, which stands for a kit flop's clock to output, and the edge-to-DAC delay is 0.49 ns.
