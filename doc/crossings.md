# Corner crossings

The three sign-off corners move process, supply, temperature and the passives together. The specification's ranges
(1.71 to 1.89 V, -40 to 125 C) also allow corners in which they pull against each other. For the DCO the supply and
temperature ends at each corner are project rows run by CI (range_low_pvt, range_high_pvt and band_overlap_pvt in
signoff/pll.toml, 12 runs of the dco bench, listed in doc/dco.md). The crossings in which the passives move against
the transistors are run outside CI by a make target, whose results are recorded below, failures too.

## Passives against transistors

`make crossings` writes a private configuration `build/dev_crossings.toml` from signoff/pll.toml, without its `include`
line, so that none of the locked corners or rows apply. It copies `kind`, `kit` and the `[models]` entry from the
limits file, keeps `[library]`, `[spice]` and the bench entries it runs, allows each run twice the bench's CI time,
and adds these four corners:

| Corner | Process | Supply | Temperature | Resistors and capacitors | Hurts |
|---|---|---|---|---|---|
| ss_rc_low_cold | ss | 1.71 V | -40 C | low | f_max, and pushing through headroom |
| ss_rc_low_hot | ss | 1.89 V | 125 C | low | f_min, with the largest bias current at ss |
| ff_rc_high_cold | ff | 1.71 V | -40 C | high | f_max, with the least bias current at ff |
| ff_rc_high_hot | ff | 1.89 V | 125 C | high | f_min, with the fastest devices |

It then runs the dco bench at each corner in its own folder, `build/signoff/dev_crossings.dco.CORNER`, two at a time,
and prints each run's figure line. `make crossings CROSSINGS_BENCHES="--bench dco --bench counter"` adds the other
benches (counter, div8, bbpd, bbpd_core and cml2cmos), and `--jobs 1` runs one at a time. The detector's figures
at these corners are in doc/bbpd.md.

The present DCO (doc/dco.md) with the Vgs/R bias cell was run by `make crossings` on 2026-12-22 on the working tree
after commit 878c235, two runs at a time beside three other simulations, and printed:

| Figure | Limit | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_cold | ff_rc_high_hot |
|---|---|---|---|---|---|
| f_min_mhz | max 600 MHz | 473.4, met | 533.9, met | 304.4, met | 328.3, met |
| f_max_mhz | min 800 MHz | 1106, met | 1259, met | 1093, met | 1128, met |
| overlap_pct | min 40 % | 65.05, met | 64.22, met | 58.62, met | 56.17, met |
| pushing_pct_per_pct, stretch | max 0.3 %/% | 1.206, missed | 0.389, missed | 0.377, missed | 0.101, met |
| dnl_lsb | within 0.5 LSB | +0.447, met | -0.067, met | +0.054, met | -0.439, met |
| Band and code for 756.25 MHz | | 6, 576.1 | 8, 426.6 | 2, 348.6 | 3, 491.0 |
| K_DCO there (ppm an LSB) | | 158.8 | 214.2 | 275.1 | 248.6 |
| run_seconds | | 213.7 | 220.0 | 211.6 | 194.0 |

The range, the 40% overlap of the project rows and the DNL hold at all four. The DNL is closest to its limit at
ss_rc_low_cold and ff_rc_high_hot, the same ends of temperature as in the supply and temperature crossings, and the
pushing is highest at ss_rc_low_cold, where the bias current is highest and the supply lowest.

Earlier the target was run on the NMOS capacitor bank that was tried, with the first cut's bias cell and DAC, by `make
crossings CROSSINGS_BENCHES="--jobs 1"` on 2026-12-21 on the working tree of commit aebeb46 (one run at a time, with six
to ten other simulations on the eight cores), and printed:

| Figure | Limit | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_cold | ff_rc_high_hot |
|---|---|---|---|---|---|
| f_min_mhz | max 600 MHz | 383.7, met | 640.2, missed | 292.4, met | 567.7, met |
| f_max_mhz | min 800 MHz | 864.2, met | 1349, met | 738.2, missed | 1352, met |
| overlap_pct | min 40 % | 60.55, met | 15.86, missed | 68.86, met | 48.56, met |
| pushing_pct_per_pct, stretch | max 0.3 %/% | 2.375, missed | 1.523, missed | 0.925, missed | 0.653, missed |
| dnl_lsb | within 0.5 LSB | -1.246, missed | -2.094, missed | -0.680, missed | -0.829, missed |
| Band and code for 756.25 MHz | | 1, 462.6 | 12, 653.8 | none | 10, 639.9 |
| run_seconds | | 296.3 | 194.5 | 167.9 | 175.4 |

The beta multiplier's current follows the resistor corner and the temperature, so with that bank the range misses at both
ss_rc_low_hot (band 15 at code 0 stays at 640.2 MHz) and ff_rc_high_cold (band 0 at code 1023 reaches only
738.2 MHz, and no band reaches the channel). At ss_rc_low_hot the high current also starves the heads less, so the DAC
span of the fast bands shrinks and the overlap falls to 15.86%. The counter, div8, bbpd and cml2cmos benches were not
run at these corners.

## Results with the Vgs/R bias cell

The Vgs/R bias cell (doc/bias.md, Vgs/R reference tried) with the same NMOS capacitor bank held the range and the
overlap at all four corners. It was not adopted, because its output settles too slowly for the loop bench
(doc/failures/bias_vgs_settling.md). The dco bench, run by `make crossings` on 2026-12-21 on the working tree at commit
d5fee3e (two runs at a time, with eight to ten simulations on the eight cores), printed:

| Figure | Limit | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_cold | ff_rc_high_hot |
|---|---|---|---|---|---|
| f_min_mhz | max 600 MHz | 464.2, met | 515.7, met | 422.3, met | 436.0, met |
| f_max_mhz | min 800 MHz | 998.4, met | 1186, met | 1026, met | 1094, met |
| overlap_pct | min 40 % | 51.77, met | 41.58, met | 63.35, met | 55.53, met |
| pushing_pct_per_pct, stretch | max 0.3 %/% | 1.293, missed | 0.523, missed | 0.599, missed | 0.250, met |
| Band and code for 756.25 MHz | | 4, 427.9 | 7, 456.8 | 4, 611.0 | 4, 341.5 |
| run_seconds | | 309.0 | 301.8 | 318.6 | 304.2 |

The output converter's own bench, which takes its bias from the bias cell, read an output duty of 50.88% at tt,
53.25% at slow and 48.13% at fast with the Vgs/R bias cell (`signoff sim` with a private copy of its bench entry that
allows 4 minutes, same date and tree), against 50.8%, 52.9% and 48.1% with the first cut.

## Results of the first cut

These runs were made by hand on the first-cut netlists, before the bias cell and the DCO's band bank changed, at four
corners: slow_cold (ss, 1.71 V, -40 C, RC high), fast_hot_low (ff, 1.71 V, 125 C, RC low), slow_rc_low (ss, 1.71 V,
125 C, RC low) and fast_rc_high (ff, 1.89 V, -40 C, RC high). Every value below was printed by the named bench in
the run `build/dev_crossings.toml BENCH --corner CORNER` on the schematic netlists, on 2026-12-20 on the working tree
after 32b5e77, one run a crossing. The dco rows are superseded by the rows of doc/dco.md and the section above, and
the other benches have not been run again. The detector runs carry no mismatch, so its column is the nominal offset
only (the row itself asks for ten mismatch samples). A counter or divider figure at the top of its bench's sweep (2000
and 4000 MHz) means that the block still counted right at the highest frequency tried.

| Bench | Row (figure) | Limit | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|---|
| dco | range_low (f_min_mhz) | max 600 MHz | 187.6, met | 693.1, missed | 556.7, met | 234.8, met |
| dco | range_high (f_max_mhz) | min 800 MHz | 628.6, missed | 1499, met | 1162, met | 829.5, met |
| dco | band_overlap (overlap_pct) | min 10 % | 43.21, met | 35.45, met | 34.47, met | 42.87, met |
| dco | pushing (pushing_pct_per_pct), stretch | max 0.3 %/% | 1.365, missed | 1.618, missed | 1.952, missed | 0.978, missed |
| counter | counter_speed (fmax_mhz) | min 1000 MHz | 1700, met | 2000, met | 2000, met | 2000, met |
| div8 | monitor_prescaler_speed (fmax_mhz) | min 1500 MHz | 3800, met | 4000, met | 4000, met | 4000, met |
| bbpd | detector_offset (offset_ps), nominal | max 20 ps | 1.07, met | 3.27, met | 2.28, met | 6.25, met |
| cml2cmos | output_duty (duty_pct) | 45 to 55 % | 53.29, met | 50.79, met | 51.76, met | 48.68, met |

The DCO bench took 128, 121, 109 and 119 s (run_seconds) at the four crossings, with six to eight other simulations
on the eight cores. It also ran at two more crossings on the same day and working tree:

| Figure | Limit | ss, 1.71 V, -40 C, RC low | ff, 1.89 V, 125 C, RC low |
|---|---|---|---|
| f_min_mhz | max 600 MHz | 374.8, met | 803.8, missed |
| f_max_mhz | min 800 MHz | 876.6, met | 1719, met |
| overlap_pct | min 10 % | 59.74, met | 34.28, met |
| pushing_pct_per_pct, stretch | max 0.3 %/% | 2.519, missed | 1.256, missed |
| run_seconds | | 125 | 174 |

The earlier dco figures of these crossings came from older netlists. The earlier bench, run again on the present ones
at fast_hot_low and fast_rc_high, reads the same f_min as the present bench (693.1 and 234.8 MHz).

The counter also kept `fdiv` high for 45.8 to 45.9% of the count and raised `load` 3.22 to 3.35 clock periods after
`fdiv` at all four corners. The detector had no sign error at 2 and 5 ns of skew, `early` was valid 0.77 to 1.34 ns
after the reference edge, and `ref_d` lagged by 2.83 to 5.11 ns.

## First-cut misses

The first cut's DCO range misses followed the bias cell, a beta multiplier whose output moved from 10.7 to 26.6 uA
over these four crossings (11.6 to 38 uA over all twelve supply and temperature ends), and the DCO's MIM band bank,
which moved with the cap corner. At slow_cold the range was 187.6 to 628.6 MHz, and at fast_hot_low band 15 stayed at
693.1 MHz (803.8 MHz at 1.89 V). The Vgs/R bias cell and the present DCO mend them at every crossing run, above and in the supply and temperature
crossings of doc/dco.md. The pushing row, a stretch row, is still missed at most corners and crossings.
