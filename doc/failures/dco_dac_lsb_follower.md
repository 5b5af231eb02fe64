# Follower on the DCO's LSB diode relaxes

To charge the LSB diode gate vl faster than its one-unit feed, a low-threshold follower from vdd was put on vl, with
its gate on the LSB cascode's drain and a 4-unit sink. In scratch transients at tt (2026-12-21) the loop through the
follower did not settle. vl swung between 0 and 0.6 V for hundreds of nanoseconds, and code 511 read 1683 ppm slow
from 45 to 60 ns and 3256 ppm fast from 85 to 100 ns. A 4x4 um MIM capacitor from the follower's gate to vdd only
slowed the swing, because the one-unit feed then had to charge that capacitor too. The follower was removed, and vl
now starts above its level instead (doc/failures/dco_dac_bias_slew.md).
