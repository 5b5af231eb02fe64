# DCO supply current at DC jumps with the ring's state

The DNL measurement first read the DCO's supply current in operating points after the transient, with the ring at its DC point. At tt the current rose by 93 nA a code up to code 511 (0.867 mA), and then read 1.670 mA at code 512. At code 511 all eight phases sat at 0.84 V, while at code 512 the operating point had settled with ph0 and ph4 at 1.28 V and ph1 and ph5 at 0.31 V, so the ring's DC point is not unique and a code step can move it. The head diode's voltage vp moved by the same 32 uV at both codes, because it depends only on the DAC current. The bench now reads vp, and normalises each step to the local slope, which also removes the curvature of vp against current.
