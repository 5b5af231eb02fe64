# Last sub-step of a long move landing after its count

With the strobe rising 3 periods into a count (load = q3 and not q4), the interpolator took the first sub-step
on edge 5 and the eighth sub-step of a 29 to 31-code move on edge 12, so that step shortened the very period
that ends a count of 13. A sub-step settles over more than one period (about 0.5 to 0.7 code of a 4-code step
lands in the period after it at tt), so the rest of the last step fell into the next count. On 12 + 1/64 the
count of 13 was long and the count of 12 after it short by the same amount, +25.6 and -27.0 ps at tt and +65.4
and -66.2 ps at slow in the divider bench (`signoff sim signoff/pll.toml divider --corner slow --out
/work/runs/interp/base_slow`, 2026-12-21, commit d58e4c0: +65.4 -66.2 +50.1 -47.1 ps). Any channel with a
count of 13 and a move of 29 to 31 codes has the same fault.

The strobe now rises 2 periods into the count (load = q2 and not q3), so the last sub-step of such a move
shortens the period that ends at edge 12 and its tail falls inside the count. The registered move flag adds no
cycle of latency, because the flag samples the target pins on the edge that the strobe holds. The accumulator
outputs must now settle within about two periods less the fdiv delay, and the modulus register still sets the
length of the same count, because the taps first matter at edge 6.
