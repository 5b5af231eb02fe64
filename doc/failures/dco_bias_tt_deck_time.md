# The revised bias cell and DAC make the whole tt deck too long

A Vgs/R bias cell with short cascoded mirrors (20 uA core, 1:1 cascoded outputs, a cascode bias of its own) and a DCO
DAC of whole unit devices under one cascode, whose gate comes from ibias alone, were drawn together and measured. In
the dco bench at every corner and crossing (`signoff sim signoff/pll.toml dco --corner CORNER`, 2026-12-21, working
tree of commit 60cce85) they held range_low_pvt (at most 586 MHz) and range_high_pvt (at least 844.3 MHz), read
dnl_lsb from -0.197 to +0.231 LSB and pushing of 0.284, 0.311 and 0.284 %/% at tt, slow and fast, while
band_overlap_pvt stayed missed at slow (25.98%) and at tt, 125 C, 1.71 V (39.53%), because the MIM bank's steps
follow the capacitor corner. In the loop bench at slow and fast the loop locked (lock_error 28.66 and 11.24 ps,
window mean +17.03 and -3.34 ps, model agreement 14.2% and 20.72%), and the DCO's curve in the loop stepped within
-0.74 to +0.60 LSB of its mean at tt, where the first cut's stepped by -6.58 to +3.49 LSB.

They were not adopted, because the whole tt deck then did not finish within the loop bench's 65 minutes. With them
the model planned the gear shift at cycle 80 in place of 72 (K_DCO 144.5 ppm an LSB from the coarse run in place of
167.6), so the deck runs 96 cycles, and the deck's first 300 ns took 614 s on a quiet machine against 568 s with the
first cut's blocks (scratch copies of the two whole decks, ngspice, 2026-12-21). The deck of the loop bench at tt
(`signoff sim signoff/pll.toml loop --corner tt`, same tree) had run for 3813 s with five to nine other simulations
on the eight cores when the bench's limit stopped it. Scaled from the clean-clone CI run of commit c8844be, it would
need about 62 minutes, and the bench's preparation about 5 more.

The schematics are in the project's history (the merge that records them). Before they can return, the whole deck
must be made cheaper or shorter, for example by a plan that shifts gear earlier at a lower K_DCO, or by a deck
that runs fewer acquisition cycles from a nearer preset.
