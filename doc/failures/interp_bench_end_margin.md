# Interpolator INL bench: run ended before the last code's reference edges

In the second slow run of the phase-path bench (`signoff sim signoff/pll.toml interp --corner slow -j 2`,
2026-12-20, working tree after 32b5e77), mismatch sample 7 ran its DCO at 716 MHz instead of about
760 MHz, and the run stopped 1.7 ns after the settled edge of code 0. The script wanted two more ph0
edges to average the local period and printed no figure. The run now lasts three periods longer (11
periods of 756.25 MHz after the last slot starts), and the script averages the three periods that end at
the last ph0 edge when the later ones are missing. The sample then read inl_ps = 54.79, as it did from
the first waveform.
