# Vgs/R bias cell settles too slowly for the loop bench

The Vgs/R reference (low-threshold NMOS sensing an xhigh poly resistor, low-threshold PMOS mirror and outputs of
16/2 um) held the range and band overlap at every corner and crossing in the dco bench and moved only 0.1% for 1% of
supply. It was not adopted, because its output settles over about 100 ns after `en`, and the loop bench measures the
DCO from 45 ns on and its curve from 80 ns on.

In the loop bench at tt with this cell, the DCO (MOS band bank, band 6, the curve run's first code, 2026-12-21, working
tree after commit 7e1a6db) read 857.7 MHz from 40 to 60 ns, 783.3 from 60 to 80 ns, 762.9 from 80 to 100 ns and 756.9
from 100 to 120 ns, and then lay within 755.2 to 756.6 MHz. The curve's first code was therefore measured 2 to 3 MHz
high, and at tt and slow the fitted slope came out negative ("the frequency does not rise with the code"). With the
first cut's bias cell and the same DCO the curve run at tt gave a rising curve. The settling comes from about 2 pF of
long low-threshold gates on `pbias`, which the 10 uA core moves with a time constant of about 20 ns. Shorter mirrors
(8/1 um) settled faster in scratch runs but moved 0.2 to 0.34% for 1% of supply.

The design keeps the first cut's beta multiplier for now. A reference whose output settles within 0.1% by 50 ns (a
smaller mirror gate, or a cascoded output on short devices) is needed before the Vgs/R core can return, or the loop,
divider and interpolator benches must all wait longer after `en`.

The Vgs/R core later returned with short cascoded mirrors at 20 uA, which settle within 0.021% by 50 ns (doc/bias.md).
