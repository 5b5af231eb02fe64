# Loop bench: window mean missed at tt with the phase drivers

With the phase drivers and the whole interpolator beside the DCO of the corner measurements, the whole transistor deck
at tt (`signoff sim signoff/pll.toml loop --corner tt`, 2026-12-22, working tree of the phase drivers) locked with a
worst error of 57.54 ps over cycles 64 to 80 but read lock_window_mean_ps = -39.46 against +-25 ps, where the first
cut's phase path had read -11.42. The coarse run put the channel near code 382.2 and the curve at 383.51, so the deck
started at code 381 with fdiv 114 ps late, and the plan shifted gear at cycle 64 (it had shifted at 56 from code 373
before). The error peaked at 201 ps at cycle 19, crossed zero at cycle 60 and still fell by 2 to 4 ps a cycle
after the shift, to -58 ps at cycle 80.

The model reproduces it. Run over 80 cycles from the deck's own start with the bench's measured curve, creep, INL,
detector offset and delays (benches/loop.py, `compare`, from the run's records), it reads a window mean of
-33.7 ps and -59 ps at cycle 80; with the curve shifted by 0.25 LSB it reads +3.4 ps, and by 0.5 LSB +84.3 ps. So
the miss comes from where the shift falls on the descent, which the plan, made from the coarse code and gain before
the curve is measured, does not see, and a quarter of an LSB in the DCO moves it by 37 ps.

The same model with the shift at other cycles reads a window mean of +64.9 ps (shift at cycle 52, error +95 ps
there), +19.3 (56, +57 ps), -16.2 (60, +18 ps) and -33.7 (64, -8 ps): the loop keeps descending after the shift by
an amount that follows the descent's rate, so a shift near zero error leaves a negative residue.

The filter now decides the shift itself, once two 16-cycle windows in a row sum their signs within ±4 or at a cycle
limit, and the bench judges the 16 cycles from 8 after the shift that the logic reports (doc/loop.md, Gears). The
whole tt deck with the phase drivers then read a window mean of +7.70 ps and a worst error of 19.72 ps from cycle 72,
and the model continuing the deck's own records to cycle 600 stayed within 20.07 ps after the shift
(`signoff sim signoff/pll.toml loop --corner tt`, 2026-12-23, working tree of commit ea109bb, read from its run folder
as doc/failures/loop_ref_d_ramp_edge.md says).
