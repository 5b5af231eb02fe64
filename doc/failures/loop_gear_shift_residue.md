# Phase error held flat after the gear shift

A run of the whole transistor deck at tt at a second channel (Design review of the architecture, Third review, gear shift) held its phase error within ±18 ps from cycle 33 to 63 in acquisition. After the gear shift at cycle 64 the error moved to +42 to +53 ps and stayed there through the whole 16-cycle window. At 756.25 MHz the same shift gave a step of −41 ps. The acquisition limit cycle swings the integral by a few acquisition steps (16 KI, 0.08 LSB) around the locked code, and the shift kept whatever part of the swing the integral held at that instant. Under tracking gains every decision then had one sign, the proportional step just balanced that frequency error, and the tracking integral, at KI a cycle, needed 100 to 200 cycles to remove it.

`pll_loop_filter` and `LoopFilter` now load the integral with its mean over the last 16 acquisition cycles at the first tracking decision (Loop logic and model, Mean load at the gear shift). The mean lags a moving integral by 7.5 cycles, so the shift must come after the acquisition has settled, which the bench plan now checks on the judged window (Gear shift chosen too early with the mean load). At 756.25 MHz on transistors the load left the integral within 0.1 LSB of its acquisition average, and the error still drifted after the shift for another reason (Phase error still drifts after the gear shift with the mean load).
