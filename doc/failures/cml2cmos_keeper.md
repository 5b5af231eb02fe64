# Keeper stopping the converter at ss and -40 C

A weak cross-coupled inverter pair between the two sliced phases was meant to keep them complementary. At the
crossing of ss devices, -40 C, 1.71 V and high resistors (benches/cml2cmos.sp), the self-biased slicers could no
longer flip it with their small input swing, and the output toggled only once in 10 ns. The keeper is removed, and
each slicer now works alone. The duty stays within 48% to 53% at the three corners and both crossings.
