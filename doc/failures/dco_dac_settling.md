# DCO frequency settles for tens of nanoseconds after a DAC step

The loop bench's first curve run stepped the DAC one code every 20 ns through codes 604 to 616 and back (tt, band 5,
the DCO with its bias cell and every load it has in the core, 2026-12-20, working tree after 32b5e77). Averaged over
both directions, the steps between adjacent codes ranged from −8.9 to +4.0 LSB around a mean gain of 156 ppm an LSB,
so the table was not even monotonic. The largest negative steps fell where a longer stack of the low DAC bits turns
on (607 to 608, 611 to 612, 615 to 616).

Scratch runs of the same DCO deck show that a step does not arrive at once. A step from code 606 to 610 at 100 ns
moved the frequency from 755.70 to 756.23 MHz in the first 10 ns, to 756.10 MHz in the next 10 ns, and then up by
0.1 MHz over the following 80 ns. The step back at 200 ns gave 756.95 MHz for 10 ns before the frequency fell to
755.90 MHz. The same staircase measured with 10 ns and with 20 ns at each code gave frequencies up to 0.6 MHz (5 LSB)
apart at the same code.

Two slow mechanisms are known. At a fixed code the DCO creeps up for over a microsecond because the off plates of
the band bank float (doc/failures/dco_band_creep.md), which adds a slow drift to every reading. The step response
itself has not been traced to a node. The series stacks of DAC bits 0 to 3 are a likely part of it, because a stack
of k unit devices carries only 1/k of a unit current to recharge its inner nodes when its switch turns on, but no run
has isolated them yet.

The fix belongs to the DCO's linearity work (the DAC's DNL and the bank's floating plates), which must then show a
step settling within a few nanoseconds. Until then the loop bench fits its code curve as a DAC of binary-weighted low
bits and uniform upper units to the staircase, one reference period at each code and entered from both sides, so
that the behavioural oscillator and the comparison model get a monotonic curve with the measured bit weights. What
the dynamics add on top limits how closely the model can follow the transistor loop.

The whole-unit DAC removed the stacks, and every cell now drains into a cascode node that its neighbours hold. In the
scratch decks of the DCO guide (Start-up and code steps, 2026-12-21) a step between the codes 511, 512, 767 and 768
comes within 0.5 LSB of its settled frequency in about 10 ns at tt, slow and fast, where the first cut was still 5 LSB
away from 10 to 20 ns after the step. The band bank's creep remains (doc/failures/dco_band_creep.md).
