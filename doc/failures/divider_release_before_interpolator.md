# Divider bench: counter released before the interpolator's output ran at slow

With the phase drivers, the divider bench at slow (`signoff sim signoff/pll.toml divider --corner slow`, 2026-12-22,
working tree after 7c5ca42) stopped with "16 fdiv edges after the release, 17 expected" in every lane. The DCO ran
at 755.8 MHz from 120 ns on, as set, but the counter's first fdiv edge came at 89.9 ns against 81.3 ns predicted
from its release at 80 ns, so every later edge came 8.3 ns late and the last one fell after the end of the
transient. At tt and fast the first edge came at 81.6 ns.

Cause, not checked by a run of its own: the counter counts the interpolator's output, which does not run until the
block's bias node has charged. That node carries the 830 fF capacitor and, with the phase drivers, 96 tail fingers
(40 in the units, 56 in the drivers) from the bias cell's 20 uA, and it comes up last at slow.

Fix: the counter leaves reset at 100 ns, as in the loop bench. In the product the sequencer releases the counter
microseconds after the bias cell starts.
