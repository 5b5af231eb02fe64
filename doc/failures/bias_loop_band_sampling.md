# Loop bench stopped in its band sampling at slow with the cascoded Vgs/R cell

With the cascoded Vgs/R cell the loop bench at slow stopped in its first run with "oscillator gave 5 edges from 105.0
to 120.0 ns" (`signoff sim signoff/pll.toml loop --corner slow`, 2026-12-21, working tree after commit 7667878). The
bench reads bands 0, 5, 10 and 15 at code 512 over 15 ns windows and needs 6 rising edges in each. At slow the cell
gives 16.3 uA where the first cut gave 22.0 uA, and band 15 at code 512 runs at 317 MHz (dco bench, same day), which
leaves 4.8 periods in the window. The bands near the channel are not affected, and raising the current far enough
for band 15 would push f_min at fast (568.4 MHz at 23.5 uA) past the 600 MHz of range_low.

A scratch copy of the bench that samples bands 0, 3, 6 and 9 instead (432 MHz at band 9) ran through. The bench
itself must sample bands that run above about 400 MHz at every corner, or measure band 15 over a longer window,
before it can run at slow with this cell.
