# Interpolator: saturated pairs give a staircase transfer

With pairs of W/L = 1.5/0.3 um and a 100 fF shaping capacitor the differential gate swing reached 1.2 V
peak to peak, and the pairs switched fully within a phase step. The static sweep at tt (scratch deck of the
analog path, codes 0 to 4) read code 1 4 ps early and code 3 4 ps late. Keep the pairs linear over a
whole phase step: the shaping capacitor was raised to 215 fF and the pairs lengthened to W/L = 2/0.6 um,
which brought the systematic INL under 1.5 ps at tt.
