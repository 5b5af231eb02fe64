# Interpolator INL bench: operating point stalled on one mismatch sample

In `signoff sim signoff/pll.toml interp --corner slow -j 2` (2026-12-20, working tree after 32b5e77) the
third mismatch sample printed no figure. ngspice's gmin and source stepping both failed on the deck, as
they do on most samples, and its transient fallback (100 ns steps up to 10 us) was still running when the
bench's time ran out after ten minutes. The deck now asks for the operating point directly by a 500 ns
transient in 1 ns steps (`optran 0 0 0 1n 500n 0`), which converged in under 10 s on that sample and gave
the bias nodes within 0.03 mV of the standard operating point on the first sample.
