# Model of the whole tt deck drifts away from a start that the transistors hold

In the clean-clone CI run of commit fa1df2f (2026-12-21) the loop bench at tt took its preset from the coarse run, which put the channel at code 606.8 of band 5, and started the whole deck at code 605. The curve run beside it then put the locked code at 608.81, so the comparison model, which carries that curve, started 3.8 LSB slow. The model's phase error climbed from 113 ps to 263 ps by cycle 34 and came back only at cycle 66, while the transistor loop fell below 40 ps by cycle 32 and ended with lock_error_ps 30.96. agreement_pct read 237%, against 145% in an earlier run that started from the curve's code (preset 607).

The cause is the DAC's dynamic steps (DCO frequency settles for tens of nanoseconds after a DAC step): the curve run holds each code for one reference period, so it reads the DCO 2 to 3 LSB slower than it runs in the loop, while the coarse run holds its codes longer and comes closer to the loop. The transistor loop is not hurt; the comparison is. No fix is made in this revision. A DAC whose steps settle within a reference period (dco_dac_dnl) makes the curve and the coarse run agree; until then model_agreement stays on signoff/pending with the figures of this run.
