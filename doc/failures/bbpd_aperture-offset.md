# Detector offset from the latch aperture

The first cut buffered fdiv and fdivb through two plain inverters each, like ref. The bisection in benches/bbpd.sp
found the decision flipping with fdiv 86 ps after ref at tt, 131 ps at slow and 53 ps at fast. The latch decides
about 50 ps after its clock crosses mid-supply, and that aperture moves with the corner far more than an inverter
delay does, so no count of added inverters could cancel it at all three corners (the best left +-13 ps). The fix
sends fdiv and fdivb through replica StrongARM latches clocked by the inputs themselves, so the inputs carry the
same aperture, and trims the rest with an RC delay (poly resistor into the clock driver) and a long-L pull-down in
the reference buffer.
