# DCO

The DCO is a four-stage differential ring whose stages are current starved from a 10-bit current DAC, with a 4-bit binary MIM band bank on every stage output. The band code sets the range coarsely, and the DAC code tunes within a band by 16% to 19% at tt. The ring gives eight phases 45 degrees apart to the interpolator. The schematic is xschem/dco.sch, netlisted by `make build/xschem/dco.spice`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | input | Active high. When low, the ring and DAC carry no current and ph0 is held low. |
| ibias | input | 20 uA sourced by the bias cell into the block's own NMOS diode |
| band0 ... band3 | input | Band code, binary. A larger code adds capacitance and lowers the frequency. |
| dac0 ... dac9 | input | DAC code, binary. A larger code adds current and raises the frequency. |
| ph0 ... ph7 | output | Phases, ph(k+1) lagging ph(k) by T/8, ph(k+4) the complement of ph(k) |

Every input is a CMOS level. Note that the band and DAC inputs drive static switches only, so you can change them at any time, and the frequency follows within a period or two.

## Circuit

Each stage has two inverters (PMOS 8 um, NMOS 4 um, minimum length) and a cross-coupled latch of half their width between its outputs. The latch holds the two outputs in opposition, so the eight inverters run as a differential ring of four stages. The stage taking ph(k) and ph(k+4) drives ph(k+5) and ph(k+1). The inverters and latch of a stage share one head PMOS to vdd and one tail NMOS to vss, both at twice the minimum length (0.3 um) to lower flicker noise. Heads and tails are six times their diodes, which is weak enough that they, not the inverters, set the stage current.

The band bank hangs four MIM capacitors (1.35 um square units, 1, 2, 4 and 8 units, about 4.5 fF a unit at tt) on every phase, each through an NMOS switch to vss. Every phase carries the same bank, so the phases stay 45 degrees apart in every band.

The ibias diode is made of 70 units (0.42/0.5 um), so one unit carries 286 nA and one DAC LSB is 1/16 of a unit. A fixed 227-unit device sinks 65 uA at code 0. DAC bits 0 to 3 are stacks of 16, 8, 4 and 2 units in series, bits 4 to 7 are 1, 2, 4 and 8 units, and bits 8 and 9 are decoded into three 16-unit cells by their switches (dac8 or dac9, dac9, dac8 and dac9). The DAC and the fixed device sum into the head diode through a switch that opens when en is low. The head diode (PMOS 2/0.3 um, six fingers) is copied once into the tail diode. A stack of k units in series carries close to 1/k of a unit, because its devices have the diode's own length. Single devices of 8, 4, 2 and 1 um length, which the first cut used, carried 3.7, 6.5, 11.3 and 15.8 LSB in place of 1, 2, 4 and 8, so the frequency fell by about 20 LSB at every 16-code boundary (doc/failures/loop_dev_dac_lsb_weight.md). With the stacks the DAC is monotonic. In a DC run of the DAC alone at tt (20 uA into the diode, its output held at 1.1 V) bits 0 to 3 together give 14.2 LSB, and each 16-code boundary steps by 1.7 to 2.2 LSB. DCOs alone at band 5 (tt, kit inverter loads) give 137 ppm an LSB inside a 16-code segment and 368 ppm across its boundary, and 152 ppm an LSB on average over 32 codes. The ibias diode stays biased while en is low, so the ring starts within about 12 ns of en. Only ph0 is pulled low while en is low, because a second reset on ph4 would form a DC path through the last stage.

The block has 107 transistors and 32 MIM capacitors. With en low it draws only the 20 uA of ibias.

## How the range was set

The range was set first, on a first-cut ring (benches/dco_crossings.sp) with the same stages and bank but with a reference current in place of the DAC that was not yet sized. The crossings are the fast corner (ff, -40 C, 1.89 V, cap low) at band 15 and the code 0 current, and the slow corner (ss, 125 C, 1.71 V, cap high) at band 0 and the code 1023 current. Each phase was loaded by one sky130_fd_sc_hd__inv_2 in place of the interpolator input.

| Unit capacitor | Reference at code 0 / 1023 | fast, band 15, code 0 | slow, band 0, code 1023 | Result |
|---|---|---|---|---|
| 1.4 um | 85 / 119 uA | 619 MHz | 1260 MHz | bottom above 600 MHz |
| 1.5 um | 85 / 119 uA | 564 MHz | 1257 MHz | met, margin all at the top |
| 1.5 um | 65 / 91 uA | 460 MHz | 1154 MHz | kept for the block |

The last row is what benches/dco_crossings.sp prints at the two corners. Three changes followed on the block. The head devices were halved to speed the start-up, which lowered the frequency by about 12%. The unit capacitor was cut to 1.35 um after the slow corner showed only 3.5% overlap between bands 0 and 1, because the first band step (13.6%) was nearly as large as the DAC span of band 1 (14.1%). The DAC span was set to 16% to 19% so that K_DCO comes out near 160 ppm an LSB at tt.

## Measured figures

The figures below come from benches/dco.sp with its post script benches/dco_figures.py, in the clean-clone run of `signoff run signoff/pll.toml` of 2026-12-20 (schematic, bias cell on its short devices). Each DCO in the bench takes its ibias from its own bias cell (xschem/bias.sch), which runs from the operating point on. Every phase is loaded by a sky130_fd_sc_hd__inv_2, which is heavier than the input inverter (0.42/0.84 um) of the interpolator's phase buffer.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| f_min_mhz (band 15, code 0) | 407 | 354.4 | 499.9 | at most 600 |
| f_max_mhz (band 0, code 1023) | 1130 | 1045 | 1261 | at least 800 |
| overlap_pct (least, of the narrower band's DAC span) | 42.9 | 14.1 | 59.7 | at least 10 |
| pushing_pct_per_pct (band 7, code 512) | 1.18 | 1.51 | 1.11 | at most 0.3 (stretch) |
| Band and code for 756.25 MHz | 4, 406 | 3, 510 | 7, 460 | |
| K_DCO at 756.25 MHz (ppm an LSB, slope between the measured codes around it) | 167 | 140 | 184 | |
| DCO supply current at band 7, code 512 | 1.01 mA | 0.98 mA | 1.10 mA | |

These figures predate the series stacks of DAC bits 0 to 3. With the stacks, `signoff sim signoff/pll.toml dco --corner tt` of 2026-12-20 gave f_min 407 MHz, f_max 1127 MHz, overlap 41.8%, pushing 1.18 %/%, band 4 and code 406 for 756.25 MHz and K_DCO 167 ppm an LSB.

The band table, the band steps and the tuning plot below were measured before the bias cell was changed to short devices (its current at tt moved from 20.1 uA to 20.6 uA), in the first `signoff sim` runs of bench dco, and show the shape of the curves.

The largest band step is 9.8% at tt, 11.3% at slow and 8.1% at fast, each between bands 0 and 1, and the narrowest DAC span is 12.8% (band 0 at slow).

In the first runs a deck cut down to one DCO at band 4, code 481 ran at 757 MHz and drew 1.02 mA. The current changes little with band, because the starving current is set by the DAC code.

## Band table at tt

| Band | Code 0 (MHz) | Code 512 (MHz) | Code 1023 (MHz) |
|---|---|---|---|
| 0 | 960 | 1042 | 1118 |
| 1 | 874 | 952 | 1025 |
| 2 | 805 | 878 | 947 |
| 3 | 747 | 815 | 880 |
| 4 | 696 | 760 | 821 |
| 5 | 652 | 713 | 771 |
| 6 | 613 | 671 | 726 |
| 7 | 579 | 634 | 686 |
| 8 | 548 | 600 | 650 |
| 9 | 521 | 571 | 618 |
| 10 | 496 | 544 | 589 |
| 11 | 474 | 520 | 563 |
| 12 | 453 | 497 | 539 |
| 13 | 435 | 477 | 517 |
| 14 | 417 | 458 | 497 |
| 15 | 402 | 441 | 478 |

![DCO tuning curves](img/dco_tuning.png)

The plot is generated by scripts/plot_dco.py from the dco_table.csv files that the post script leaves in the run folders of the tt, slow and fast runs above, for example:

    .venv/bin/python scripts/plot_dco.py TT/dco_table.csv --corner slow SLOW/dco_table.csv --corner fast FAST/dco_table.csv

## Limits

Supply pushing is 0.9% to 1.4% per 1% of supply, so the stretch row (0.3) is missed. About half of it comes from the bias cell, whose output current rises by 0.87% for 1% of supply, and the rest from the DCO itself (0.6%/% at tt with a fixed 20 uA source in place of the bias cell). A supply-independent bias, longer DAC units and cascoded heads, or a regulated ring supply would be the next step.

No mismatch run has been made on this block. The margins of the range at the crossings are 1.23 at the fast bottom (600 over 488.9 MHz) and 1.27 at the slow top (1013 over 800 MHz) on the figures above.
