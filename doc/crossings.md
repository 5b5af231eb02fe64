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
benches (counter, div8, bbpd and cml2cmos), and `--jobs 1` runs one at a time.

The dco bench at these four corners, run by `make crossings` on 2026-12-21 on the working tree at commit d5fee3e (two
runs at a time, with eight to ten simulations on the eight cores), printed:

| Figure | Limit | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_cold | ff_rc_high_hot |
|---|---|---|---|---|---|
| f_min_mhz | max 600 MHz | 464.2, met | 515.7, met | 422.3, met | 436.0, met |
| f_max_mhz | min 800 MHz | 998.4, met | 1186, met | 1026, met | 1094, met |
| overlap_pct | min 40 % | 51.77, met | 41.58, met | 63.35, met | 55.53, met |
| pushing_pct_per_pct, stretch | max 0.3 %/% | 1.293, missed | 0.523, missed | 0.599, missed | 0.250, met |
| Band and code for 756.25 MHz | | 4, 427.9 | 7, 456.8 | 4, 611.0 | 4, 341.5 |
| run_seconds | | 309.0 | 301.8 | 318.6 | 304.2 |

The range and the overlap hold at all four. The overlap at ss_rc_low_hot (41.58%) is the least of any run: the low
resistors raise the bias current, the DAC span of band 0 shrinks to 11.7% as the heads starve less, and the NMOS bank's
first step stays at 7.1%. Pushing is highest at ss_rc_low_cold, where the ring's PMOS have the least headroom. The
counter, div8, bbpd and cml2cmos benches were not run at these corners.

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

## First-cut misses and their fixes

The first cut's DCO range misses followed the bias cell, a beta multiplier whose output moved from 10.7 to 26.6 uA
over these four crossings (11.6 to 38 uA over all twelve supply and temperature ends), and the DCO's MIM band bank,
which moved with the cap corner. At slow_cold the range was 187.6 to 628.6 MHz, and at fast_hot_low band 15 stayed at
693.1 MHz (803.8 MHz at 1.89 V). The bias cell is now a Vgs/R reference (doc/bias.md), which holds within 5% over
supply and temperature at each corner, and the bank is made of NMOS capacitors (doc/dco.md). At the same crossings
the DCO now reads 846.8 MHz for f_max at slow, -40 C, 1.71 V and 543.5 MHz for f_min at fast, 125 C, 1.71 V.
The pushing row, a stretch row, is still missed at every corner and crossing.
