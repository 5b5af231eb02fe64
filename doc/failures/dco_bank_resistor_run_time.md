# Biased band bank slows the transistor decks

Every off plate of the band bank gets its level through a resistor of at least five times its capacitor's reactance
at 600 MHz, 32 resistors in all. The first drawing used xhigh poly for all of them. Its creep and range were right,
but the decks ran much slower. The same scratch decks were run with the old floating MIM bank and with each new one,
one run at a time on an otherwise idle machine (`ngspice -b`, tt, 2026-12-22):

| Deck | Old MIM bank | xhigh poly on every plate | xhigh poly on bits 0 and 1, high poly on bits 2 and 3 |
|---|---|---|---|
| DCO with its bias cell, taps, phase-buffer inputs and kit buffers, band 5, code 512 and 513 toggled every 20 ns, 300 ns at 20 ps | 36.93 and 36.65 s | 61.35 and 57.16 s (+55 to +66%) | 47.19 s (+28%) |
| Copy of the interpolator bench cut to 150 ns: bias cell, DCO, interpolator, div8 and output converter | 185.61 s | 258.20 s (+39%) | 219.53 s (+18%) |

The number of Newton iterations and time points did not change (66,858 against 66,893 in the first deck), and the
first deck with the xhigh resistors replaced by plain resistors of the same values, a test only, took 37.45 s. The
cost is therefore the evaluation of the kit's xhigh poly model, whose body resistance is an expression of its own
voltage and of the substrate's, about 0.7 s for each resistor in the first deck.

The high poly model is a plain resistor, and for bits 2 and 3 a high poly resistor of about six times the reactance
(90 and 45 kOhm) stays short enough that its own capacitance is small against the bank's 18 and 36 fF. For bits 0 and
1 (4.5 and 9 fF) it would need 300 and 150 um, whose distributed capacitance caps its impedance at 600 MHz near 86
kOhm whatever its length, so those 16 resistors stay xhigh poly. With the DAC's final sizes the first deck took 55.21 s
against 44.61 s with the old bank (+24%), and the second 331.58 s against 266.00 s (+25%, with other users'
simulations on the machine). The decks are still about a quarter slower than with the old bank, against the 10% that
the plan allows, and no cheaper element that meets five times the reactance has been found. A weak MOS device of that impedance either rectifies the plate's swing of about 1.1 V or carries tens of
femtofarads of gate.
