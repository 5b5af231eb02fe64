# Waveform measurements

The divider and loop benches run ngspice, write the nodes they need with `wrdata`, and measure them in Python with `benches/waves.py`. Every figure comes from edge times, so a bench first reads its file, then finds the rising edges of each clock, and then hands the edge lists to the measurement. You import the module from the project root as `from benches import waves`. Anything that can't be measured (a missing file, a NaN, too few edges, an edge without a partner) raises `waves.WaveformError` or `FileNotFoundError`, and the bench fails.

| Function | Returns |
|---|---|
| `read_wrdata(path, names=None)` | dict of arrays keyed `time` and by vector name |
| `crossings(t, v, level, edge="rise", hysteresis=None)` | edge times in s |
| `period_error_ps(dco_edges, fdiv_edges, nf_per_count)` | (worst in ps, error of every period in ps) |
| `phase_errors_ps(ref_edges, fdiv_edges)` | phase error of every reference cycle in ps |
| `lock_error_ps(ref_edges, fdiv_edges, window=16)` | (worst in ps, index of the window's first cycle) |
| `settle_cycle(errors, limit_ps, window=16)` | first settled cycle, or None |
| `power_mw(t, v_supply, i_supply, t_start, t_stop, convention="source")` | mean supply power in mW |

## Writing the waveforms

Put these lines in the bench's `.control` block before `wrdata`, so the file carries one time column and a header with the vector names:

```
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ph0) v(fdiv) i(vdd)
```

`read_wrdata` also reads the default layout (a time column before every vector) and files without the header, and then you must pass the names in the order of the `wrdata` command. A header that disagrees with the names you pass, a row with the wrong number of columns, or time that runs backward is an error.

## Edges

`crossings` returns the linearly interpolated times at which a signal crosses `level` on the rising or falling edge. Use half the supply for CMOS nodes. An edge is counted once the signal has been below `level - hysteresis` and then reaches `level + hysteresis`, and its time is the last crossing of `level` before that. A slow or rippled edge is therefore counted once, and a glitch that stays inside the band is not counted. The default hysteresis is 10% of the signal's swing.

## Divider period error

`divider.period_error_ps` is measured on the divider bench from the rising edges of a DCO phase (`ph0`) and the counter's `fdiv` output. Each `fdiv` period k, from one rising edge to the next, should last N.f(k) DCO periods, where N.f(k) = 12 + n + delta/32 is taken from the accumulator's sequence for the count that starts at edge k. The DCO period is measured locally, as the mean period of the DCO edges that span that `fdiv` period, so a slow drift of the DCO does not show as a divider error. The error of a period is its measured length minus N.f(k) DCO periods (positive means too long), and the figure is the worst magnitude over the sequence.

Pass the sequence aligned with the first `fdiv` edge you pass, or a single N.f for an integer ratio. The record must hold at least as many `fdiv` periods as the sequence has entries, and at least three. An extra or missing edge changes a period by a whole DCO period (about 1300 ps at 756.25 MHz), so it shows in the figure and is never hidden.

## Detector phase error and lock

`loop.lock_error_ps` is measured on the loop bench from the rising edges of `ref` and `fdiv` at the detector's pins. The phase error of a reference cycle is the `fdiv` rising edge minus the reference rising edge, so a positive error means that `fdiv` is late. Each reference edge is paired with the one `fdiv` edge within half a reference period of it. A reference edge with no `fdiv` edge in that range, or with two, is a cycle slip and raises an error.

The figure is the worst magnitude of the phase error over the last 16 reference cycles of the run, and `lock_error_ps` also returns the index of the first of those cycles. Pass only the reference edges whose partner lies inside the record. The edges before the loop is released from reset, and a reference edge within half a period of the end of the run, should be left out.

## Settling

`settle_cycle` takes the per-cycle phase errors and returns the first cycle from which every later window of 16 cycles stays within the limit. This is the cycle after the last one over the limit, provided that at least one full window follows it. It returns None when the run ends before that. Use it to check that the lock window starts after the loop has settled.

## Supply power

`loop.power_mw` is the mean of v times i at the supply source over a window of the locked run, integrated by the trapezoid rule with the window's ends interpolated. With the default `source` convention, `i_supply` is the current of the ngspice voltage source (`i(vdd)`), which is negative while the source delivers power, and the result is positive for power drawn from the supply. Use `convention="load"` for a current measured flowing out of the supply into the circuit. A negative result means that the sign convention is wrong for the current you passed. The window must lie inside the record, and `v_supply` can be a constant.
