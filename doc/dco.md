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

## Testbench

benches/dco.sp measures one DCO with its own bias cell (xschem/bias.sch), which runs from the operating point on. Every band and DAC input is driven through a sky130_fd_sc_hd__buf_2, and every phase is loaded by a sky130_fd_sc_hd__inv_2, which is heavier than the input inverter (0.42/0.84 um) of the interpolator's phase buffer. The DCO steps through its settings in slots. After the warm-up it makes three passes, at DAC codes 0, 1023 and 512, each from band 15 down to band 0, and then steps the supply 1% low, 1% high and low again at band 7, code 512. The post script benches/dco_figures.py decodes each setting from the buffered inputs and measures the frequency of ph0 - ph4 over the last 75% of the setting's slot.

After its transient the deck runs 31 operating points with the ring at its DC point, at the run's own supply and temperature. The codes are set through the DC values of the ten DAC bit sources with en high. Each point reads the head diode's voltage vp, which depends only on the DAC current. The supply current is not used, because the ring's DC point is not unique and moved between codes 511 and 512 at tt (doc/failures/dco_dc_point_latch.md). The post script turns the points into dnl_lsb (DAC linearity, below). A missing, repeated, unfilled or unreadable point fails the run.

| Item | Value |
|---|---|
| Warm-up after `en`, at band 14, code 0 | 40 ns |
| Slot of a band and code | 4.6 periods of that setting at ss, 1.71 V, -40 C with high RC (7 to 25 ns) |
| Settling before each later pass, at band 14 and the new code | 30 ns |
| Supply step | taken at band 6, 16 ns before the band 7 slot |
| Measured part of a slot | the last 75%, at least 2 whole periods |
| Settled slot | the two halves of the measured part agree within 1% |
| Time step | 20 ps |
| Simulated time | 933 ns |

A slot with fewer than 2 whole periods, a slot whose halves differ, a missing setting, a missing table or an unreadable log makes the post script exit with an error, so a run never passes on a partial slot. The slowest crossing sets the slot lengths. At ss, 1.71 V, -40 C with high RC the ring takes about 23 ns after `en` to reach a steady period, and band 15 at code 0 runs at 188 MHz. The bench prints its own run time as run_seconds, read from ngspice's `rusage` report in the log. The low supply level is measured twice, and pushing takes the mean of its two slots, which cancels a steady drift between them.

Every pass meets the bands in the same order, so that both code ends of a band are measured in the same state of the band bank, which creeps after every change (see Limits). Each setting is therefore measured between about 2 and 25 ns after it is applied.

When no band reaches 756.25 MHz, the post script says so and prints the other figures without the channel.

## Measured figures

The figures below were printed by the dco bench on 2026-12-21 on the working tree that followed commit aebeb46 with the first cut's DCO restored, with `signoff sim signoff/pll.toml dco --corner CORNER -j 2`, which runs each corner and its four crossings. The crossing rows are those of range_low_pvt, range_high_pvt, band_overlap_pvt and dnl, and the last two crossings of slow and fast repeat their corners. A band and code of "-" means that no band reaches 756.25 MHz. The run times were taken with ten to fourteen simulations on the eight cores, and under that load the runs at tt, -40 C, 1.89 V, at tt, 125 C, 1.71 V and at fast, 125 C, 1.71 V stopped at the 7-minute limit the configuration then had, so they are missing from the table. The first cut read 693.1 MHz for f_min and 35.45% overlap at ff, 125 C, 1.71 V with RC low in its crossing runs of 2026-12-20 (doc/crossings.md).

| Corner | f_min_mhz (max 600) | f_max_mhz (min 800) | overlap_pct (min 40) | pushing_pct_per_pct (stretch, max 0.3) | dnl_lsb (within 0.5) | Supply current at band 7, code 512 (mA) | Band and code for 756.25 MHz | K_DCO there (ppm an LSB) | run_seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 407.1 | 1130 | 42.94 | 1.123 | -0.910 | 1.009 | 4, 399.3 | 167.8 | 354.6 |
| tt, -40 C, 1.71 V | 281.5 | 815 | 52.91 | 1.335 | -0.825 | 0.6494 | 0, 565.1 | 169.6 | 304 |
| tt, 125 C, 1.89 V | 572.7 | 1444 | 25.73 | 1.162 | -1.246 | 1.517 | 10, 535.3 | 115.1 | 356.8 |
| slow | 354.4 | 1048 | 10.83 | 1.69 | -2.233 | 0.9741 | 3, 542.4 | 112.3 | 301.8 |
| slow, -40 C, 1.71 V | 187.6 | 628.6 | 43.21 | 1.365 | -0.960 | 0.5034 | -, - | - | 312 |
| slow, -40 C, 1.89 V | 211.2 | 711.6 | 44.34 | 1.05 | +0.834 | 0.6332 | -, - | - | 342.7 |
| slow, 125 C, 1.71 V | 354.4 | 1048 | 10.83 | 1.69 | -2.233 | 0.9741 | 3, 542.4 | 112.3 | 353.3 |
| slow, 125 C, 1.89 V | 406.8 | 1207 | 13.14 | 1.108 | -1.794 | 1.245 | 5, 635.4 | 120.1 | 350.7 |
| fast | 499.9 | 1259 | 60.56 | 1 | +0.595 | 1.104 | 7, 464.2 | 183.7 | 399.5 |
| fast, -40 C, 1.71 V | 445.2 | 1116 | 60.04 | 1.419 | -0.798 | 0.8773 | 5, 542.2 | 164.9 | 359.1 |
| fast, -40 C, 1.89 V | 499.9 | 1259 | 60.56 | 1 | +0.595 | 1.104 | 7, 464.2 | 183.7 | 405.7 |
| fast, 125 C, 1.89 V | 803.8 | 1719 | 34.28 | 1.256 | +0.940 | 1.856 | -, - | - | 341.7 |

The locked rows (range_low, range_high and band_overlap at least 10%) hold at the three corners. The project's rows at the crossings and band_overlap_corners are missed where signoff/pending says, because the bias cell's current follows the resistor corner and temperature and the MIM bank follows the cap corner, and the DNL is that of the stacked LSBs (DAC linearity).

## Band table at tt

From the tt run of Measured figures (dco_table.csv beside the run):

| Band | Code 0 (MHz) | Code 512 (MHz) | Code 1023 (MHz) |
|---|---|---|---|
| 0 | 972 | 1056 | 1130 |
| 1 | 888 | 966 | 1036 |
| 2 | 817 | 890 | 956 |
| 3 | 757 | 826 | 888 |
| 4 | 706 | 771 | 829 |
| 5 | 661 | 722 | 778 |
| 6 | 621 | 679 | 732 |
| 7 | 586 | 641 | 692 |
| 8 | 556 | 608 | 656 |
| 9 | 528 | 578 | 624 |
| 10 | 503 | 551 | 595 |
| 11 | 480 | 526 | 568 |
| 12 | 460 | 504 | 544 |
| 13 | 441 | 483 | 522 |
| 14 | 423 | 464 | 501 |
| 15 | 407 | 446 | 483 |

The plot was drawn by scripts/plot_dco.py from the dco_table.csv files of the first `signoff sim` runs of bench dco, before the bias cell moved to short devices and DAC bits 0 to 3 to series stacks, and shows the shape of the curves. You can draw it again from the run folders of the tt, slow and fast runs, for example:

    .venv/bin/python scripts/plot_dco.py TT/dco_table.csv --corner slow SLOW/dco_table.csv --corner fast FAST/dco_table.csv


## DAC linearity

Every DAC cell adds its current independently of the others, so the step from code c to c+1 depends only on which bits change. It switches on the lowest zero bit of c (above code 255, the next 16-unit cell) and switches off every bit below it. The DAC therefore has eleven distinct steps, at the carries 0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 63/64, 127/128, 255/256, 511/512 and 767/768, and every other step repeats one of them. The bench's operating points cover the two codes of every carry and, for each carry, the code after it with bit 4 cleared and the code 16 above that (0 and 16 for the carry 15/16). The post script divides each carry's step in vp by the local LSB, a sixteenth of the step of the bit-4 unit cell beside it, and prints the worst DNL with its sign as dnl_lsb. Because the LSB is taken locally, the smooth curvature of vp against current does not read as DNL. The row dnl holds dnl_lsb within +-0.5 LSB at every combination of 1.71/1.89 V and -40/125 C at each corner.

The first cut's stacked LSBs miss the row at every corner and crossing (Measured figures). In scratch DC sweeps of all 1024 codes of this DAC alone (ideal 20 uA into the ibias diode, a copy of the head diode from vdd, 2026-12-21) the carries read +0.61 LSB at 15/16, +0.60 at 31/32, +0.38 at 127/128, -0.30 at 255/256 and -0.90 at 767/768 at tt, and -2.24 LSB at 767/768 at slow, and steps of one carry pattern agreed within 0.01 LSB wherever they fell. A DAC of whole unit devices met the row but was not adopted (Revision attempts).

## Drift after calibration

A channel calibrated at one supply end must keep lock while the supply moves to the other, and only the DAC follows the drift. The table gives, for each corner and temperature, the drift from 1.71 to 1.89 V (the mean of the pushing measured at the two ends, times the 10% span), in LSB at the least K_DCO measured at the channel, and the room that the least overlap of the two runs leaves to the worst channel, which is half the overlap times the 1023-code span. All figures come from the runs of Measured figures.

| Corner and temperature | Pushing at 1.71 / 1.89 V (%/%) | Drift from 1.71 to 1.89 V | Least K_DCO at the channel (ppm an LSB) | Drift (LSB) | Least overlap | Room the overlap leaves (LSB) | Margin (LSB) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | the run at 1.89 V timed out | | | | | | |
| tt, 125 C | the run at 1.71 V timed out | | | | | | |
| slow, -40 C | 1.365 / 1.050 | 12.07% | no band reaches the channel at both ends | | 43.21% | 221 | |
| slow, 125 C | 1.690 / 1.108 | 13.99% | 112.3 | 1246 | 10.83% | 55 | -1190 |
| fast, -40 C | 1.419 / 1.000 | 12.10% | 164.9 | 733 | 60.04% | 307 | -426 |
| fast, 125 C | the run at 1.71 V timed out | | | | | | |

The overlap leaves far too little room for the drift at every corner and temperature where a band reaches the channel, because the pushing is about 1 %/%. At the stretch row's 0.3 %/% the drift would be about 190 LSB, which every overlap above 37% covers. K_DCO at other channels and codes is not in the table, and the model's drift_room_lsb over every channel is not built yet. With the Vgs/R bias cell, the NMOS bank and the cascoded DAC, which were not adopted, the same table gave room to spare at 125 C at every corner (2 to 59 LSB) and left 27 and 83 LSB too little at -40 C at fast and slow (their runs of 2026-12-21, commit 00633b0).

## Revision attempts

Three changes were drawn and measured for this revision and then left out, and their schematics are in the project's history. Each is described in a design failure note.

The Vgs/R bias cell with short cascoded mirrors (doc/bias.md) and the whole-unit DAC with a cascode bias taken from ibias alone were then drawn together. They held the range at every corner and crossing, read dnl_lsb from -0.197 to +0.231 LSB and pushing of 0.284, 0.311 and 0.284 %/% at tt, slow and fast, and locked the loop at slow and fast, but the whole tt deck with them did not finish within its 65 minutes, so they were not adopted (doc/failures/dco_bias_tt_deck_time.md, which gives their figures).

An NMOS capacitor bank replaced the MIM bank: four low-threshold NMOS capacitors (0.42/1.6 um units, 1, 2, 4 and 8 units) on every phase, with their source and drain on inverted band lines that kit-sized inverters drive, and heads and tails of 40 fingers. Its steps follow the transistors (6.3% to 7.7% at every corner and crossing), and no node floats, so the creep after a band change vanished (-0.01% over a microsecond at tt). It made the loop bench's transistor decks about 40% slower, which puts the whole tt deck beyond its 65 minutes, so it was not adopted (doc/failures/dco_mos_bank_run_time.md).

A Vgs/R bias cell held the bias within 5% over supply and temperature at each corner (doc/bias.md, Vgs/R reference tried). With it and the NMOS bank the range and the overlap held at every corner and crossing, and pushing fell to 0.51 to 0.56 %/% at the corners. The dco bench printed (`signoff sim CONFIG dco --corner CORNER -j 1` with `--at temp=T --at vdd=V`, 2026-12-21, commit d5fee3e, CONFIG a private copy of the bench entry that allows 6 minutes):

| Corner | f_min_mhz (max 600) | f_max_mhz (min 800) | overlap_pct (min 40) | pushing_pct_per_pct (stretch, max 0.3) | Supply current at band 7, code 512 (mA) | Band and code for 756.25 MHz | K_DCO there (ppm an LSB) | run_seconds |
|---|---|---|---|---|---|---|---|---|
| tt | 457 | 1097 | 55.04 | 0.5271 | 1.053 | 5, 488.4 | 161.4 | 207 |
| tt, -40 C, 1.71 V | 438 | 1007 | 59.23 | 0.8536 | 0.9038 | 4, 575.8 | 138.5 | 205 |
| tt, -40 C, 1.89 V | 458.8 | 1111 | 60.25 | 0.5494 | 1.091 | 5, 441.8 | 173.3 | 216.7 |
| tt, 125 C, 1.71 V | 460.7 | 1083 | 48.54 | 0.4909 | 1.036 | 5, 498.4 | 147.1 | 213.9 |
| tt, 125 C, 1.89 V | 471.7 | 1153 | 50.91 | 0.3236 | 1.207 | 6, 580.3 | 142 | 193.9 |
| slow | 398.3 | 937.2 | 49.66 | 0.5566 | 0.8851 | 2, 331.8 | 145.8 | 207.2 |
| slow, -40 C, 1.71 V | 373.9 | 846.8 | 61.3 | 0.9895 | 0.7625 | 1, 620 | 135.8 | 197.4 |
| slow, -40 C, 1.89 V | 394.3 | 945.4 | 62.16 | 0.627 | 0.9283 | 2, 392.7 | 175 | 211.4 |
| slow, 125 C, 1.71 V | 398.3 | 937.2 | 49.66 | 0.5566 | 0.8851 | 2, 331.8 | 145.8 | 188.5 |
| slow, 125 C, 1.89 V | 408.9 | 1006 | 51.64 | 0.3716 | 1.037 | 3, 394.9 | 159.6 | 189 |
| fast | 561.9 | 1365 | 57.68 | 0.506 | 1.336 | 10, 610.4 | 153.8 | 214.3 |
| fast, -40 C, 1.71 V | 538.2 | 1249 | 56.69 | 0.7647 | 1.115 | 8, 430.4 | 160.3 | 223.6 |
| fast, -40 C, 1.89 V | 561.9 | 1365 | 57.68 | 0.506 | 1.336 | 10, 610.4 | 153.8 | 218 |
| fast, 125 C, 1.71 V | 543.5 | 1257 | 46.26 | 0.4527 | 1.237 | 8, 398.7 | 146 | 198.8 |
| fast, 125 C, 1.89 V | 555.8 | 1331 | 49.41 | 0.2949 | 1.438 | 9, 477.7 | 155.1 | 198.4 |

Its output settles over about 100 ns after en, too slowly for the loop bench (doc/failures/bias_vgs_settling.md). With the NMOS bank and the first cut's bias cell the dco bench printed (`signoff sim signoff/pll.toml dco --corner CORNER -j 2`, and `-j 4` at fast, 2026-12-21, working tree of commit aebeb46):

| Corner | f_min_mhz (max 600) | f_max_mhz (min 800) | overlap_pct (min 40) | pushing_pct_per_pct (stretch, max 0.3) | dnl_lsb (within 0.5) | Supply current at band 7, code 512 (mA) | Band and code for 756.25 MHz | K_DCO there (ppm an LSB) | run_seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 469.5 | 1120 | 54.09 | 1.04 | -0.910 | 1.079 | 6, 673.1 | 139.1 | 187 |
| tt, -40 C, 1.71 V | 335.7 | 807.4 | 65.84 | 1.209 | -0.825 | 0.7037 | 0, 607.2 | 162.8 | 185.6 |
| tt, -40 C, 1.89 V | 366.4 | 914.8 | 64.53 | 0.8531 | +0.680 | 0.8816 | 2, 671.9 | 168.6 | 197.1 |
| tt, 125 C, 1.71 V | 561.2 | 1233 | 34.87 | 1.567 | -1.626 | 1.239 | 9, 637.1 | 100.3 | 202.3 |
| tt, 125 C, 1.89 V | 638.4 | 1421 | 33.46 | 1.097 | -1.246 | 1.592 | 12, 488.9 | 126.4 | 180.9 |
| slow | 476 | 1055 | 38.9 | 1.586 | -2.233 | 1.039 | 5, 462 | 122.7 | 186.3 |
| slow, -40 C, 1.71 V | 269.1 | 640.5 | 68.63 | 1.223 | -0.960 | 0.5584 | -, - | - | 175.9 |
| slow, -40 C, 1.89 V | 293.8 | 729.5 | 66.95 | 0.8808 | +0.834 | 0.7021 | -, - | - | 185.8 |
| slow, 125 C, 1.71 V | 476 | 1055 | 38.9 | 1.586 | -2.233 | 1.039 | 5, 462 | 122.7 | 193.8 |
| slow, 125 C, 1.89 V | 538.1 | 1219 | 38.44 | 1.047 | -1.794 | 1.329 | 8, 520.6 | 110.9 | 186.4 |
| fast | 488 | 1214 | 60.87 | 0.8777 | +0.595 | 1.169 | 7, 598.2 | 164.2 | 218 |
| fast, -40 C, 1.71 V | 444 | 1070 | 62.28 | 1.304 | -0.798 | 0.9285 | 5, 651.7 | 156.4 | 202.4 |
| fast, -40 C, 1.89 V | 488 | 1214 | 60.87 | 0.8777 | +0.595 | 1.169 | 7, 598.2 | 164.2 | 216.9 |
| fast, 125 C, 1.71 V | 663.3 | 1429 | 28.59 | 1.534 | -1.261 | 1.487 | 13, 545.3 | 94.05 | 210.7 |
| fast, 125 C, 1.89 V | 759.9 | 1643 | 24.78 | 1.189 | +0.940 | 1.923 | -, - | - | 202 |

A DAC of whole unit devices, with bits 0 to 3 on a 16-unit LSB diode fed with one unit through a PMOS mirror and every cell under one low-threshold cascode whose gate is referenced to vss, read dnl_lsb from -0.126 to +0.131 LSB at every corner and crossing with the Vgs/R bias cell and the NMOS bank, and brought pushing to 0.31 to 0.43 %/% at the corners (`signoff sim signoff/pll.toml dco --corner CORNER -j 2`, 2026-12-21, commit 00633b0). Its cascode bias rested at zero current after a supply ramp, and with a start-up device it settled over about 500 ns (doc/failures/dco_dac_start_up.md, dco_dac_cascode_headroom.md and dco_dac_lsb_drain_voltage.md).

## Limits

After a band change the frequency creeps up for more than a microsecond, because the bottom plates of the switched-off bank capacitors float and are charged only slowly through their switches. In scratch runs of one DCO built as in the bench (ngspice, 2026-12-20, working tree after 32b5e77), band 0 at code 0 at tt, switched from band 15 after 50 ns, rose by 0.80% from its first 50 ns to the span from 950 to 1000 ns, and was still rising by 80 ppm in 50 ns. At slow the overlap of bands 0 and 1, each held after such a switch, fell as the table below shows. A band with more plates off creeps more (band 0 more than band 1), so the overlap of adjacent bands shrinks as they creep.

| Time after the band change | 5 to 25 ns | 20 to 40 ns | 100 to 150 ns | 450 to 500 ns | 950 to 1000 ns |
|---|---|---|---|---|---|
| Overlap of bands 0 and 1 at slow | 12.13% | 11.75% | 11.04% | 10.41% | 10.09% |

The bench reads every setting within 25 ns of its change, so its figures are those of a freshly switched band. Note that band_overlap at slow reads 10.83% in the bench, 0.83 points above its limit, and that the settled overlap is lower. Band 15 has no floating plate, so f_min does not creep. The failure note on the creep gives its cause and the fixes that remain open.

The 20 ps time step reads high frequencies low. In a scratch run of one DCO at band 0, code 1023 at fast (same date and working tree) the ring read 1258.95 MHz at 20 ps, 1264.10 MHz at 10 ps and 1265.25 MHz at 5 ps, so f_max at fast is about 0.5% low and the error scales with the square of the frequency. A 10 ps step would double the run time, so the bench keeps 20 ps.

Supply pushing is 1.0% to 1.7% per 1% of supply, so the stretch row (0.3) is missed. About half of it comes from the bias cell, whose output current rises by 0.87% for 1% of supply, and the rest from the DCO itself (0.6%/% at tt with a fixed 20 uA source in place of the bias cell). A supply-independent bias, longer DAC units and cascoded heads, or a regulated ring supply would be the next step.

No mismatch run has been made on this block. The range at the supply and temperature crossings is given in Corner crossings.

## Requirements for the next revision

The first cut meets its rows at the three sign-off corners, but the plan asks for more, and the next revision of the
DCO and its DAC must meet the following.

- The range holds at every combination of 1.71/1.89 V and −40/125 C at each corner, not only at the three sign-off
  corners (rows range_low_pvt and range_high_pvt). The bias cell's output moves from 11.6 to 31.0 uA across those
  crossings, so either the ring's current must come from a reference that tracks what the ring needs, or the ring
  must run from a regulated supply.
- Band steps are at most 0.6 of the DAC span, so that adjacent bands overlap by at least 40% at every corner and
  crossing (row band_overlap_pvt). A calibrated loop must keep lock while the supply moves anywhere from 1.71 to
  1.89 V, and the DAC must have room for that drift at both ends of the preset window.
- Pushing comes down toward 0.3 %/% at every corner, because the drift room above is taken at that figure.
- DNL stays within ±0.5 LSB at every code (row dnl_lsb), and a DAC step settles within a few nanoseconds, so that
  the frequency of a code does not depend on the codes before it (failure note "DCO frequency settles for tens of
  nanoseconds after a DAC step").
- The band bank's off plates do not float, so that the frequency does not creep after a band change.
