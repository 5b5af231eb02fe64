# Counter: TSPC output node dips on every clock edge

In a single-modulus transient of the counter at tt and 1 GHz (M = 17), the output node of each Johnson
flip-flop that held a one dipped to 0.92 V on every rising clk edge while its data input was low.
The output stage starts to discharge as soon as clk rises, before the precharged node of the second stage
has fallen. With fdiv and load decoded from these nodes a dip of half the supply can turn into a false edge.
The fix is a fast second stage and a slow output pull-down (2 um against 0.5 um), which holds the dip to
1.41 V at tt and 1.38 V at the slow corner. Every node is buffered by an inverter before it is used.
