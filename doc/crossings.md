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
schematic netlists. The detector runs carry no mismatch, so its column is the nominal offset only (the row itself asks
for ten mismatch samples). A counter or divider figure at the top of its bench's sweep (2000 and 4000 MHz) means that
the block still counted right at the highest frequency tried.

| Bench | Row (figure) | Limit | slow_cold | fast_hot_low | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|---|
| dco | range_low (f_min_mhz) | max 600 MHz | bench failed (178 \*) | 638.7, missed | 528.5, met | bench failed (222 \*) |
| dco | range_high (f_max_mhz) | min 800 MHz | bench failed (604 \*), missed | 1416, met | 1122, met | bench failed (795.5 \*), missed |
| dco | band_overlap (overlap_pct) | min 10 % | bench failed (44.5 \*) | 45.18, met | 42.79, met | bench failed (50.56 \*) |
| dco | pushing (pushing_pct_per_pct), stretch | max 0.3 %/% | bench failed (1.58 \*) | 1.327, missed | 1.558, missed | bench failed (1.071 \*) |
| counter | counter_speed (fmax_mhz) | min 1000 MHz | 1700, met | 2000, met | 2000, met | 2000, met |
| div8 | monitor_prescaler_speed (fmax_mhz) | min 1500 MHz | 3800, met | 4000, met | 4000, met | 4000, met |
| bbpd | detector_offset (offset_ps), nominal | max 20 ps | 1.07, met | 3.27, met | 2.28, met | 6.25, met |
| cml2cmos | output_duty (duty_pct) | 45 to 55 % | 53.29, met | 50.79, met | 51.76, met | 48.68, met |

\* The DCO figures script stopped on its first band, so the bench printed no figure. The starred values were measured
again with the same script and windows of one or two periods. At slow_cold they come from a copy of the generated run
deck with every stimulus moved 20 ns later, and at fast_rc_high from the waveforms of the failed run itself.

The counter also kept `fdiv` high for 45.8 to 45.9% of the count and raised `load` 3.22 to 3.35 clock periods after
`fdiv` at all four corners. The detector had no sign error at 2 and 5 ns of skew, `early` was valid 0.77 to 1.34 ns
after the reference edge, and `ref_d` lagged by 2.83 to 5.11 ns.

## Misses

The three DCO range misses follow the bias cell, whose output moves with resistance and temperature. In a scratch transient
testbench with a 2/1 um NMOS diode as load, `ibias_dco` is 10.9 uA at slow_cold, 10.7 uA at fast_rc_high, 25.4 uA at slow_rc_low and 26.6 uA at
fast_hot_low, against 20 uA at the sign-off corners. The DCO mirrors its starving current from that pin, so its range
moves with it. No circuit has been changed for these results, and each miss below stays listed until the DCO or the
bias cell is mended and the crossing is kept as a row.

- At slow_cold the ring gave no edge between 10.8 and 21.5 ns, so the first band's window (16.1 to 21.5 ns) was empty
  and the bench failed. The bias cell alone takes about 14 ns after `en` to reach 8 uA there, and the ring about
  20 ns to start, which is longer than the bench's 14 ns warm-up. With the warm-up lengthened by 20 ns the ring runs
  in every band, but its range is 178 to 604 MHz, so range_high is missed by about 200 MHz and no band reaches the
  756.25 MHz channel.
- At fast_rc_high the first band's window held only three edges (band 0 at code 0 runs near 615 MHz), because the
  bench's steps are sized for about six periods at the slow corner. Measured with two-period windows, band 0 at code
  1023 reaches 795.5 MHz, so range_high is missed by 0.6%. A run with a 20 ns longer warm-up gave 790.2 MHz.
- At fast_hot_low band 15 at code 0 stays at 638.7 MHz, so range_low is missed by 39 MHz. The low MIM caps and the
  26.6 uA bias both raise the frequency.
- The pushing row is missed at every crossing, as at the sign-off corners. It is a stretch row and gates nothing.
