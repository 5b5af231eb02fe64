# Loop bench stopped at its time limit with the deck waiting for the curve

The first runs of the loop bench with the filter's own gear shift started every transistor run from the curve's
locked code, so the whole tt deck waited for the coarse and the curve runs (`signoff sim signoff/pll.toml loop
--corner tt` and `--corner fast`, 2026-12-23, working tree that became commit 4dad20b, each beside eight to ten other
simulations). At tt the coarse run took 263 s and the curve run 778 s, so the deck of 88 cycles started 18 minutes in
and was still running when signoff stopped the bench at its 69 minutes. At fast the coarse run took 429 s and the
curve 1232 s before the ten-cycle run could start, and that bench was stopped at 69 minutes too. Neither run gave a
figure.

The transistor runs now start from a fine run of three codes, two LSB apart around the coarse code, which takes a
third of the curve's time, and the curve runs beside them for the model. At tt the fine run put the channel at
383.61 against the curve's 383.51 of the earlier run, where the coarse code alone had said 382.2. The bench's limit
is raised to 120 minutes until a clean-clone run has measured it in CI's order.
