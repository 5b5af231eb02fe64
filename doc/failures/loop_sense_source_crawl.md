# Sense sources in the core's supply made the loop decks crawl

A 0 V voltage source in series with the supply of each block inside spice/pll_core.spice was added so that the whole
deck could print the power of each block. With it the loop bench no longer finished at tt or fast: the whole tt deck
and the ten-cycle run at fast had both run for more than an hour when the bench's 65-minute limit stopped them
(`signoff sim signoff/pll.toml loop --corner tt` and `--corner fast`, 2026-12-21, commit 7667878). The ten-cycle run
at fast had taken 808 s on a quiet machine without the sources.

Scratch copies of the ten-cycle deck at fast, run to 20 ns (ngspice, 2026-12-21, commit 7667878), located the cause.
Without the sense sources the deck reached 20 ns in 22.6 s with 796 time points. With a sense source in the supply of
the bias cell, the interpolator or the output converter alone it had not reached 20 ns after 150 s, and with one in
the DCO's supply alone it took 88.7 s. Sources in the supplies of the counter, the detector and div8 cost nothing.
The same deck with each block on its own supply node, driven by an independent source with the main supply's ramp,
reached 20 ns in 22.6 s.

The core has no sense source now. The whole deck runs a copy of the core with a supply pin for each block and drives
each pin from a source of its own, which gives the same split of the power.
