# Corner crossings

The three sign-off corners move process, supply, temperature and the passives together. The specification's ranges
(1.71 to 1.89 V, -40 to 125 C) also allow corners in which they pull against each other, and every block's shortest
testbench is run once at four of them before the corners count as closed. These runs are made by hand and are not
part of CI. The interpolator's bench is not part of this set, and the bias cell has no bench of its own in the
configuration.

The four corners are these:

- slow_cold: ss, 1.71 V, -40 C, resistors and MIM caps high
- fast_hot_low: ff, 1.71 V, 125 C, resistors and MIM caps low
- slow_rc_low: ss, 1.71 V, 125 C, resistors and MIM caps low
- fast_rc_high: ff, 1.89 V, -40 C, resistors and MIM caps high

To repeat them, you write a private configuration `build/dev_crossings.toml` from signoff/pll.toml. Leave out its
`include` line, so that none of the locked corners or rows apply, and copy `kind`, `kit` and the `[models]` entry from
the limits file instead. Keep `[library]`, `[spice]` and the `[[bench]]` entries of dco, counter, div8, bbpd and
cml2cmos, and add the four corners above as `[[corner]]` entries. No `[[spec]]` row is needed. Netlist with
`make netlists` and then run each bench at each corner into its own folder, at most two at a time:

```
signoff sim build/dev_crossings.toml dco --corner slow_cold --out build/signoff/dev_crossings.dco.slow_cold -j 1
```

## Results

Every value below was printed by the named bench in the run `build/dev_crossings.toml BENCH --corner CORNER` on the
schematic netlists. The dco rows come from the present DCO bench, run in that way on 2026-12-20 on the working tree
after 32b5e77, one run a crossing. The detector runs carry no mismatch, so its column is the nominal offset only (the
row itself asks for ten mismatch samples). A counter or divider figure at the top of its bench's sweep (2000 and
4000 MHz) means that the block still counted right at the highest frequency tried.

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

## Misses

The DCO range misses follow the bias cell, whose output moves with resistance and temperature. In a scratch transient
testbench with a 2/1 um NMOS diode as load, `ibias_dco` is 10.9 uA at slow_cold, 10.7 uA at fast_rc_high, 25.4 uA at slow_rc_low and 26.6 uA at
fast_hot_low, against 20 uA at the sign-off corners. The DCO mirrors its starving current from that pin, so its range
moves with it. No circuit has been changed for these results, and each miss below stays listed until the DCO or the
bias cell is mended and the crossing is kept as a row.

- At slow_cold the range is 187.6 to 628.6 MHz, so range_high is missed by 171 MHz and no band reaches the
  756.25 MHz channel. The ring takes about 23 ns after `en` to reach a steady period there, which is longer than the
  14 ns warm-up of the earlier bench, so that bench printed no figure. The present bench warms up for 40 ns.
- At fast_rc_high band 0 at code 1023 reaches 829.5 MHz, so range_high is met with 3.7% to spare. The earlier bench
  failed there because its steps, sized for about six periods at the slow corner, left only three edges in a window.
- At fast_hot_low band 15 at code 0 stays at 693.1 MHz, so range_low is missed by 93 MHz. At ff, 1.89 V, 125 C with
  low RC it stays at 803.8 MHz, a miss of 204 MHz, and no band reaches the channel there. The low MIM caps and the
  high bias current both raise the frequency.
- The DCO's frequency creeps up for more than a microsecond after a band change (DCO, Limits), and the bench reads each
  band within 25 ns of its change. The creep raises f_max and leaves f_min (band 15) alone, so the settled range is
  never narrower than the one the bench reads.
- The pushing row is missed at every crossing, as at the sign-off corners. It is a stretch row and gates nothing.
