# DCO bench without figures at the cold crossings

At slow_cold (ss, 1.71 V, -40 C, high RC) the first band's window of benches/dco.sp held no edge, and at fast_rc_high (ff, 1.89 V, -40 C, high RC) a window held only three, so the bench printed no figure at either crossing. At slow_cold the ring needs about 23 ns after `en` to reach a steady period, against the bench's 14 ns warm-up, and its frequency is about half that at the slow corner, for which the steps had been sized. The bench now runs one DCO through every setting after a 40 ns warm-up and sizes every slot for 4.6 periods of its setting at slow_cold. The post script fails a slot with fewer than two whole periods or with halves more than 1% apart. With these changes the bench printed its figures at the three sign-off corners and at six crossings in 109 to 174 s a run (`signoff sim`, 2026-12-20, working tree after 32b5e77).
