# Loop model at a corner

The loop model judges the loop's dynamics and noise at one corner from the figures of that corner's block benches.
It runs the phase-domain model of `model/loop.py` once per reference cycle, with a sign detector, the loop filter,
the accumulator, gain trim and gain adaptation repeated bit for bit from the RTL, and the DCO curve, INL, detector
offset and DCO noise taken from the blocks. It gives the tracking bandwidth and peaking, the integrated jitter, the
fractional spur, the relock time, a cold start and the DAC room left for supply drift.

At every corner the model bench (`benches/model.py`) measures those figures through the netlists that the sign-off
hands it, then runs the model and prints the specification's loop rows. It makes these ngspice runs:

| Run | What it gives the model |
|---|---|
| The dco bench's own deck (`benches/dco.sp`) | the band table at codes 0, 512 and 1023 of every band, the DNL at every carry from DC points, and the pushing from supply steps of 1% |
| The interpolator's own deck (`benches/interp.sp`) at the channel's band and code | the INL of all 32 codes on the real phase path |
| The detector's own deck (`benches/bbpd.sp`), then the DCO noise decks (`benches/dco_noise.py`) | the detector's static offset, the ISF from charge kicks in one transient, and the device noise from .noise at the cycle's bias points |

The dco deck runs first. The model's own band search and gain trim (`model/trim.py`) then pick the band that
calibration keeps at 15.125 on that table, and the code at which it runs at 756.25 MHz. The INL and noise runs take
that band and code, and the INL deck moves the code until its own DCO, which drives the real interpolator, runs
within 0.25% of the channel. The INL and noise runs go side by side.
The bench keeps its inputs in the run
folder in the typed forms below (`model_dco.txt`, `model_inl.txt`, `model_noise.txt`, `model_scalars.txt`), so
that `scripts/model_figures.py` can repeat a corner and draw its plots.

| Module | Contents |
|---|---|
| `model/trim.py` | band search and gain trim arithmetic of `pll_band_search` and `pll_gain_trim`, monitor counts |
| `model/adapt.py` | `pll_gain_adapt`, every register, edge by edge |
| `model/tracking.py` | DCO from a band table, the loop after trim with adaptation settled, bandwidth and peaking |
| `model/jitter.py` | DCO phase noise from the ISF, loop shaping, jitter by source, quantisation, spur level |
| `model/estimate.py` | jitter and spur at the channel, relock, cold start, drift room |
| `model/inputs.py` | readers of the typed INL and DCO noise files |
| `model/corner.py` | every figure at one corner, reported line by line |
| `scripts/model_figures.py` | the same from the command line, with the plots |

## Parameters

| Parameter | Where it comes from |
|---|---|
| DCO frequency at every band and code, with the DAC's DNL | the dco deck's band table (`f_mhz` at codes 0, 512 and 1023, `dnl_lsb` at the carries), a quadratic through each band's points in the DAC's effective code (`model/plant.py`) |
| Pushing | the dco deck's supply steps at band 7, code 512, %/% of supply |
| ISF Fourier coefficients and q_max | 20 to 50 small charge kicks in one transient of the DCO |
| Device noise, white and flicker, at the cycle's bias points | .noise at those bias points, one deck without KLU |
| Interpolator INL, 32 codes | interp bench on the real phase path at the channel |
| Detector offset | bbpd bench |
| Detector white noise | not measured, 1 ps rms. The ring's own jitter over a reference period, which the model adds from the DCO's sources, is the larger part of what the detector sees |
| KP 1024, KI 16, shift bound 4 and limit 512, adaptation goal 40, kref 54.0, preset window 188 to 835 | register defaults (PLL logic, Registers) |
| Reference floor | −140 dBc/Hz at 50 MHz, the plan's assumption |
| DAC lag | 5 ns after the reference edge, as in the loop model |

## Running it

To get every figure from typed inputs, give the band table, the pushing and, if you have them, the INL and DCO noise
files:

    .venv/bin/python scripts/model_figures.py --dco tests/cases/logic_dco_slow.txt --pushing 0.343 \
        --plots build/model_plots/slow

`--inl` and `--noise` default to the synthetic cases, `--detector-ps` (1 ps) is the detector's white timing noise
and `--offset-ps` its static offset. `--window` sets the trim's preset window for the drift room, and
`--noise-scales` and `--acc-starts` repeat every bandwidth point with the DCO and detector noise scaled and with the
accumulator released from other values. `--quick` shortens every run about four times for a first look. A corner takes
about 77 s of one core with the default lengths. `--plots` writes `model_phase_noise.png` (output phase noise by
source, with the INL lines in dBc) and `model_transfer.png` (the measured jitter transfer of every channel and
code). The plots are generated files and are not committed.

Every missing or garbled input stops the script with the file and line at fault. The last lines give the figures
as `name = value`:

| Figure | Unit | What it is |
|---|---|---|
| `bw_mhz` | MHz | −3 dB bandwidth of the jitter transfer at the channel and code nearest either end of 0.7 to 1.4 MHz |
| `peaking_db` | dB | largest peaking over the same channels and codes |
| `jitter_ps` | ps rms | integrated jitter at 756.25 MHz, 10 kHz to 25 MHz, an estimate from simulated sensitivities and device noise |
| `spur_dbc` | dBc | fractional spur at 6.25 MHz on 756.25 MHz |
| `relock_us` | µs | slowest relock within the band, 15.125 to 15.375 and to 14.5, preset ±5 LSB off |
| `drift_room_lsb` | LSB | least DAC room over the 3.125 MHz channel grid after the supply drift |
| `cold_start_us` | µs | slowest settling after the counter's release, over the release phase |
| `cold_start_slips` | starts | cold starts that do not track with the phase held at the end of their run |

## Gain trim and adaptation

`model/trim.py` repeats the arithmetic of the logic guide (Gain trim, steps 1 to 6) on monitor counts. A count is
floor(f / 8 × cycles × 20 ns), the most that a gated window can hold, and the monitor can lose one more. `calibrate`
runs the band search at code 512 and the trim on a band table, as the sequencer does. `tests/test_trim.py` runs
`pll_gain_trim` in Icarus on the counts that the model asked for, on the tt, slow and fast tables at seven channels,
with band moves either way, a retarget and a falling DAC, and requires every window requested (band, code, length),
the band, preset, difference, scale, code and fail flag to match.

`model/adapt.py` repeats `pll_gain_adapt` itself rather than its fixed point. The LFSR, the correlation count over
1024 decisions, the 1/32 scale steps within a quarter and four times the trimmed scale, the alternating multiplier
and the one-cycle lag of TRACK after the gear shift are all modelled. `tests/test_adapt.py` compares the
perturbation and both active gains with Icarus before every edge of 5000 cycles. Run in the loop, `model.loop.run`
hands the filter the active gains and the perturbation at every edge.

To settle adaptation, the model runs 48 blocks of 1024 cycles from the trimmed scale and takes the median of the last
16 scales. Each bandwidth tone then starts from that scale with adaptation still running.

## Tracking bandwidth and peaking

The DCO is the kept band of the corner's table, one frequency per DAC code, with its DNL. To put the loop on a chosen
code, the whole table is scaled (by at most a few percent, as a shift of process or temperature would move it) until
the band that calibration keeps runs at the channel there. The points are the channels 12.0, 15.125, 16.0,
15.1328125 and 15.140625, each at code 503.5 (mid-segment) and 511.5 (the carry from 511 to 512). The DCO adds white
frequency noise as a random walk of its edges, σ_c per reference cycle (DCO noise below), and the detector adds its
own white noise.

Each of 14 tones from 0.2 to 6 MHz modulates the reference edges by a quarter of the detector's rms error (more
below 1 MHz) over 65,536 cycles, and the transfer is the ratio of the fdiv edges' Fourier component to the
reference's. The tones carry about ±1 dB of the loop's own noise at that length, so the figures come from the linear
discrete loop fitted to them,

    H(z) = L / (1 + L),   L(z) = g (1 + r / (1 − z⁻¹)) ((1 − λ) + λ z⁻¹) z⁻¹ / (1 − z⁻¹)

with r = KI / KP = 1/64 and g and λ fitted (λ is 0.25 for a DAC that moves 5 ns into the cycle, and takes up any
phase that the sign detector adds). The tones' own −3 dB point and largest gain are printed beside the fit. The loop
gain that the adaptation goal stands for, g = 40 / (512 × 0.75) = 0.104, gives 1.04 MHz and 0.86 dB.
`tests/test_tracking.py` holds the model at 15.125 within 25% of that, shows that adaptation keeps the bandwidth
within a factor 1.5 when the DCO noise doubles while trim alone moves it threefold, and checks the fit on noisy
linear loops.

The bench reports as `bw_mhz` the point nearest either end of the specification's window, by ratio, because one
figure is judged against both ends.

## DCO noise

The DCO's noise is given as sources. Each has its ISF as Fourier coefficients a_n, so that
Γ(x) = Re Σ a_n e^(jnx) over the oscillation phase x, the charge swing q_max that normalises it, and the current
noise that .noise gives at the cycle's bias points x_k, a white level S_w(x_k) in A²/Hz and a flicker coefficient
K(x_k) in A² (PSD K / f). Between bias points the noise is interpolated linearly around the cycle. With N equal
copies of a source, the free-running excess phase has the one-sided PSD

    S_φ(f) = (W + F / f) / (2π f)²
    W = Σ N ⟨Γ(x)² S_w(x)⟩ / q_max²
    F = Σ N ⟨Γ(x) √K(x)⟩² / q_max²

where ⟨ ⟩ is the mean over the cycle. White noise reaches the phase through the whole ISF, weighted by where in the
cycle the device is noisy. Flicker noise reaches it only through the mean of the effective ISF, which is why a
symmetric waveform hides it. L(f) = S_φ(f) / 2. The time runs carry only the white part, as a random walk of the DCO
edges with

    σ_c = √(W Tref / 2) / (2π f0)

per reference cycle (3.3 ps for −95 dBc/Hz at 1 MHz from 756.25 MHz). The flicker part enters the jitter estimate
only. `tests/test_jitter.py` checks W and F against hand results for stationary, modulated and odd ISFs.

The file format (`tests/cases/model_noise_synthetic.txt`) is one `source NAME COUNT Q_MAX_C` line for each source,
then `isf N REAL IMAG` for every coefficient from n = 0 and `bias PHASE_RAD WHITE_A2_HZ FLICKER_A2` for every bias
point. The synthetic case has a stage source (eight copies, four harmonics, eight bias points) and a starving source
(four copies, stationary), made up to give −94.2 dBc/Hz at 1 MHz with a flicker corner of 254 kHz. `scripts/model_cases.py` writes both
synthetic files. The INL format
(`tests/cases/model_inl_synthetic.txt`) is `inl_ps CODE VALUE` for each of the 32 codes. The synthetic INL is a sine
of 8 ps peak.

## DCO noise measurement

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
fails when the fit, with S_w and K held non-negative, misses a point by more than 50% or finds no white level.

### Development runs of the noise decks

These runs of `benches/dco_noise.py` alone (2026-12-23, before the model bench existed) used the corners' header and cell netlists as the sign-off hands them to a command bench, the channel's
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
microampere at cs. The devices behind that noise and the fix are in `doc/failures/dco_bias_noise.md`. With this
noise the loop model's tracking tones did not cross −3 dB within their grid, and the model stopped; it now prints the
fit's figures and leaves the tones' own unset.

### Limits

- A device between two held nodes (an inverter's PMOS between top0 and a phase, for example) puts one current into
  both holders, with opposite signs. The model takes the sources as uncorrelated, so the two contributions add in
  power.
- The ISF of vp and vn is its mean alone. At slow the first harmonic of vp's ISF was about 7% of the mean.
- The ISF comes from one transient at the channel's band and code. Noise outside the kit's models (substrate,
  supply and the bias cell's reference) is not included.

## Jitter

Jitter is integrated from 10 kHz to 25 MHz at 756.25 MHz, in seconds of the DCO clock's edges, with H from the fit at
the channel's own code. The sources are the following.

| Source | Output PSD |
|---|---|
| DCO | S_φ(f) / (2π f0)² × \|1 − H\|² |
| Reference | 2 × 10^(−140/10) / (2π × 50 MHz)² × \|H\|² |
| Detector noise | 2 σ_d² Tref × \|H\|² |
| INL | the lines of the channel's code pattern, each × \|H\|² |
| Limit cycle and ΔΣ | from a time run of 131,072 cycles, below |

The time run carries the DCO's white noise, the detector's noise and offset, the INL, the ΔΣ and the adaptation's
perturbation. Its own quantisation is split three ways. The detector's decision s = sign(x) is K x + q with
K = 0.8 / σ_x, and q reaches the output as a timing error q / K through H. The DAC code less the filter's command
(the ΔΣ's error) and the perturbation are frequency steps of K_DCO each cycle, which add up through 1 / (1 − z⁻¹) and
reach the output through 1 − H. Each PSD comes from the recorded series by Welch's method. The tests check the sign
part against a Gaussian error (variance 1 − 2/π), the ΔΣ part against a white step, the detector's H against a
time run of the linear loop, and the reference floor against an equal white noise.

## Spur

The spur is the sideband of the DCO clock's own timing at 6.25 MHz in the time run at 15.125, with the INL taken out
of each fdiv edge, over a whole number of periods:

    spur = 20 log10(π f0 A)

where A is the peak timing error at that frequency. It is taken from the time run, not from the linear loop, because
an INL pattern as large as the detector's noise is answered a few dB above what H predicts (−51.3 dBc against
−54.0 dBc for 8 ps at tt in `tests/test_estimate.py`).

## Relock

A channel change is modelled as the logic makes it. The loop tracks at 15.125 for 37 cycles while the trim moves the
preset from the integral (Gain trim, step 6), the new N.f takes effect at the next count, the filter is held at the
preset for 5 cycles, and the loop acquires and shifts gear on its own rule, with the counter running throughout. The
preset is moved 5 LSB either way before it is loaded. The relock time is from the write to the end of the first
16-cycle window after which every window's worst phase error stays within 100 ps. A change whose preset falls
outside the preset window goes back to the band search with the counter reset, which is not a relock within the
band, and is reported but not modelled.

## Cold start

At cold start the counter is released from a `ref_d` flop and starts on the next interpolator edge, so the first
fdiv edge comes the release delay after the reference edge and up to one DCO period more (`doc/logic.md`, Sequence).
The model bench measures the release delay at its corner as the detector deck's `ref_d` delay plus the counter deck's
clk to fdiv delay, with 0.5 ns for the release flop and kit buffer (an estimate) and the counter's 250 ps of reset
lead (`model.plant.release_delay`). The model starts from the trimmed preset with fdiv that late, the wait swept over
one period in 9 steps, the last just short of a whole period, at 12.0, 15.125 and 16.0, and runs 8192 cycles with
the DCO's noise. A start holds when the filter tracks and the phase error stays within a quarter of the reference
period over the last 2048 cycles, and `cold_start_slips` counts the starts that do not (project row
cold_start_model). It also reports the start that settles last by the same rule as relock, with its shift cycle and
its worst error after the shift.

## Drift room

For every channel from 600 to 800 MHz on a 3.125 MHz grid, the model calibrates on the band table, finds the code at
which the kept band runs at the channel, and takes the drift as

    drift = pushing × 10% / k(code),   k = (f(c + 4) − f(c − 4)) / (8 f(c))

the whole supply span of 1.71 to 1.89 V in LSB at that code's own gain, because calibration may run at either end.
The room is min(code, 1023 − code) less the drift, and less any extra drift that you give for temperature and
mismatch (`--extra-drift-lsb`). A channel that cannot be calibrated counts as −∞. The trim keeps the band whose
preset lies in its preset window (188 to 835 unless you give `--window`), so the room depends on that register as
much as on the band overlap.

## Model bench figures

These figures come from `signoff sim signoff/pll.toml model -j 3` on the working tree after commit f72b748
(2026-12-23), on the schematic netlists with estimated wire loads, and the clean-clone CI run of dd45f24 repeated
every one of them (1705, 1172 and 1124 s at tt, slow and fast there). Each corner took 699 to 789 s with the three
corners side by side, the model itself 73 to 76 s of it. Jitter is an estimate from simulated sensitivities and
device noise.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band and code at the channel (dco deck) | 4, 377 | 1, 248 | 11, 525 |
| Pushing (%/%) | 0.323 | 0.348 | 0.321 |
| INL at the channel, worst (ps) | 2.77 | 1.71 | 5.10 |
| Detector offset (ps) | −1.58 | −4.66 | +2.89 |
| DCO phase noise at 1 MHz (dBc/Hz) | −76.4 | −77.4 | −76.0 |
| DCO flicker corner (kHz) | 1776 | 1161 | 2783 |
| Bandwidth, least to most (MHz) | 0.326 to 0.399 | 0.342 to 0.402 | 0.388 to 0.516 |
| `peaking_db` | 2.37 | 2.26 | 2.00 |
| `jitter_ps` | 184.17 | 159.71 | 184.38 |
| `spur_dbc` | −77.87 | −77.34 | −82.20 |
| `relock_us` | 82.66, not settled | 82.66, not settled | 82.66, not settled |
| `cold_start_us` | 30.0, not settled | 30.0, not settled | 30.0, not settled |
| `drift_room_lsb` | 214.16 | 84.94 | 67.99 |

The cold-start figures of the present design come from `signoff sim signoff/pll.toml model --corner C` at each
corner, the three run side by side on 2026-12-24 (789, 740 and 900 s) on the working tree that became commit ce3d878,
with the counter's release where the core puts fdiv and the filter's overshoot rules.

| Figure | tt | slow | fast |
|---|---|---|---|
| First fdiv edge after the reference edge, before the wait for an interpolator edge (ns) | 4.98 | 6.36 | 3.89 |
| Shift cycles of the 27 cold starts | 524 to 845 | 598 to 1102 | 470 to 881 |
| `cold_start_slips` | 0 | 0 | 0 |
| `cold_start_us` | 163.84, not settled | 163.84, not settled | 163.84, not settled |
| Worst error after the shift of the start that settles last (ps) | 748 | 1668 | 604 |

The other figures of those runs read: bandwidth 0.341 to 0.393, 0.353 to 0.411 and
0.397 to 0.502 MHz, peaking 2.27, 2.19 and 1.96 dB, jitter 192.76, 159.94 and 188.02 ps, spur −77.87, −82.05 and
−77.49 dBc, and the same drift room.

The DCO's own noise decides every dynamic figure. At about −77 dBc/Hz at 1 MHz, with 15 to 17 ps of white frequency
noise a reference cycle and a flicker corner above 1 MHz, the detector sees about 135 ps rms. Gain adaptation raises
KP 1.8 to 2.6 times over the trimmed value, yet the loop settles near 0.4 MHz with about 2 dB of peaking, and no
channel change or cold start meets the settling rule (every 16-cycle window within 100 ps) within its run. The
figures printed for relock and cold start are then the runs' lengths, as floors. The noise decks trace 14 dB of the
DCO's noise to the current into vp, the gate line of the heads, which the DAC's reference diode and the bias cell
set (`doc/failures/dco_bias_noise.md`). With the vp and vn sources left out of the same slow inputs, the model gives
0.638 MHz, 1.27 dB and 17.4 ps.

At slow the estimate compares with the plan's budget as follows.

| Source, slow | Budget (ps) | Model bench (ps) |
|---|---|---|
| DCO, shaped by the loop | 8 | 157.75 |
| Interpolator INL and detector noise | 3 | 0.16 (INL 0.00, detector 0.16) |
| Limit cycle and ΔΣ | 3 | 24.91 (sign 23.61, ΔΣ 1.34, perturbation 7.70) |
| Reference floor | 1 | 0.35 |
| Sum in quadrature | 9.1 | 159.71 |

The limit cycle's sign part grows with the detector's rms error, so it follows the DCO's noise as well. The spur
stays far below its limit because the codes that 15.125 visits (every fourth) lie within 0.31, 0.56 and 1.00 ps of
each other at tt, slow and fast.

The drift room is least at fast on 600 MHz (band 15, code 182.3, drift 114.3 LSB) and at slow on 753.125 MHz (band
2, code 742.8, drift 195.2 LSB). It counts the supply drift that each corner's own pushing gives, at the corners
themselves. The crossing with the most pushing (slow, −40 C, 1.71 V, 0.747 %/% in the dco bench) is not run by the
model bench, and temperature and mismatch are not counted. The fault `dco_heads_minimum_length` (the four heads at
0.15 µm) doubles the pushing at slow, and in a run of the model bench on the patched schematic (2026-12-23) the row
read −88.69, −191.22 and −1024 LSB at tt, slow and fast, the last because no band then reaches 600 MHz at fast. It
passed as a fault in the clean-clone CI run of dd45f24, but its rerun of the model bench at three corners took most of
the 1228 s of fault reruns, so it is kept out of CI until the model bench is shorter (`doc/ci_times.md`).

`make model-plots` draws the output phase noise by source and the jitter transfer at slow from the typed inputs of
this run (`tests/cases/model_bench_slow_*.txt`), with `scripts/model_figures.py` as the generator:

![Output phase noise by source at slow](img/model_phase_noise.png)

![Jitter transfer at slow](img/model_transfer.png)

## Figures on the typed tables with synthetic noise

Before the model bench existed, these runs used the band tables of the dco bench from the clean-clone CI run of
67d92d9, the pushing that the dco bench read at each corner (0.322, 0.343 and 0.321 %/%), the synthetic DCO noise and
INL, 1 ps of detector noise and no offset. The cold starts take the logic bench's release delay of each corner (4.99,
6.37 and 3.91 ns, `--release-ns`). The figures come from `scripts/model_figures.py` with the default lengths on
2026-12-24. They are not the design's figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| Bandwidth, least to most (MHz) | 0.758 to 0.901 | 0.726 to 0.872 | 0.744 to 0.902 |
| `bw_mhz` | 0.758 | 0.726 | 0.744 |
| `peaking_db` | 1.09 | 1.13 | 1.14 |
| `jitter_ps` | 11.05 | 12.00 | 10.51 |
| `spur_dbc` | −51.44 | −51.33 | −50.18 |
| `relock_us` | never (14.5, −5 LSB) | 8.76 | 17.08 (14.5, −5 LSB) |
| `cold_start_us` | 11.90 | 13.02 | 10.64 |
| `cold_start_slips` | 0 | 0 | 0 |
| `drift_room_lsb` | 214.4 | 87.8 | 67.9 |

At slow the estimate compares with the plan's budget as follows. The DCO line follows the synthetic noise, which was
made up near −94 dBc/Hz at 1 MHz, so it says nothing about the ring until the ISF and .noise runs exist.

| Source, slow | Budget (ps) | Model (ps) |
|---|---|---|
| DCO, shaped by the loop | 8 | 11.58 |
| Interpolator INL and detector noise | 3 | 0.54 (0.49 and 0.21) |
| Limit cycle and ΔΣ | 3 | 3.08 (sign 2.14, ΔΣ 1.37, perturbation 1.74) |
| Reference floor | 1 | 0.46 |
| Sum in quadrature | 9.1 | 12.00 |

With the noise scaled and the accumulator released from 0x400 as well as 0 (slow, the same inputs,
`--noise-scales 0.5 1 2 --acc-starts 0 0x400`, 60 points in 7.2 minutes on 2026-12-23, before the filter's overshoot
rules), the bandwidth leaves the window on the
off-grid channels. The loop gain that adaptation settles on does not give the bandwidth that its goal stands for
when the truncation pattern, rather than noise, sets the detector's error.

| Noise | Bandwidth (MHz) | Least at | Peaking, most (dB) |
|---|---|---|---|
| ×0.5 | 0.540 to 0.913 | 15.140625, code 511.5, accumulator 0x400 | 1.48 |
| ×1 | 0.771 to 0.903 | 16.0, code 503.5 | 1.10 |
| ×2 | 0.615 to 0.881 | 15.1328125, code 503.5, accumulator 0x400 | 1.31 |

The limit cycle is the line to watch once the DCO's noise is measured. The adaptation's perturbation of KP / 2
costs about as much as the ΔΣ, and the three parts together already fill the budget's 3 ps.

The step from 15.125 to 14.5 with the preset 5 LSB low is the hardest change. The trim moves the preset along a
straight line, which leaves it 7.6 LSB below the code that the curved DCO needs at tt, so acquisition starts 12.6 LSB
off, at about 60 ps a cycle, near the acquisition gear's pull-in limit. At tt the phase wraps round the reference
period during the first swing and the loop slips for the whole run (4096 cycles), and at fast the same step settles
after 17.08 µs (`doc/loop.md`, Overshoot). At slow the step to 14.5 leaves the preset window and goes through the band
search, so the row there rests on 15.375 alone. The other in-band changes settle in 2.0 to 8.8 µs, against the
stretch row's 10 µs.

The drift room is least at slow on 753.125 MHz (band 2, code 742.9, 192 LSB of drift) and at fast on 600 MHz, where
band 15 locks at code 182 with a preset of 184, below the preset window, because no slower band exists.

## Limits of the model

- The DCO is its static code curve. The loop bench found the DCO 0.1 to 0.2 LSB faster when the code moves every
  cycle, which the model does not carry yet.
- Flicker frequency noise enters the jitter estimate but not the time runs, so the detector's rms error, and with it
  the limit cycle, lacks the DCO's wander below about 250 kHz.
- The DAC moves 5 ns into the cycle. The kick of a DAC step and the DAC's settling are not modelled.
- The drift room counts supply drift and a fixed extra. Temperature and mismatch wait for their own bench figures.
- A channel change that leaves the band is not modelled.
- The sign detector compresses its answer to an INL pattern as large as its own noise. Twice the synthetic INL of
  `tests/test_estimate.py` raised the spur by 2.8 to 5.2 dB over seeds 1 to 6 on the tt table, not the 6 dB of a
  linear loop, and that test keeps the case as a listed miss (2026-12-24).
