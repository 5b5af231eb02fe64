# Loop bench read every decision one cycle early

The first whole tt deck with the filter's own gear shift (`signoff sim signoff/pll.toml loop --corner tt`,
2026-12-23, working tree of commit ea109bb) ended with "88 cycles hold no 16-cycle window from cycle 73, 8 after the
shift at 65", although the logic's cycle limit of 64 must have shifted it at cycle 64. Read from the run's folder, the
bench's record showed every DAC code one cycle ahead of the model's replay of the same decisions, 88 of 88 codes
differing.

The cause was the record, not the loop. The detector's ref_d output crosses half the supply once while the supply
ramps, at 1.8 ns, long before the first reference edge at 141 ns. The bench took the first ref_d crossings as the
cycles' own, so it read each decision, code and gear one reference period early. The comparison with the model used
only the phase errors and was not touched, but the sign of the corrections in the ten-cycle runs was read from the
same record.

The record now takes the ref_d edges after the first reference edge, and fails if one lies more than half a reference
period after its reference edge. Read again that way, the same deck shifted at cycle 64 (the limit), the model's
replay of its decisions gave the same 88 codes, and its window from cycle 72 read 19.72 ps worst and +7.70 ps mean.
