# DCO bench too slow with one instance per code

A deck with one dco instance for every band at codes 0, 512 and 1023 (50 instances, 40 ns) was still running after 10 minutes at tt, and 35 instances over 32 ns also passed 10 minutes. Every instance must first settle its bias, and instances at different frequencies keep the time step short for all. benches/dco.sp now runs three instances that step through the bands at codes 0, 512 and 1023 through kit buffers, the last one also stepping its supply by 1% either way. The tt corner finishes in about two minutes.
