# DCO noise: three redesigns measured at slow

The DCO's noise at 1 MHz from 756 MHz was −77.4 dBc/Hz at slow, 14 dB of it from the noise current into vp (DCO noise
set by its DAC and bias chain). Three redesigns of the DCO and the bias cell's DCO output were measured at slow, 1.71
V and 125 C, on the schematic netlists. None of them meets every row of the plan, so none is in the product's
schematics yet; each was kept as a commit of its own outside the product's history. Phase noise and jitter below are estimates from simulated sensitivities and device noise.

## What was changed

Attempt 1 keeps the ring and redraws its bias. The DAC, the head diode MPD, its copy MPM and the tail diode MND are
drawn at six times the units, and the bias cell's DCO output (MPD, MCD) gives 120 µA instead of 20 µA, so every mirror
runs at the same current density and the heads copy MPD 1:1. The gate line of the DAC's units is split from the
reference diode MDIODE by RF, an xhigh poly resistor of about 13 MΩ. Its low-pass is formed by the units' own gates.
MBYP shorts RF while kick is high. Kick is held at vdd by MKP while en is low and is pulled down by MKN (L 8 µm) into
CK (0.3 pF) once en is asserted, so the bypass opens a few tens of ns after the enable.

Attempt 2 doubles the ring. Every stage device and bank switch has twice the units and every bank capacitor twice the
MIM units. The heads and tails are drawn at L 0.6 µm and W 4 µm with 72 units each, the DAC and the three diodes at
twelve times the original units, and the bias cell gives 240 µA. The code units MC5 to MC7 and MU1 to MU3 are moved
back to the diode's gate line, because a code step on a unit whose gate sits behind RF kicks the filtered line and the
kick stays for microseconds.

Attempt 3 is attempt 2 with the bank back at its original size and with MBASE alone on the filtered line.

## Results

Every figure comes from a development run of 2026-12-23 at slow, named in the last column. The band table, DNL and
pushing come from the dco deck, run as the model bench's `measure_table` runs it. The noise sources come from
`benches/dco_noise.py` at the channel, the loop figures from `scripts/model_figures.py --quick` on that band table,
the slow INL file and an offset of −4.66 ps. Attempt 1's loop figures use its own table, which the filtered line
distorts (see below). Start-up is the frequency in 20 ns windows after the enable, at the channel, with the loads of
the noise decks. Power is the DCO's own supply current at the channel times 1.71 V.

| Attempt | Change | Phase noise at 1 MHz (dBc/Hz) | Jitter (ps) | Bandwidth (MHz) | Peaking (dB) | Range at code 0 and 1023 (MHz), overlap | Worst carry DNL (LSB) | Pushing (%/%) | Start-up, within 0.2% | DCO power (mW) | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Before | as in the product | −77.4 | 159.71 | 0.342 to 0.402 | 2.26 | 294.1 to 952.8, 51.4% | 0.097 | 0.348 | 80 ns | 1.74 | model bench, dconoise_base |
| 1 | DAC and mirrors ×6, 1:1 heads, filtered DAC gate line | −87.3 | 29.49 | 0.507 to 0.784 | 1.56 | 293.4 to 1029.1, 67.6% | 0.082 | 0.774 | 100 ns | 3.34 | dconoise_a1 |
| 2 | ring ×2, long heads and tails, DAC and mirrors ×12, code units unfiltered | −92.9 | 14.94 | 0.560 to 1.113 | 1.48 | 350.2 to 1293.6, 15.6% | 0.703 | 0.862 | 140 ns | 7.29 | dconoise_a2 |
| 3 | attempt 2 with the original bank, MBASE alone filtered | −92.6 | 13.87 | 0.630 to 0.944 | 1.35 | 623.7 to 1475.6, 45.3% | 0.085 | 0.855 | 120 ns | 7.21 | dconoise_a3 |

The figures before the change are the model bench's at slow (Loop model at a corner, Model bench figures; the
clean-clone CI run of dd45f24 gave the same figures), with the start-up and power of the product's netlist in the
run `dconoise_base`. Attempt 1's start-up and power are at band 1, code
248, where its noise was measured. At the channel that its table gives (band 2, code 512) it also settles within 100
ns and draws 3.49 mW.

The phase noise splits by source as follows (dBc/Hz at 1 MHz, from the project's phase noise model on each noise
file). The column before the change is from the model bench's slow noise file, `tests/cases/model_bench_slow_noise.txt`.

| Source | Before | 1 | 2 | 3 |
|---|---|---|---|---|
| stage | −93.9 | −94.7 | −100.1 | −100.8 |
| tail | −94.3 | −96.5 | −100.3 | −101.1 |
| head | −104.5 | −105.2 | −110.3 | −110.8 |
| bias_p (vp) | −78.2 | −90.4 | −95.7 | −94.8 |
| bias_n (vn) | −86.7 | −94.6 | −104.0 | −103.5 |

## Reading

Attempt 3 comes nearest. It meets the noise target (−92.6 dBc/Hz against −92.4), the overlap and the DNL, and it
misses the range at the lowest band by 23.7 MHz, the start-up by about 20 ns and the pushing by a factor of about 2.5
against the product's netlist.

Six times the DAC current with the filtered gate line took 12 dB from vp and 8 dB from vn, as the device breakdown
predicted, and left the ring's own devices on top. The doubled ring of attempt 2, with its longer tails, took about 6
dB from the stage and tail sources. The noise target of −92.4 dBc/Hz needs both. Attempts 2 and 3 draw about 5.5 mW
more than the product's netlist, inside the 17 mW that the plan's power budget leaves.

The filtered gate line has its costs. RF is so large that the line behaves as a held voltage, so any charge on it
stays. In attempt 1 the code units' gates sat on it, and the dco deck's code steps moved the whole table by about 5%
against the same DCO run at a fixed code (band 2 at code 512 read 756 MHz in the table and 719.6 MHz at a fixed code).
The channel for the noise run of attempt 1 was therefore taken at band 1, code 248, where the fixed-code run gives 756
MHz. In attempt 2 the bit-5 carry lost 0.61 LSB against the low bits, which are fed from the PMOS line of MCB on the
filtered side, and attempt 3 with MBASE alone behind RF brought the DNL back to 0.085 LSB. Pushing rose from 0.35 to
about 0.8 %/% in every attempt, and the slow tail of the start-up, which the product's netlist also has (80 ns to within
0.2%), grew to 100 to 140 ns. Neither was traced to its cause. A smaller RF with a MOS capacitor on ibf was not tried,
because by estimate the capacitor needs more charge at start-up than the bias cell's current gives within 100 ns.

Doubling the ring with the bank doubled lowered the overlap to 15.6%, because the fixed loads of the phases are a
smaller share of the node and each bank step grows against the DAC's span. With the original bank (attempt 3) the
overlap is 45.3% but the lowest band reaches only 623.7 MHz at code 0, above the 600 MHz that the plan asks.

## Next steps, not run

A bank unit between attempt 2's and attempt 3's, or a larger code span against MBASE, should bring the lowest band
below 600 MHz while the overlap stays above 40%. The pushing and the start-up tail need a deck that steps the supply
and the enable with ibf, kick and vcas probed.

## Not run

Only slow was run, on the schematic netlists with the corner files that the sign-off hands a command bench, and not
through the sign-off. tt, fast, the PVT rows, the DAC step settling after a single code change, the loop bench and the
full model settings were not run. Each run was set up by a script that sets the variables a command bench gets
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD 1.71, SIGNOFF_CORNER slow) and calls `model.measure_table`,
`dco_noise.measure_noise` and `scripts/model_figures.py`. To repeat an attempt, you apply its change to xschem/dco.sch and xschem/bias.sch as described above, build the
netlists with `make build/xschem/dco.spice build/xschem/bias.spice`, put those two cells in place of the old ones in
the slow corner's netlist and make the same calls. The power of the bias cell's DCO output (120 µA in attempt 1, 240
µA in attempts 2 and 3) is not included in the DCO power.
