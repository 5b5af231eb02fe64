# dco bench stopped at its time limit in the first CI run with the new order

In the clean-clone run of `bash .ci/run` on commit e73f4c9 (2026-12-22) signoff started the dco bench's three corner
runs a few minutes in, beside the loop bench at every corner, the divider's six lanes and the first interpolator
samples, with a load average of about 17 on the eight cores. The tt and slow runs took 458.6 and 451.5 s, more than
twice their 205 and 179 s in the development runs, and the fast run was stopped at the bench's limit of 12 minutes,
so range_low, range_high, band_overlap and band_overlap_corners had no figure at fast and the run ended SIGNOFF FAIL.
The same setting, repeated by the crossing at fast's own supply and temperature near the end of the run, took 264 s.

The limit had been set from development runs with a factor of two for CI's load. The locked rows now start the long
runs first, so every bench whose rows follow them starts under the heaviest load of the run. Each bench's limit is now
its longest run in that CI run with a third more, and the dco bench's limit of 20 minutes allows the fast run 3.4
times its time alone.
