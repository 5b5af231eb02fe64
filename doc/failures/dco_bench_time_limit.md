# DCO bench runs stopped by the three-minute limit

Two runs of the dco bench at supply and temperature crossings (`signoff sim signoff/pll.toml dco --corner slow --at
temp=-40 --at vdd=1.71`, and fast at 125 C and 1.89 V, 2026-12-21) stopped with "ngspice had not finished after 3
minutes" while the machine ran nine simulations on eight cores. The deck needs about 187,000 Newton iterations over
47,000 time points with the first-cut DCO and 195,000 with the present one, and the two took 209.1 and 206.1 s side by
side at tt, so the block change did not slow it, but its wall time is 150 to 215 s under that load against the bench's
`minutes = 3`. The runs recorded in doc/dco.md were made with a private configuration that allows 6 minutes and the
same deck.
