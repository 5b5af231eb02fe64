## Where the DCO noise comes from

The DCO's noise sources are measured at each corner by `benches/dco_noise.py` on the DCO at the channel's band and
code, with the bias cell and the phase loads exactly as the dco bench has them. `measure_noise(settings, band, code,
folder)` runs two ngspice decks, one transient and one .noise deck, and returns the sources and the text of the
noise file. Every figure that it gives is an estimate from simulated sensitivities and device noise.

Each source is the short-circuit noise current into one node of the ring, with the ISF of that node:

| Source | Node | Copies | Kick | Kicks | Harmonics |
|---|---|---|---|---|---|
| `stage` | a stage output (ph0) | 8 | 5 fC | 14 | 3 |
| `head` | a stage's starved supply, the head's drain (top0) | 4 | 5 fC | 14 | 3 |
| `tail` | a stage's starved ground, the tail's drain (bot0) | 4 | 5 fC | 14 | 3 |
| `bias_p` | the head bias vp, which carries the DAC current's noise | 1 | 1 fC | 4 | 0 |
| `bias_n` | the tail bias vn | 1 | 1 fC | 4 | 0 |

vp and vn drive all four heads and tails at once, so their noise is one source of one copy. Because the noise of
the other nodes is read with vp and vn held, the head and tail sources carry only the devices on those nodes, and
the DAC's noise, which is common to the four stages, is not counted four times as if it were independent.

### ISF

One transient runs the DCO at its band and code with trap integration at 200 time points a cycle. After a 40 ns
settling time, 50 triangular current pulses of 4 ps each put a small charge Δq on one node at a time, each source's
kicks in one block. Within a block the kicks fall at fixed fractions of a nominal 756.25 MHz cycle in a fixed shuffled
order. The true period differs from the nominal one by up to about 1%, which moves each kick a little further along
the cycle, and the order is chosen so that the kicks still spread over the cycle for any such error. The phase x of a kick is taken from the last rising zero
crossing of ph0 − ph4 before it. The rising crossings from the previous kick's recovery to the next kick are fitted as

    t_k = a + b k + c k² + s u(k)

where u is 1 after the kick, so that a slow drift of the period is not taken for a step. The edges of the kick's own
recovery (2 cycles for the ring's nodes, 5 for vp and vn) are left out, and at least 3 edges are used on each side.
An advance gives earlier edges, so the phase shift is Δφ = −2π s / b and

    Γ(x) = Δφ q_max / Δq

The Fourier coefficients a_n of Γ are fitted to the kicks by least squares. A kick on vp or vn moves every stage's
current for several cycles, so the phase in the cycle at which it lands hardly matters, and only the mean a_0 is
fitted there. q_max is the same for every source: the
charge that the DCO draws from its supply in one steady cycle before the first kick, divided by the eight phases.
It is about the charge swing of one phase node, and it only normalises Γ, so any other choice would give the same
phase noise. The bench fails when a kick has fewer than 3 edges on either side, when the kicks of a source leave half
a cycle unsampled, or when the condition number of the Fourier fit's basis exceeds 10 (about 1 for evenly spread
kicks).

### Device noise

The .noise deck holds the ring's nodes (ph0 to ph7, top0 to top3, bot0 to bot3, vp and vn) with voltage sources at
the voltages that the transient shows at 12 phases of one steady cycle, 30° apart, and runs a DC operating point at
each. The noise current of each source is the current through its holding source, read as a voltage through a
CCVS of 1 Ω, from 10 kHz to 1 GHz at five points a decade. The deck runs without KLU, which breaks .noise.

At each bias point the one-sided PSD is fitted as S(f) = S_w + K / f, each point by its relative miss, on the points
from 100 kHz to 10 MHz and from 100 MHz to 1 GHz. The kit's flicker noise falls more slowly than 1/f, so K is taken
where the DCO's flicker reaches the jitter band and S_w where the ring's harmonics pick up white noise. The noise of
vp and vn rolls off above about 50 MHz, where the DAC's own nodes filter it, and acts only through the mean of the
ISF, so their S_w is read from 10 to 40 MHz instead. The bench
fails when the fit misses a point by more than 50%, or when S_w or K is negative.

### Figures

These runs used the corners' header and cell netlists as the sign-off hands them to a command bench, the channel's
band and code at each corner, and `nice -n 5` with two runs at a time on a shared machine. The phase noise and cycle
jitter are the model's (`model.jitter`) from the measured sources. They are estimates from simulated sensitivities
and device noise.

| Figure | slow | tt | fast |
|---|---|---|---|
| Band, code | 1, 233 | 4, 375 | 11, 527 |
| DCO in this deck (MHz) | 761.62 | 757.62 | 757.25 |
| q_max (fC) | 167.0 | 195.8 | 239.7 |
| Mean ISF of vp, vn | −8.11, +4.06 | −8.92, +4.26 | −9.01, +4.03 |
| L at 100 kHz (dBc/Hz) | −49.8 | −48.0 | −47.3 |
| L at 1 MHz (dBc/Hz) | −77.4 | −76.3 | −76.1 |
| L at 1 MHz, ring devices alone (dBc/Hz) | −91.0 | −90.7 | −93.3 |
| Flicker corner (kHz) | 1168 | 1785 | 2759 |
| White frequency noise a reference cycle (ps) | 17.0 | 17.2 | 15.1 |
| DCO jitter through 1 − H at 1.04 MHz, 10 kHz to 25 MHz (ps) | 67.2 | 78.9 | 82.3 |
| ISF transient, .noise (s) | 207, 9 | 213, 9 | 201, 13 |

The vp source sets the DCO's noise at every corner, about 14 dB above the ring's own devices at 1 MHz. Every head
copies the head diode 6 times, so the four heads carry about 24 times the current into vp, and any noise in it. The
current into vp comes from the DAC, a mirror of the bias cell's 20 uA, which is common to the four stages. A charge
kick on vp moves the DCO by about 8 MHz a microampere, consistent with the dco bench's DAC gain of about 5 MHz a
microampere at cs. With this noise the loop model's tracking tones no longer cross −3 dB within their grid, so
`scripts/model_figures.py --quick` stops at every corner before it reports a bandwidth or jitter.

### Limits

- A device between two held nodes (an inverter's PMOS between top0 and a phase, for example) puts one current into
  both holders, with opposite signs. The model takes the sources as uncorrelated, so the two contributions add in
  power.
- The ISF of vp and vn is its mean alone. At slow the first harmonic of vp's ISF was about 7% of the mean.
- The ISF comes from one transient at the channel's band and code. Noise outside the kit's models (substrate,
  supply and the bias cell's reference) is not included.
