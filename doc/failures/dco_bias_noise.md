# DCO noise set by its DAC and bias chain

The first model bench runs at every corner put the DCO at about −77 dBc/Hz at 1 MHz from 756 MHz, with a flicker
corner of 1.2 to 2.8 MHz. The loop cannot hold that: the detector sees about 135 ps rms, gain adaptation settles with
the bandwidth near 0.4 MHz, and the jitter estimate at slow lies several times above the specification's 15 ps
(README, Results, model rows). The plan's budget gave the DCO 8 ps.

The noise decks split the DCO's noise by node. At slow the ring's own devices (stage outputs, heads and tails) come to
−91.0 dBc/Hz at 1 MHz. The rest, about 14 dB more, is the noise current into vp, the gate line of the four heads,
which copy the head diode six times each. That current is the DAC's, and the DAC's unit devices mirror the diode
MDIODE, which carries the bias cell's 20 µA. A .noise run at one bias point of the slow cycle, with vp held and the
current into it read, gave 2.35e-11 A/√Hz at 1 MHz, of which (each device's own share, in A/√Hz):

| Device | Share | Note |
|---|---|---|
| xdco.MDIODE | 1.90e-11 | 43 units of 0.42/0.5 µm, 1.54e-11 of it flicker |
| xdco.MBASE | 9.0e-12 | the DAC's 150 base units |
| xbias.MP1 | 6.9e-12 | bias cell |
| xbias.MPD | 5.8e-12 | bias cell |
| xdco.MPD | 3.8e-12 | head diode |

So the DAC's reference diode, at 9 µm² of gate for 20 µA, and the bias cell set the noise, and the mirror from the
diode to the DAC raises it by the ratio of the DAC's units to the diode's. A kick of charge on vp moves the DCO by
about 8 MHz a microampere, in line with the dco bench's DAC gain.

With the vp and vn sources taken out of the noise file, the model at slow (the same band table and INL) gives 17.4 ps
of jitter, 0.638 MHz of bandwidth and 1.27 dB of peaking (`scripts/model_figures.py` with `--noise` of the ring's
sources alone, 2026-12-23). The ring's own devices therefore also need a few dB.

Fix, not yet in the product: the DCO and its DAC are to be redrawn for noise, because every DCO figure and every loop run rests
on them. The levers are, in the order the breakdown gives them, a DAC reference diode and base units of much larger
gate area (flicker falls with W·L, and the mirror ratio falls with a larger diode), a low-pass on the DAC units'
static gate line that the bias cell's noise must pass through, with a start-up bypass so that the benches' 100 ns
warm-up still holds, and more current in the ring, where the power budget leaves about 17 mW. The rows bandwidth_low,
peaking and jitter stay in `signoff/pending` with their figures until then.

Three such redesigns were measured at slow (`doc/failures/dco_bias_noise_attempts.md`). The best reached −92.6 dBc/Hz
and an estimated 13.87 ps, but missed the range at the lowest band and doubled the pushing, so none is in the product
yet.
