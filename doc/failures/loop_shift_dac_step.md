# Phase error still drifts after the gear shift with the mean load

The whole tt deck with the mean load (`signoff sim signoff/pll.toml loop --corner tt`, 2026-12-20, working tree after 32b5e77) found the channel at band 5, code 610.46 (K_DCO 156.5 ppm/LSB), preset the DAC to 608, shifted gear at cycle 80 as the plan chose and ran 96 cycles. It ended with lock_error_ps = 46.3 and a mean error of +21.2 ps over the last 16 cycles, against 41.0 ps in the run of abb0894, which shifted at cycle 64. In acquisition the error swung between about −31 and +37 ps with a period of about 24 cycles. After the shift it rose from +3 to +46 ps, 2.3 ps a cycle, and all 16 decisions were late.

The bench does not record the DAC, so the integral was rebuilt by passing the signs of the printed phase errors through `LoopFilter`. In acquisition the integral swung between codes 607.06 and 608.0 and averaged 607.5 over one period, while the DAC moved over 605 to 609. The load put the integral at 607.43, within 0.1 LSB of that average, so the limit cycle left no residue to speak of. In tracking the DAC then dithered between 607 and 608 (607.8 on average) and the DCO was still about 0.7 LSB slow. The loop therefore needs about 1 LSB more code when it dithers across those two codes than when acquisition spreads it over five. The step from 607 to 608 carries into bit 5, so the DAC's differential nonlinearity there is the likely cause. The tracking integral covers 1 LSB in about 200 cycles, which the load cannot shorten.

The rebuilt codes also show the loop holding the reference near code 607.5, about 3 LSB below the code that the bench found from the open-loop core. The preset therefore lay about 0.5 LSB above the true code instead of 2 LSB below it, which is why fdiv was 75 ps early by cycle 17 where the model expects it to run later first.

Not fixed yet. The DAC's steps around the locked code must be measured in the core and given to the plan, and the preset taken from the closed-loop code.
