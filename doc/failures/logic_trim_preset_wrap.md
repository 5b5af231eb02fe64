# Gain trim took a saturated preset as the nearer one

`tests/test_rtl_trim.py` drove gain trim with counts that put the preset at −2048, far below code 0, on one band and
inside the DAC on the other. After the second rejected band the trim keeps the band whose preset lies nearer mid
code, but the distance from 512 was taken in 12 bits, so −2048 wrapped to a small distance and won.

Fix (commit 8ddf8a9): the distances from mid code are 13 bits wide, and the test keeps the −2048 case with the two
rejected presets in both orders.
