# Interpolator: the coupled drivers settle after the DCO starts, inside the INL sweep

With the coupled drivers and a gate level (cm) from a 9k and 12k replica divider through 5.0k resistors, the five
slow mismatch samples (`signoff sim signoff/pll.toml interp --corner slow --samples 5 -j 5`, 2026-12-22, working
tree after 7c5ca42) read inl_ps = 22.8, 18.2, 20.6, 20.6 and 24.5. Codes 30 and 31, the first of the sweep, read
+19 and +23 ps in sample 1, and code 0 moved by -34.7 ps from before the sweep to its end.

Cause: at the operating point the DCO is stopped, so every driver output sits at vdd or vdd - I·R and the
coupling capacitors hold that difference. When the DCO starts, the four drivers' coupling capacitors (1.2 pF
each with the gates) recharge through the 5.0k resistors and the divider's 5k, a time constant near 12 ns by hand from the netlist, and
the sweep began 28 ns after the start of the deck, while the DCO at slow starts 11 to 16 ns into it.

Fix, in two parts. The circuit: 2.5k to cm and a divider three times stiffer (3k, 3.6k and a 3 x 3/0.9 replica),
which read inl_ps = 10.3, 6.1, 8.5, 11.4 and 12.5 on the same samples, with codes 30 and 31 still 2 to 10 ps late
and code 0 moving by -12 to -16 ps. The out edge at code 0 before the sweep, read from sample 1's waveforms,
settles with a time constant of about 5 ns from the DCO's start. The bench: the sweep now starts at 48 ns, eight
time constants after the DCO starts, because the INL is a property of the running block; in the product the
drivers settle in the first 30 ns of a cold start, long before the loop is locked.
