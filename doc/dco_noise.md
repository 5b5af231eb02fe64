## Where the DCO noise comes from

The DCO's noise sources are measured at each corner by `benches/dco_noise.py` on the DCO at the channel's band and
code, with the bias cell and the phase loads exactly as the dco bench has them. `measure_noise(settings, band, code,
folder)` runs two ngspice decks, one transient and one .noise deck, and returns the sources and the text of the
noise file. Every figure that it gives is an estimate from simulated sensitivities and device noise.

Each source is the short-circuit noise current into one node of the ring, with the ISF of that node:

| Source | Node | Copies | Kick | Kicks | Harmonics |
|---|---|---|---|---|---|
| `stage` | a stage output (ph0) | 8 | 5 fC | 14 | 4 |
| `head` | a stage's starved supply, the head's drain (top0) | 4 | 5 fC | 14 | 4 |
| `tail` | a stage's starved ground, the tail's drain (bot0) | 4 | 5 fC | 14 | 4 |
| `bias_p` | the head bias vp, which carries the DAC current's noise | 1 | 1 fC | 4 | 0 |
| `bias_n` | the tail bias vn | 1 | 1 fC | 4 | 0 |

vp and vn drive all four heads and tails at once, so their noise is one source of one copy. Because the noise of
the other nodes is read with vp and vn held, the head and tail sources carry only the devices on those nodes, and
the DAC's noise, which is common to the four stages, is not counted four times as if it were independent.

### ISF

One transient runs the DCO at its band and code with trap integration at 200 time points a cycle. After a 40 ns
settling time, 50 triangular current pulses of 4 ps each put a small charge Δq on one node at a time. Each kick falls
at a phase of its source's cycle that steps by the golden fraction of a cycle from one kick to the next, so that the
kicks spread over the cycle whatever the true period. The phase x of a kick is taken from the last rising zero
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

### Limits

- A device between two held nodes (an inverter's PMOS between top0 and a phase, for example) puts one current into
  both holders, with opposite signs. The model takes the sources as uncorrelated, so the two contributions add in
  power.
- The ISF of vp and vn is its mean alone. At slow the first harmonic of vp's ISF was about 7% of the mean.
- The ISF comes from one transient at the channel's band and code. Noise outside the kit's models (substrate,
  supply and the bias cell's reference) is not included.
