# Interpolator INL bench: settled edges scattered at 50 steps a period

With trap integration and a 26 ps step limit (50 steps a period at 756 MHz), the settled output edge of
each code in benches/interp.sp differed from a run at 6.6 ps by 1.5 ps rms and 3.3 ps at worst, after
removing the common shift (slow, no mismatch, ngspice on the deck that signoff writes, 2026-12-20,
working tree after 32b5e77). Tightening trtol to 1 at 26 ps halved that, and a 13 ps limit brought it to
0.26 ps rms and 0.55 ps at worst for about half as much time again as 26 ps. The bench uses 13 ps. On
slow mismatch sample 1 the final deck read inl_ps = 31.134 at 13 ps and 31.128 at 6.6 ps.
