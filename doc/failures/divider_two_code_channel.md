# Divider channel with 2-code moves over 5 ps

The divider bench judges 15 + 30/32, whose counts each move the interpolator by 2 codes on even codes, alongside the
off-grid channels. In `signoff sim signoff/pll.toml divider --corner CORNER --out build/exp/divider-CORNER` (tt on
2026-12-22, slow and fast on 2026-12-23, working tree with the phase drivers, the fast figures from the run's lanes
and the INL sweep run again, as in Fractional divider testbench, Results) its worst count read 4.68, 2.23 and
7.80 ps at tt, slow and fast. At fast
it sets `offgrid_period_error_ps` over the 5 ps of the row fractional_division_offgrid.

Its four judged counts alternate in sign and follow the settled INL of their codes from the bench's own sweep, within
0.6 ps at tt and 1.1 ps at fast:

| Corner | Counts, code 0 to 30, 30 to 28, 28 to 26 and 26 to 24 (ps) | Settled INL of the same codes (ps) |
|---|---|---|
| tt | +4.5, −4.7, +4.6, −4.7 | +4.4, −4.6, +4.3, −4.1 |
| fast | +6.4, −6.5, +6.8, −7.8 | +6.9, −7.1, +6.6, −6.7 |

The error is the interpolator's four-code pattern without mismatch. In the sweep the codes with all four units on
one phase (0 mod 4) read −2.5 to −2.8 ps at tt and −3.8 to −5.6 ps at fast, and the codes at 2 mod 4 read +1.1 to
+1.9 and +2.6 to +3.5 ps, so a count that moves 2 codes runs from one kind to the other. The channels that move by multiples of four codes start and end each count on the same kind of code,
so the pattern cancels there. The cause is inferred, not checked by a run: equal units on phases 45° apart sum to
between 0.92 and 1 of the full amplitude across a group of four codes, and the output stage's delay follows the
amplitude (Phase interpolator guide, INL with the phase drivers).

Not fixed. The fix lies in the interpolator, an output stage whose delay does not follow the summed amplitude or unit
weights that hold the amplitude across a group, and it is to be judged by fractional_division_offgrid with this
channel and by fractional_division_inl.
