# DCO

The DCO is a four-stage differential ring whose stages are current starved from a 10-bit current DAC, with a 4-bit binary band bank of NMOS capacitors on every stage output. The band code sets the range coarsely, and the DAC code tunes within a band by 12% to 19%. The ring gives eight phases 45 degrees apart to the interpolator. The schematic is xschem/dco.sch, netlisted by `make build/xschem/dco.spice`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | input | Active high. When low, the ring and DAC carry no current and ph0 is held low. |
| ibias | input | 20 uA sourced by the bias cell into the block's own NMOS diode |
| band0 ... band3 | input | Band code, binary. A larger code adds capacitance and lowers the frequency. |
| dac0 ... dac9 | input | DAC code, binary. A larger code adds current and raises the frequency. |
| ph0 ... ph7 | output | Phases, ph(k+1) lagging ph(k) by T/8, ph(k+4) the complement of ph(k) |

Every input is a CMOS level. Note that the band and DAC inputs drive static gates and switches only, so you can change them at any time, and the frequency follows within a period or two.

## Circuit

Each stage has two inverters (PMOS 8 um, NMOS 4 um, minimum length) and a cross-coupled latch of half their width between its outputs. The latch holds the two outputs in opposition, so the eight inverters run as a differential ring of four stages. The stage taking ph(k) and ph(k+4) drives ph(k+5) and ph(k+1). The inverters and latch of a stage share one head PMOS to vdd and one tail NMOS to vss, both at twice the minimum length (0.3 um) to lower flicker noise. Heads and tails are 40 fingers against the six of their diodes (6.7 times), which is still weak enough that they, not the inverters, set the stage current, and fast enough that band 0 reached 800 MHz at ss, -40 C and 1.71 V with the Vgs/R bias cell that was tried (Range with the Vgs/R bias cell).

The band bank hangs four low-threshold NMOS capacitors (0.42/1.6 um units, 1, 2, 4 and 8 units) on every phase. The gate of each capacitor is the phase, its body is vss, and its source and drain sit on the inverted band line of its bit, which a kit-sized inverter (2 um devices, one per bit) drives. With the band bit high the line is at vss and the channel forms whenever the phase rises above the threshold, so the capacitor loads the phase. With the bit low the line is at vdd, no channel can form, and only the depletion and overlap capacitance remain. No node of the bank floats, so the frequency settles as soon as the band lines have switched. Every phase carries the same bank, so the phases stay 45 degrees apart in every band.

A MOS capacitor tracks the transistors where a MIM capacitor tracks the passives corner, and with a bias current that holds over the crossings this is what holds the range there. At ff the oxide is thinner and the threshold lower, so the bank loads the ring more just where the devices are fast, and the band steps come out within 6.3% to 7.7% at every corner and crossing. The MIM bank moved with the cap corner instead (1.35 um units, +26% and -22% with the edge term), so its steps were 11.6% at slow and 7.5% at fast, and band 15 spread by a factor of 1.97 between the fast and slow corners.

The ibias diode is made of 70 units (0.42/0.5 um), so one unit carries 286 nA and one DAC LSB is 1/16 of a unit. A fixed 227-unit device sinks 65 uA at code 0. DAC bits 0 to 3 are stacks of 16, 8, 4 and 2 units in series, bits 4 to 7 are 1, 2, 4 and 8 units, and bits 8 and 9 are decoded into three 16-unit cells by their switches (dac8 or dac9, dac9, dac8 and dac9). The DAC and the fixed device sum into the head diode through a switch that opens when en is low. The head diode (PMOS 2/0.3 um, six fingers) is copied once into the tail diode. A stack of k units in series carries close to 1/k of a unit, because its devices have the diode's own length. Single devices of 8, 4, 2 and 1 um length, which the first cut used, carried 3.7, 6.5, 11.3 and 15.8 LSB in place of 1, 2, 4 and 8, so the frequency fell by about 20 LSB at every 16-code boundary (doc/failures/loop_dev_dac_lsb_weight.md). With the stacks the DAC is monotonic. In a DC run of the DAC alone at tt (20 uA into the diode, its output held at 1.1 V) bits 0 to 3 together give 14.2 LSB, and each 16-code boundary steps by 1.7 to 2.2 LSB. DCOs alone at band 5 (tt, kit inverter loads) give 137 ppm an LSB inside a 16-code segment and 368 ppm across its boundary, and 152 ppm an LSB on average over 32 codes. The ibias diode stays biased while en is low, so the ring starts within about 12 ns of en. Only ph0 is pulled low while en is low, because a second reset on ph4 would form a DC path through the last stage.

The block has 141 transistors and no passive device. With en low it draws only the 20 uA of ibias and the leakage of the band lines.

## How the range was set

The range must hold at every combination of 1.71/1.89 V and -40/125 C at each corner, and adjacent bands must overlap by 40% of a DAC span everywhere. The ring's frequency goes as I/(C V), so the spread to be covered is that of the starving current times that of the load. The first cut's bias cell moved from 11.6 to 38 uA over the crossings, and its MIM bank moved with the cap corner.

A scratch copy of the dco bench with a fixed 20 uA source in place of the bias cell (scratch only, `signoff sim` on 2026-12-21, working tree at d58e4c0) showed what a flat current gives with the first-cut ring:

| Crossing (fixed 20 uA) | f_min (MHz) | f_max (MHz) | overlap_pct | pushing_pct_per_pct |
|---|---|---|---|---|
| slow, -40 C, 1.71 V | 284.0 | 893.5 | 29.29 | 0.965 |
| slow, -40 C, 1.89 V | 303.9 | 985.8 | 34.89 | 0.622 |
| slow, 125 C, 1.71 V | 332.8 | 1006 | 16.32 | 0.579 |
| fast, -40 C, 1.71 V | 480.2 | 1190 | 58.2 | 0.646 |
| fast, 125 C, 1.71 V | 532.5 | 1250 | 52.06 | 0.352 |
| fast, 125 C, 1.89 V | 546.0 | 1299 | 55.28 | 0.235 |

A flat current alone mends the range, but the Vgs/R reference that was tried for the bias cell (doc/bias.md) still moves with the resistor corner (16.5 uA at slow, 23.9 uA at fast). With the MIM bank the fast corner then read f_min = 611.7 MHz and the slow corner overlap 21%, because the MIM steps grow at cap high while the DAC span shrinks there. Binary weights cannot make the steps equal (the first step sets the unit), and a thermometer bank would have added a decoder and 120 devices to every run. The bank was therefore moved to NMOS capacitors, whose steps follow the transistors:

| Bank and heads (same date and tree, the Vgs/R bias cell with R1 at 19 um, 8% above its final current) | Corner | f_min (MHz) | f_max (MHz) | overlap_pct |
|---|---|---|---|---|
| MIM 1.35 um units, heads 36 | slow | 311.0 | 960.3 | 21.12 |
| MIM 1.35 um units, heads 36 | fast | 611.7 | 1494 | 55.88 |
| nfet 1/0.75 um units, heads 36 | slow | 337.6 | 776.7 | 56.78 |
| lvt 1/0.75 um units, heads 40 | slow | 367.8 | 874.5 | 46.92 |
| lvt 1/0.75 um units, heads 40 | fast | 518.9 | 1265 | 56.51 |
| lvt 0.5/1.5 um units, heads 40 | slow | 385.7 | 938.7 | 42.52 |

The off capacitance of a MOS unit (depletion under the gate and the overlap) adds to the fixed load and costs f_max, so the heads went from 36 to 40 fingers, and the units became long and narrow (0.42/1.6 um), which keeps the overlap share small. Heads and tails twice as long (0.6 um at the same W/L) made the inverters, not the heads, set the delay, so the DAC span fell to 9% and the overlap to 17%.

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

A slot with fewer than 2 whole periods, a slot whose halves differ, a missing setting, a missing table or an unreadable log makes the post script exit with an error, so a run never passes on a partial slot. The slowest crossing sets the slot lengths. The slots were sized for the first-cut DCO, whose band 15 ran at 188 MHz at ss, 1.71 V, -40 C with high RC. The present DCO runs at 373.9 MHz there, so every slot holds about twice as many periods as it needs. The bench prints its own run time as run_seconds, read from ngspice's `rusage` report in the log. The low supply level is measured twice, and pushing takes the mean of its two slots, which cancels a steady drift between them.

Every pass meets the bands in the same order, so that both code ends of a band are measured in the same state of the band bank, which crept after every change with the MIM bank (see Limits). Each setting is therefore measured between about 2 and 25 ns after it is applied.

When no band reaches 756.25 MHz, the post script says so and prints the other figures without the channel.

## Measured figures

The figures below were printed by the dco bench on 2026-12-21 on the working tree of commit aebeb46 (the first cut's bias cell and DAC with the NMOS capacitor bank), with `signoff sim signoff/pll.toml dco --corner CORNER -j 2` at tt and slow and `-j 4` at fast, which run each corner and its four crossings. The crossing rows are those of range_low_pvt, range_high_pvt, band_overlap_pvt and dnl, and the last two crossings of slow and fast repeat their corners. A band and code of "-" means that no band reaches 756.25 MHz.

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

The locked rows (range_low, range_high and band_overlap at least 10%) hold at the three corners. The project's rows at the crossings are missed where the beta multiplier's current moves: range_low_pvt at 125 C and 1.89 V at tt (638.4 MHz) and fast (759.9 MHz, and 663.3 MHz at 1.71 V), range_high_pvt at -40 C at slow (640.5 and 729.5 MHz), and band_overlap_pvt at 125 C at every corner (24.78% to 38.9%), where the larger current starves the heads less and the DAC span of the fast bands shrinks. band_overlap_corners is missed at slow (38.9%). The DNL is that of the first cut's stacked LSBs (DAC linearity, below). The run times were taken with three to ten simulations on the eight cores.

## Range with the Vgs/R bias cell

With the Vgs/R bias cell of doc/bias.md (Vgs/R reference tried) the range and the band overlap held at every corner and crossing. That cell was not adopted, because its output settles too slowly for the loop bench (doc/failures/bias_vgs_settling.md), so the DCO runs from the first cut's beta multiplier again and its range at the crossings follows that cell's 10.7 to 26.6 uA (Measured figures). The figures below were printed by the dco bench (benches/dco.sp with benches/dco_figures.py) on 2026-12-21 on the working tree at commit d5fee3e, one run a corner or crossing, with `signoff sim CONFIG dco --corner CORNER -j 1` and `--at temp=T --at vdd=V` for a crossing. CONFIG was a private copy of the bench entry that allows 6 minutes a run (doc/failures/dco_bench_time_limit.md). The crossing rows are those of range_low_pvt, range_high_pvt and band_overlap_pvt, and the last two crossings of slow and fast repeat their corners.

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

Every row holds the range and the overlap. The least margins are f_max at slow, -40 C, 1.71 V (846.8 MHz, 5.9% above 800 MHz), f_min at fast (561.9 MHz, 6.4% below 600 MHz) and the overlap at fast, 125 C, 1.71 V (46.26%). The largest band step lies between 6.3% and 7.7% at every corner and crossing, always between bands 0 and 1, and the narrowest DAC span of a run between 12.8% (band 0 at fast, 125 C, 1.71 V) and 18.0%. The run times were taken with eight to ten simulations on the eight cores. At tt the deck took 195,429 Newton iterations against 187,175 with the first-cut DCO and bias cell, over the same 47,022 time points, and the two ran side by side in 206.1 and 209.1 s (scratch copies of the deck with each pair of cells, same date, load average 6 to 7), so the bench is no slower.

## Band table at tt

From the tt run of Measured figures (dco_table.csv beside the run):

| Band | Code 0 (MHz) | Code 512 (MHz) | Code 1023 (MHz) |
|---|---|---|---|
| 0 | 971 | 1051 | 1120 |
| 1 | 906 | 981 | 1048 |
| 2 | 849 | 921 | 984 |
| 3 | 799 | 868 | 928 |
| 4 | 754 | 820 | 878 |
| 5 | 715 | 778 | 834 |
| 6 | 679 | 739 | 793 |
| 7 | 647 | 705 | 756 |
| 8 | 618 | 673 | 723 |
| 9 | 591 | 645 | 693 |
| 10 | 567 | 618 | 665 |
| 11 | 544 | 594 | 639 |
| 12 | 523 | 571 | 615 |
| 13 | 504 | 551 | 593 |
| 14 | 486 | 531 | 572 |
| 15 | 469 | 513 | 553 |

The tuning plot below was drawn by scripts/plot_dco.py from the runs with the Vgs/R bias cell and shows the shape of the curves. You can draw it again from the run folders of the tt, slow and fast runs, for example:

    .venv/bin/python scripts/plot_dco.py TT/dco_table.csv --corner slow SLOW/dco_table.csv --corner fast FAST/dco_table.csv

![DCO tuning curves](img/dco_tuning.png)

## DAC linearity

Every DAC cell adds its current independently of the others, so the step from code c to c+1 depends only on which bits change. It switches on the lowest zero bit of c (above code 255, the next 16-unit cell) and switches off every bit below it. The DAC therefore has eleven distinct steps, at the carries 0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 63/64, 127/128, 255/256, 511/512 and 767/768, and every other step repeats one of them. The bench's operating points cover the two codes of every carry and, for each carry, the code after it with bit 4 cleared and the code 16 above that (0 and 16 for the carry 15/16). The post script divides each carry's step in vp by the local LSB, a sixteenth of the step of the bit-4 unit cell beside it, and prints the worst DNL with its sign as dnl_lsb. Because the LSB is taken locally, the smooth curvature of vp against current does not read as DNL. The row dnl holds dnl_lsb within +-0.5 LSB at every combination of 1.71/1.89 V and -40/125 C at each corner.

The DAC with series-stacked LSBs misses the row. In scratch DC sweeps of all 1024 codes of this DAC alone (ideal 20 uA into the ibias diode, a copy of the head diode from vdd, 2026-12-21) the carries read +0.61 LSB at 15/16, +0.60 at 31/32, +0.38 at 127/128, -0.30 at 255/256 and -0.90 at 767/768 at tt, and -2.24 LSB at 767/768 at slow. In the dco bench (Measured figures) it reads -2.233 to +0.940 LSB over the corners and crossings, so the row dnl is missed at every corner and crossing. The smallest worst-case reading is +0.595 LSB, at fast.

A DAC built from one unit device met the row at every corner and crossing in the dco bench (-0.126 to +0.131 LSB): bits 0 to 3 as 1, 2, 4 and 8 units on a 16-unit LSB diode fed with one unit through a PMOS mirror, every cell cascoded by one low-threshold device with its gate referenced to vss, and switch widths that follow their cells. It was not adopted, because its cascode bias had a zero-current state and, with a start-up device, still took about 500 ns to settle after a supply ramp, which the loop bench cannot wait out (doc/failures/dco_dac_start_up.md, dco_dac_cascode_headroom.md and dco_dac_lsb_drain_voltage.md).

## Drift after calibration

A channel calibrated at one supply end must keep lock while the supply moves to the other, and only the DAC follows the drift. The table gives, for each corner and temperature, the drift from 1.71 to 1.89 V (the mean of the pushing measured at the two ends, times the 10% span), in LSB at the least K_DCO measured at the channel, and the room that the least overlap of the two runs leaves to the worst channel, which is half the overlap times the 1023-code span. All figures come from the runs of Measured figures.

| Corner and temperature | Pushing at 1.71 / 1.89 V (%/%) | Drift from 1.71 to 1.89 V | Least K_DCO at the channel (ppm an LSB) | Drift (LSB) | Least overlap | Room the overlap leaves (LSB) | Margin (LSB) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 1.209 / 0.853 | 10.31% | 162.8 | 633 | 64.53% | 330 | -303 |
| tt, 125 C | 1.567 / 1.097 | 13.32% | 100.3 | 1328 | 33.46% | 171 | -1157 |
| slow, -40 C | 1.223 / 0.881 | 10.52% | no band reaches the channel at both ends | | 66.95% | 342 | |
| slow, 125 C | 1.586 / 1.047 | 13.16% | 110.9 | 1187 | 38.44% | 197 | -990 |
| fast, -40 C | 1.304 / 0.878 | 10.91% | 156.4 | 697 | 60.87% | 311 | -386 |
| fast, 125 C | 1.534 / 1.189 | 13.61% | no band reaches the channel at one end | | 24.78% | 127 | |

With the first cut's bias cell and DAC the overlap leaves far too little room: the drift needs 633 to 1328 LSB where the overlap leaves 171 to 330, because the pushing is 0.85 to 1.59 %/%. At the stretch row's 0.3 %/% the drift would be about 190 LSB, which every overlap above 37% covers. K_DCO at other channels and codes is not in the table, and the model's drift_room_lsb over every channel is not built yet.

With the Vgs/R bias cell and the cascoded DAC, which were not adopted (doc/bias.md and DAC linearity), the same table read from their dco bench runs (`signoff sim signoff/pll.toml dco --corner CORNER -j 2`, 2026-12-21, commit 00633b0) gave room to spare at 125 C at every corner (2 to 59 LSB) and left 27 and 83 LSB too little at -40 C at fast and slow, with pushing of 0.17 to 0.76 %/%.

## Limits

The band bank has no floating node, so the frequency does not creep after a band change. In a scratch run of one DCO with its bias cell and kit inverter loads as in the bench (ngspice, tt, 2026-12-21, commit d5fee3e), band 0 at code 0, switched from band 15 at 50 ns, read 979.50 MHz from 60 to 100 ns and 979.40 MHz from 950 to 1000 ns, a change of -0.01% where the MIM bank rose by 0.80%. The bench still steps the bands in one order in every pass, which it adopted for the creep.

The 20 ps time step reads high frequencies low. In a scratch run of one DCO at band 0, code 1023 at fast (2026-12-20, working tree after 32b5e77, MIM bank) the ring read 1258.95 MHz at 20 ps, 1264.10 MHz at 10 ps and 1265.25 MHz at 5 ps, so f_max at fast is about 0.5% low and the error scales with the square of the frequency. A 10 ps step would double the run time, so the bench keeps 20 ps.

Supply pushing is 1.04 %/% at tt, 1.59 at slow and 0.88 at fast, and 0.85 to 1.57 %/% over the crossings (Measured figures), so the stretch row (0.3) is missed. About half comes from the first cut's bias cell, whose output rises by 0.87% for 1% of supply, and 0.3 to 0.5 %/% from the DAC, whose output sits one diode below vdd. The Vgs/R bias cell and the cascoded DAC brought it to 0.31 to 0.43 %/% at the corners but were not adopted (doc/bias.md, DAC linearity). At ss, -40 C and 1.71 V the ring's PMOS are also short of headroom. Low-threshold PMOS in the ring inverters (0.35 um, the kit's shortest) brought pushing to 0.30 %/% at tt and 0.39 at slow in scratch runs with the Vgs/R cell, but cost 20% to 28% of f_max, so the ring was not changed (doc/failures/dco_pushing.md).

The NMOS capacitors load the phases with a nonlinear capacitance, which the ring's waveforms already include. Their share of the load falls at low supply and at cold, where the threshold rises, so the band steps are 6.3% at ss, -40 C, 1.71 V against 7.7% at ss, 125 C, 1.89 V.

No mismatch run has been made on this block.

## Requirements for the next revision

- The range holds at every combination of 1.71/1.89 V and -40/125 C at each corner (rows range_low_pvt and range_high_pvt), which needs a starving current that does not follow the resistor corner and temperature, from a bias cell that settles within 0.1% by about 50 ns after en (doc/bias.md).
- Band steps stay at most 0.6 of the DAC span at every corner and crossing (rows band_overlap_pvt and band_overlap_corners). The NMOS bank's steps already do, and the DAC span shrinks only where the current is high.
- Pushing comes down toward 0.3 %/% at every corner, because the drift room of the loop is taken at that figure (Drift after calibration).
- DNL stays within ±0.5 LSB at every code (row dnl), with a DAC whose bias starts and settles within a few nanoseconds (doc/failures/dco_dac_start_up.md), and a DAC step settles within a few nanoseconds, so that the frequency of a code does not depend on the codes before it (doc/failures/dco_dac_settling.md).
