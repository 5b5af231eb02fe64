# Delay line loading the reference buffer

With the ref_d delay line hung on `refb`, the latch clock arrived 54 ps later than the replica clock on the fdiv side,
although both drivers were the same size (benches/bbpd.sp at tt, node crossings of `clk` and `fdiv_clk`). The first
long-channel stage of the line was the extra load. The line now has its own inverter on ref (RC), and `refb` drives
the latch clock driver alone.
