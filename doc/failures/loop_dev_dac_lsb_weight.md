# DCO DAC not monotonic at every 16 codes

A deck of DCOs alone at tt (band 5, each with its bias cell and a sky130_fd_sc_hd__inv_1 on every phase, as in the loop bench's DCO search, 2026-12-20, working tree after 2d7cf22) gave 767.09 MHz at code 591 and 764.59 MHz at code 592, and the same 2.5 MHz drop from 607 to 608. Bits 4 and 5 give 0.116 MHz an LSB (152 ppm), but the length-scaled bits 0 to 3 give 0.43, 0.76, 1.31 and 1.84 MHz, which is 3.7, 6.5, 11.3 and 15.8 LSB in place of 1, 2, 4 and 8. The mirror devices of bits 0 to 3 (XMC0 to XMC3, W 0.42 um, L 8, 4, 2 and 1 um) copy a diode of L 0.5 um, and at this current their output does not scale with 1/L, so bits 0 to 3 together weigh about 37 LSB against 15. Inside a 16-code segment the DCO gain is therefore 380 to 430 ppm an LSB, near three times the 158.7 ppm that the loop bench fits across 32 codes, and a loop whose dither crosses a segment boundary meets positive feedback. Bits 0 to 3 are now stacks of 16, 8, 4 and 2 unit devices (0.42/0.5 um) in series, which follow the unit far more closely than a single long device. The same deck of DCOs alone then gives 762.18, 762.46, 764.04, 764.33, 765.91 and 766.19 MHz at codes 575, 576, 591, 592, 607 and 608, monotonic, with a boundary step of about 2.3 LSB against 0.9 LSB inside a segment. A first attempt that scaled every DAC device to a sixteenth of the unit current put 10 pF on the bias gate, which had not charged after 130 ns, so the DCO ran at 472 MHz. The stacks were later replaced by whole units on a 16-unit LSB diode under a cascode, which meets the DNL row (doc/dco.md, DAC linearity).
