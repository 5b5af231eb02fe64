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

Each stage has two inverters (PMOS 8 um, NMOS 4 um, minimum length) and a cross-coupled latch of half their width between its outputs. The latch holds the two outputs in opposition, so the eight inverters run as a differential ring of four stages. The stage taking ph(k) and ph(k+4) drives ph(k+5) and ph(k+1). The inverters and latch of a stage share one head PMOS to vdd and one tail NMOS to vss, both at twice the minimum length (0.3 um) to lower flicker noise. Heads and tails are 40 fingers against the six of their diodes (6.7 times), which is still weak enough that they, not the inverters, set the stage current, and fast enough that band 0 reaches 800 MHz at ss, -40 C and 1.71 V.

The band bank hangs four low-threshold NMOS capacitors (0.42/1.6 um units, 1, 2, 4 and 8 units) on every phase. The gate of each capacitor is the phase, its body is vss, and its source and drain sit on the inverted band line of its bit, which a kit-sized inverter (2 um devices, one per bit) drives. With the band bit high the line is at vss and the channel forms whenever the phase rises above the threshold, so the capacitor loads the phase. With the bit low the line is at vdd, no channel can form, and only the depletion and overlap capacitance remain. No node of the bank floats, so the frequency settles as soon as the band lines have switched. Every phase carries the same bank, so the phases stay 45 degrees apart in every band.

A MOS capacitor tracks the transistors where a MIM capacitor tracks the passives corner, and this is what holds the range at the crossings. At ff the oxide is thinner and the threshold lower, so the bank loads the ring more just where the devices are fast, and the band steps come out within 6.3% to 7.7% at every corner and crossing. The MIM bank moved with the cap corner instead (1.35 um units, +26% and -22% with the edge term), so its steps were 11.6% at slow and 7.5% at fast, and band 15 spread by a factor of 1.97 between the fast and slow corners.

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

From the tt run above (dco_table.csv beside the run):

| Band | Code 0 (MHz) | Code 512 (MHz) | Code 1023 (MHz) |
|---|---|---|---|
| 0 | 948 | 1027 | 1097 |
| 1 | 884 | 959 | 1026 |
| 2 | 828 | 900 | 964 |
| 3 | 779 | 848 | 908 |
| 4 | 736 | 801 | 859 |
| 5 | 697 | 759 | 815 |
| 6 | 662 | 722 | 775 |
| 7 | 630 | 688 | 739 |
| 8 | 602 | 657 | 707 |
| 9 | 576 | 629 | 677 |
| 10 | 552 | 603 | 649 |
| 11 | 530 | 579 | 624 |
| 12 | 510 | 557 | 600 |
| 13 | 491 | 537 | 579 |
| 14 | 473 | 518 | 559 |
| 15 | 457 | 500 | 540 |

![DCO tuning curves](img/dco_tuning.png)

The plot was drawn by scripts/plot_dco.py from the dco_table.csv files of the tt, slow and fast runs in the table above. You can draw it again from the run folders of any three runs, for example:

    .venv/bin/python scripts/plot_dco.py TT/dco_table.csv --corner slow SLOW/dco_table.csv --corner fast FAST/dco_table.csv

## DAC linearity

Every DAC cell adds its current independently of the others, so the step from code c to c+1 depends only on which bits change. It switches on the lowest zero bit of c (above code 255, the next 16-unit cell) and switches off every bit below it. The DAC therefore has eleven distinct steps, at the carries 0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 63/64, 127/128, 255/256, 511/512 and 767/768, and every other step repeats one of them. The bench's operating points cover the two codes of every carry and, for each carry, the code after it with bit 4 cleared and the code 16 above that (0 and 16 for the carry 15/16). The post script divides each carry's step in vp by the local LSB, a sixteenth of the step of the bit-4 unit cell beside it, and prints the worst DNL with its sign as dnl_lsb. Because the LSB is taken locally, the smooth curvature of vp against current does not read as DNL. The row dnl holds dnl_lsb within +-0.5 LSB at every combination of 1.71/1.89 V and -40/125 C at each corner.

The DAC with series-stacked LSBs misses the row. In scratch DC sweeps of all 1024 codes of this DAC alone (ideal 20 uA into the ibias diode, a copy of the head diode from vdd, 2026-12-21) the carries read +0.61 LSB at 15/16, +0.60 at 31/32, +0.38 at 127/128, -0.30 at 255/256 and -0.90 at 767/768 at tt, and -2.24 LSB at 767/768 at slow. The dco bench's own figures are in the CI run of the README.

A DAC built from one unit device met the row at every corner and crossing in the dco bench (-0.126 to +0.131 LSB): bits 0 to 3 as 1, 2, 4 and 8 units on a 16-unit LSB diode fed with one unit through a PMOS mirror, every cell cascoded by one low-threshold device with its gate referenced to vss, and switch widths that follow their cells. It was not adopted, because its cascode bias had a zero-current state and, with a start-up device, still took about 500 ns to settle after a supply ramp, which the loop bench cannot wait out (doc/failures/dco_dac_start_up.md, dco_dac_cascode_headroom.md and dco_dac_lsb_drain_voltage.md).

## Drift after calibration

A channel calibrated at one supply end must keep lock while the supply moves to the other, and only the DAC follows the drift. The table gives, for each corner and temperature, the drift from 1.71 to 1.89 V (the mean of the pushing measured at the two ends, times the 10% span), in LSB at the least K_DCO measured at the channel, and the room that the least overlap of the two runs leaves to the worst channel, which is half the overlap times the 1023-code span. All figures come from the runs of Measured figures.

| Corner and temperature | Pushing at 1.71 / 1.89 V (%/%) | Drift from 1.71 to 1.89 V | Least K_DCO at the channel (ppm an LSB) | Drift (LSB) | Least overlap | Room the overlap leaves (LSB) | Margin (LSB) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.854 / 0.549 | 7.02% | 138.5 | 506 | 59.23% | 303 | -204 |
| tt, 125 C | 0.491 / 0.324 | 4.07% | 142.0 | 287 | 48.54% | 248 | -39 |
| slow, -40 C | 0.990 / 0.627 | 8.08% | 135.8 | 595 | 61.30% | 314 | -282 |
| slow, 125 C | 0.557 / 0.372 | 4.64% | 145.8 | 318 | 49.66% | 254 | -64 |
| fast, -40 C | 0.765 / 0.506 | 6.35% | 153.8 | 413 | 56.69% | 290 | -123 |
| fast, 125 C | 0.453 / 0.295 | 3.74% | 146.0 | 256 | 46.26% | 237 | -19 |

The overlap leaves too little room at every corner and temperature, by 19 to 282 LSB, because the pushing is 0.29 to 0.99 %/%. At the stretch row's 0.3 %/% the drift would be about 190 LSB, which every overlap above 37% covers. K_DCO at other channels and codes is not in the table, and the model's drift_room_lsb over every channel is not built yet. The cascoded DAC above brought the drift within the room at 125 C at every corner (2 to 59 LSB to spare) and left 27 and 83 LSB too little at -40 C at fast and slow, in the runs named in its failure note.

## Limits

The band bank has no floating node, so the frequency does not creep after a band change. In a scratch run of one DCO with its bias cell and kit inverter loads as in the bench (ngspice, tt, 2026-12-21, commit d5fee3e), band 0 at code 0, switched from band 15 at 50 ns, read 979.50 MHz from 60 to 100 ns and 979.40 MHz from 950 to 1000 ns, a change of -0.01% where the MIM bank rose by 0.80%. The bench still steps the bands in one order in every pass, which it adopted for the creep.

The 20 ps time step reads high frequencies low. In a scratch run of one DCO at band 0, code 1023 at fast (2026-12-20, working tree after 32b5e77, MIM bank) the ring read 1258.95 MHz at 20 ps, 1264.10 MHz at 10 ps and 1265.25 MHz at 5 ps, so f_max at fast is about 0.5% low and the error scales with the square of the frequency. A 10 ps step would double the run time, so the bench keeps 20 ps.

Supply pushing is 0.51 to 0.56 %/% at the three corners, 0.29 to 0.99 %/% over the twelve crossings and 1.29 %/% at ss, -40 C, 1.71 V with low RC (doc/crossings.md), so the stretch row (0.3) is still missed. The bias cell now adds only about 0.1 %/%. The rest is the DCO's own: the DAC's output sits one diode below vdd, so its current rises by 0.3 to 0.5 %/%, and at ss, -40 C and 1.71 V the ring's PMOS are short of headroom. Low-threshold PMOS in the ring inverters (0.35 um, the kit's shortest) brought pushing to 0.30 %/% at tt and 0.39 at slow in scratch runs, but cost 20% to 28% of f_max, so the ring was not changed. A DAC output held at a fixed voltage, faster low-threshold inverters and a regulated ring supply are the next steps (doc/failures/dco_pushing.md).

The NMOS capacitors load the phases with a nonlinear capacitance, which the ring's waveforms already include. Their share of the load falls at low supply and at cold, where the threshold rises, so the band steps are 6.3% at ss, -40 C, 1.71 V against 7.7% at ss, 125 C, 1.89 V.

No mismatch run has been made on this block.

## Requirements for the next revision

- Pushing comes down toward 0.3 %/% at every corner, because the drift room of the loop is taken at that figure. The DAC output and the ring's headroom at ss and -40 C are what is left.
- DNL stays within ±0.5 LSB at every code (row dnl_lsb), and a DAC step settles within a few nanoseconds, so that the frequency of a code does not depend on the codes before it (failure note "DCO frequency settles for tens of nanoseconds after a DAC step").
