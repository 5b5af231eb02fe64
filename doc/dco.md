# DCO

The DCO is a four-stage differential ring whose stages are current starved from a 10-bit current DAC, with a 4-bit binary MIM band bank on every stage output. The band code sets the range coarsely, and the DAC code tunes within a band by 17% to 19% at tt. The ring gives eight phases 45 degrees apart to the interpolator. The schematic is xschem/dco.sch, netlisted by `make build/xschem/dco.spice`.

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

The ibias diode is made of 64 units (0.42/0.5 um), so one unit carries 313 nA in the diode and about 283 nA in a DAC cell, whose drain sits lower. One DAC LSB is 1/16 of a unit. A fixed 227-unit device sinks 65 uA at code 0. Every DAC device is a whole unit. Bits 4 to 7 are 1, 2, 4 and 8 units on the ibias gate, and bits 8 and 9 are decoded into three 16-unit cells by their switches (dac8 or dac9, dac9, dac8 and dac9). Bits 0 to 3 are 1, 2, 4 and 8 units on the gate vl of a 16-unit LSB diode (MLD), which a PMOS mirror (MPB and MPL, 0.42/1 um, 4 to 1) feeds with one unit from a 4-unit feeder (MCB). Each switch is the minimum device times its cell's unit count, so that every switch drops the same voltage.

Every cell and the fixed device drain into the node cs under one low-threshold cascode (MCAS, 64/0.15 um), whose drain sum goes through the enable switch into the head diode (PMOS 2/0.3 um, six fingers), which is copied once into the tail diode. The cascode holds cs between 0.17 and 0.43 V over the corners and crossings, so the cells' current does not follow the head diode's voltage. The feeder and the LSB diode have small low-threshold cascodes of their own (MCBC and MLDC) on the same gate, which hold their drains near cs, so the LSB weight does not depend on drain voltage either (doc/failures/dco_dac_lsb_drain_voltage.md). The cascode gate vcas is the gate of a diode of four 0.42/2 um fingers, fed with 32 units by a short PMOS mirror (MPV and MPVC) from a 16-unit feeder (MFV) on the ibias gate. This branch depends on ibias alone, so the DAC has no state without current (doc/failures/dco_dac_start_up.md), and it follows the bias cell within a few nanoseconds. MKV, a PMOS from vdd to vl that conducts while en is low, starts vl above its level, so that the LSB diode pulls vl down with far more than its one-unit feed when the bias comes up (doc/failures/dco_dac_bias_slew.md).

The series stacks of the first cut (16, 8, 4 and 2 units for bits 0 to 3) read up to -2.23 LSB of DNL and settled for tens of nanoseconds after a code step, because a stack of k units recharges its inner nodes with 1/k of a unit (doc/failures/dco_dac_settling.md). The ibias diode stays biased while en is low, so the ring starts within about 12 ns of en. Only ph0 is pulled low while en is low, because a second reset on ph4 would form a DC path through the last stage.

The block has 118 transistors and 32 MIM capacitors, 15 transistors fewer than the first cut. With en low and the bias cell off it draws nothing. With en low and the bias cell running, it draws about 27 uA from vdd at tt beside the 20 uA of ibias, because the DAC's bias branches run from ibias and MKV holds vl up through the LSB diode. In the core the bias cell and the DCO share one enable, so this case does not arise there.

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

The figures below were printed by the dco bench on 2026-12-21 with this DCO and the Vgs/R bias cell (doc/bias.md), with `signoff sim signoff/pll.toml dco --corner CORNER -j 2` at tt and `-j 1` at slow and fast on the working tree of commit 60cce85, which runs each corner and its four crossings. The crossing rows are those of range_low_pvt, range_high_pvt, band_overlap_pvt and dnl, and the crossing at the corner's own supply and temperature repeats the corner. A band and code of "-" means that no band reaches 756.25 MHz. The run times were taken with six to ten other simulations on the eight cores.

| Corner | f_min_mhz (max 600) | f_max_mhz (min 800) | overlap_pct (min 40) | pushing_pct_per_pct (stretch, max 0.3) | dnl_lsb (within 0.5) | Supply current at band 7, code 512 (mA) | Band and code for 756.25 MHz | K_DCO there (ppm an LSB) | run_seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 392.2 | 1101 | 45.33 | 0.2842 | +0.081 | 0.9921 | 4, 598.6 | 154.1 | 264.8 |
| tt, -40 C, 1.71 V | 371.7 | 1035 | 45.87 | 0.6039 | +0.231 | 0.8673 | 3, 513 | 150.1 | 273.9 |
| tt, -40 C, 1.89 V | 384.6 | 1100 | 50.28 | 0.2827 | +0.102 | 1.005 | 4, 662 | 164.5 | 195.6 |
| tt, 125 C, 1.71 V | 406.5 | 1099 | 39.53 | 0.302 | -0.043 | 0.9972 | 4, 477.8 | 158 | 197.8 |
| tt, 125 C, 1.89 V | 412.3 | 1141 | 44.12 | 0.1277 | -0.140 | 1.132 | 4, 350 | 172.2 | 198.3 |
| slow | 293.2 | 923.4 | 25.98 | 0.3114 | -0.052 | 0.8319 | 1, 341.7 | 157.4 | 196.1 |
| slow, -40 C, 1.71 V | 262.9 | 844.3 | 34.88 | 0.6682 | +0.220 | 0.7148 | 0, 294.6 | 171.1 | 202.7 |
| slow, -40 C, 1.89 V | 273.2 | 903.4 | 39.85 | 0.3126 | +0.076 | 0.8291 | 1, 615 | 168 | 188.4 |
| slow, 125 C, 1.71 V | 293.2 | 923.4 | 25.98 | 0.3114 | -0.052 | 0.8319 | 1, 341.7 | 157.4 | 198.7 |
| slow, 125 C, 1.89 V | 297.5 | 962.5 | 31.01 | 0.1238 | -0.150 | 0.9433 | 2, 806.9 | 149.1 | 200.4 |
| fast | 566.4 | 1407 | 58.83 | 0.2838 | +0.104 | 1.266 | 10, 537.1 | 164.6 | 224.6 |
| fast, -40 C, 1.71 V | 548.3 | 1329 | 55.42 | 0.5757 | +0.227 | 1.092 | 9, 518.9 | 150.4 | 221.3 |
| fast, -40 C, 1.89 V | 566.4 | 1407 | 58.83 | 0.2838 | +0.104 | 1.266 | 10, 537.1 | 164.6 | 236.4 |
| fast, 125 C, 1.71 V | 577.2 | 1329 | 49.74 | 0.3276 | -0.095 | 1.229 | 10, 568.1 | 133 | 198.8 |
| fast, 125 C, 1.89 V | 586 | 1379 | 54.26 | 0.1408 | -0.197 | 1.398 | 10, 430.4 | 163.1 | 230.4 |

The locked rows hold at the three corners, and the project's rows range_low_pvt, range_high_pvt and dnl hold at every corner and crossing. The overlap is missed at slow (25.98% at the corner, 34.88% to 39.85% at its other crossings) and at tt, 125 C, 1.71 V (39.53%), so band_overlap_pvt and band_overlap_corners stay on signoff/pending. The overlap is set by the MIM bank, whose first step (from band 0 to band 1) is about 12% at slow against a DAC span of about 16%, so neither the bias cell nor the DAC can mend it. The stretch row pushing is met at tt (0.284 %/%) and fast (0.284) and missed at slow (0.311), and over the crossings it reads 0.124 to 0.668 %/%, highest at -40 C and 1.71 V.

With the first cut's bias cell, the whole-unit DAC printed the table below in the same way (working tree after commit 7667878 with this DAC, about eight other simulations on the eight cores). The bias current then followed the resistor corner and temperature from 11.6 to 31.0 uA, and range_low_pvt and range_high_pvt were missed at fast, 125 C, 1.89 V (822.7 MHz) and at slow, -40 C (615.3 and 677.4 MHz).

| Corner | f_min_mhz (max 600) | f_max_mhz (min 800) | overlap_pct (min 40) | pushing_pct_per_pct (stretch, max 0.3) | dnl_lsb (within 0.5) | Supply current at band 7, code 512 (mA) | Band and code for 756.25 MHz | K_DCO there (ppm an LSB) | run_seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 408.8 | 1138 | 43.91 | 0.97 | +0.087 | 1.031 | 4, 366.8 | 172.1 | 157.9 |
| tt, -40 C, 1.71 V | 279.3 | 811.3 | 53.67 | 1.104 | +0.193 | 0.6562 | 0, 600.4 | 172.4 | 153.1 |
| tt, -40 C, 1.89 V | 305.5 | 893 | 54.7 | 0.7602 | +0.068 | 0.8011 | 1, 593.4 | 180 | 164.1 |
| tt, 125 C, 1.71 V | 510 | 1281 | 24.1 | 1.616 | +0.036 | 1.234 | 7, 324.5 | 133.2 | 177 |
| tt, 125 C, 1.89 V | 584.1 | 1467 | 25.85 | 1.098 | -0.128 | 1.574 | 10, 389.3 | 138.2 | 204.2 |
| slow | 363 | 1068 | 11.23 | 1.627 | +0.050 | 1.017 | 3, 378.2 | 134.9 | 159.8 |
| slow, -40 C, 1.71 V | 182.7 | 615.3 | 44.71 | 1.086 | +0.163 | 0.4983 | -, - | - | 156 |
| slow, -40 C, 1.89 V | 200 | 677.4 | 46.03 | 0.7734 | +0.022 | 0.6088 | -, - | - | 158.1 |
| slow, 125 C, 1.71 V | 363 | 1068 | 11.23 | 1.627 | +0.050 | 1.017 | 3, 378.2 | 134.9 | 164.2 |
| slow, 125 C, 1.89 V | 412.8 | 1223 | 14.66 | 1.017 | -0.114 | 1.286 | 5, 511.6 | 142.9 | 167 |
| fast | 494 | 1248 | 62.26 | 0.8011 | +0.085 | 1.109 | 7, 518.1 | 173.7 | 168.8 |
| fast, -40 C, 1.71 V | 448.9 | 1128 | 60.49 | 1.233 | +0.200 | 0.8999 | 5, 487.2 | 182.8 | 165.4 |
| fast, -40 C, 1.89 V | 494 | 1248 | 62.26 | 0.8011 | +0.085 | 1.109 | 7, 518.1 | 173.7 | 174.5 |
| fast, 125 C, 1.71 V | 713 | 1529 | 33.96 | 1.578 | -0.110 | 1.502 | 15, 468.1 | 122.2 | 174.1 |
| fast, 125 C, 1.89 V | 822.7 | 1748 | 33.22 | 1.213 | -0.243 | 1.934 | -, - | - | 172.6 |

The first cut, with its stacked LSBs and no cascode, printed the table below in the same way (working tree after commit aebeb46 with the first cut's DCO restored, with ten to fourteen simulations on the eight cores, so its run times are longer). Three of its crossing runs stopped at the 7-minute limit the configuration then had. Against it the whole-unit DAC moves f_min and f_max by -5.3% to +2.4%, most at slow, -40 C, 1.89 V (f_max 677.4 against 711.6 MHz), because the cascode holds the cells' drains at 0.17 V cold and 0.43 V hot, where the first cut's sat near the head diode's voltage. It widens the overlap at every point but fast, 125 C, 1.89 V (33.22% against 34.28%), and lowers the pushing by 0.04 to 0.28 %/%. f_min at slow rises from 354.4 to 363 MHz and f_max at fast falls from 1259 to 1248 MHz, both well inside their locked limits, and the crossings that the first cut missed are missed by up to 5% more.

| Corner | f_min_mhz | f_max_mhz | overlap_pct | pushing_pct_per_pct | dnl_lsb | Supply current at band 7, code 512 (mA) | Band and code for 756.25 MHz | K_DCO there (ppm an LSB) | run_seconds |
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

## Band table at tt

From the tt run of Measured figures (dco_table.csv beside the run):

| Band | Code 0 (MHz) | Code 512 (MHz) | Code 1023 (MHz) |
|---|---|---|---|
| 0 | 940 | 1025 | 1101 |
| 1 | 857 | 937 | 1008 |
| 2 | 789 | 863 | 930 |
| 3 | 730 | 800 | 863 |
| 4 | 681 | 746 | 806 |
| 5 | 637 | 699 | 755 |
| 6 | 599 | 658 | 711 |
| 7 | 565 | 621 | 672 |
| 8 | 536 | 589 | 637 |
| 9 | 509 | 559 | 606 |
| 10 | 485 | 533 | 577 |
| 11 | 463 | 509 | 551 |
| 12 | 443 | 487 | 528 |
| 13 | 424 | 467 | 506 |
| 14 | 408 | 449 | 486 |
| 15 | 392 | 432 | 468 |

The plot was drawn by scripts/plot_dco.py from the dco_table.csv files of the tt, slow and fast runs of Measured figures. You can draw it again from the run folders of those runs, for example:

    .venv/bin/python scripts/plot_dco.py TT/dco_table.csv --corner slow SLOW/dco_table.csv --corner fast FAST/dco_table.csv


## DAC linearity

Every DAC cell adds its current independently of the others, so the step from code c to c+1 depends only on which bits change. It switches on the lowest zero bit of c (above code 255, the next 16-unit cell) and switches off every bit below it. The DAC therefore has eleven distinct steps, at the carries 0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 63/64, 127/128, 255/256, 511/512 and 767/768, and every other step repeats one of them. The bench's operating points cover the two codes of every carry and, for each carry, the code after it with bit 4 cleared and the code 16 above that (0 and 16 for the carry 15/16). The post script divides each carry's step in vp by the local LSB, a sixteenth of the step of the bit-4 unit cell beside it, and prints the worst DNL with its sign as dnl_lsb. Because the LSB is taken locally, the smooth curvature of vp against current does not read as DNL. The row dnl holds dnl_lsb within +-0.5 LSB at every combination of 1.71/1.89 V and -40/125 C at each corner.

The whole-unit DAC meets the row at every corner and crossing (Measured figures), with dnl_lsb from -0.243 to +0.200 LSB. The largest errors fall at the carries from 15/16 up, where the four bits on the LSB diode turn off together, so they measure the LSB mirror's gain. Its systematic error comes from the drain voltages of the feeder and of the PMOS mirror. In scratch DC points of the bias cell and the DCO at the bench's 31 codes (the bench's carry formula, 2026-12-21), a 0.42/1 um mirror with two fingers in MCBC read -0.41 LSB at fast, 125 C, 1.89 V, and one finger, which lowers the feeder's drain, centres the error (-0.25 to +0.23 LSB over six corners and crossings). The first cut's stacked LSBs read -2.233 to +0.940 LSB in the bench, worst at the carries 767/768 and 255/256, and the same scratch points reproduce its -0.910 at tt and -2.233 at slow within 0.05 LSB.

## Start-up and code steps

The loop bench ramps the supply from zero in 2 ns, measures the DCO from 45 ns on and reads its curve one code every 20 ns from 85 ns on, skipping the first 5 ns of each code. The DCO must therefore be within about 0.05% of its settled frequency by 50 ns, drift by much less than one LSB afterwards, and follow a code step within a few nanoseconds. Scratch transients of the bias cell and the DCO (kit inv_1 loads, band 5, en raised through a kit buffer at 6 ns, 2026-12-21, this circuit and the first cut) read the ring in windows after the ramp, in ppm of its frequency from 450 to 500 ns:

| Corner | Code | 45-60 ns | 85-100 ns | 100-120 ns | 200-250 ns | Settled (MHz) | First cut, 45-60 / 85-100 / 100-120 / 200-250 ns |
|---|---|---|---|---|---|---|---|
| tt | 511 | +24 | +1 | +2 | -2 | 759.56 | -1489 / -572 / -553 / -4 |
| tt | 512 | +15 | +6 | -2 | +7 | 759.68 | -1342 / -505 / -405 / -142 |
| slow | 511 | +71 | +22 | +7 | +23 | 688.11 | |
| fast | 511 | -21 | +11 | -1 | -4 | 883.50 | |
| slow, -40 C, 1.71 V | 511 | +5883 | +2 | +5 | +2 | 366.25 | -913 / -1210 / -844 / -523 |
| fast, 125 C, 1.89 V | 511 | +176 | +137 | +145 | +98 | 1338.69 | -275 / -29 / +92 / +92 |

At slow, -40 C, 1.71 V the bias cell's own output comes up only about 35 ns after the ramp, and the ring is settled from about 55 ns. At fast, 125 C, 1.89 V the ring drifts down by 145 ppm (about one LSB there) from 100 ns to 500 ns. The first cut drifts by 92 ppm there too, so most of it is likely the band bank's floating plates (Limits), but the rest has not been traced. The same decks stepped the code 511, 512, 767, 768 and back to 767 every 100 ns. In ppm of the frequency from 40 to 95 ns after each step:

| Corner | Step | 5-10 ns | 10-20 ns | 20-40 ns | First cut at tt, 5-10 / 10-20 / 20-40 ns |
|---|---|---|---|---|---|
| tt | 511 to 512 | +292 | -18 | -9 | -1429 / -749 / -284 |
| tt | 512 to 767 | +588 | +45 | +4 | +4121 / +816 / +215 |
| tt | 767 to 768 | -1518 | +2 | +13 | -1348 / -731 / -264 |
| tt | 768 to 767 | +1992 | +31 | +23 | +2640 / +788 / +217 |
| slow | 511 to 512 | +537 | +9 | +1 | |
| slow | 512 to 767 | +1000 | +58 | +7 | |
| slow | 767 to 768 | -1375 | +60 | +7 | |
| slow | 768 to 767 | +1495 | +42 | -1 | |
| fast | 511 to 512 | -98 | -3 | -1 | |
| fast | 512 to 767 | +249 | +77 | +12 | |
| fast | 767 to 768 | -943 | -2 | +1 | |
| fast | 768 to 767 | +775 | -0 | -22 | |

A step settles to within 0.5 LSB in about 10 ns, where the first cut was still several LSB away after 20 ns. The largest steps, where the 16-unit cells switch, still move the frequency by up to 0.2% in the first 10 ns. The scratch decks are not in the repository. The loop bench's curve run at fast (`signoff sim signoff/pll.toml loop --corner fast`, 2026-12-21, this commit) read codes 614 to 624 of band 8, one code every 20 ns, with steps from -0.30 to +0.51 LSB off their mean of 172.0 ppm an LSB, where the first cut's curve at tt had read -8.9 to +4.0 LSB. That run was stopped from outside before its closed-loop runs ended, so the loop's lock and run time with this DAC were not measured.

## Drift after calibration

A channel calibrated at one supply end must keep lock while the supply moves to the other, and only the DAC follows the drift. The table gives, for each corner and temperature, the drift from 1.71 to 1.89 V (the mean of the pushing measured at the two ends, times the 10% span), in LSB at the least K_DCO measured at the channel, and the room that the least overlap of the two runs leaves to the worst channel, which is half the overlap times the 1023-code span. All figures come from the runs of the first table in Measured figures.

| Corner and temperature | Pushing at 1.71 / 1.89 V (%/%) | Drift from 1.71 to 1.89 V | Least K_DCO at the channel (ppm an LSB) | Drift (LSB) | Least overlap | Room the overlap leaves (LSB) | Margin (LSB) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.604 / 0.283 | 4.43% | 150.1 | 295 | 45.87% | 235 | -61 |
| tt, 125 C | 0.302 / 0.128 | 2.15% | 158.0 | 136 | 39.53% | 202 | +66 |
| slow, -40 C | 0.668 / 0.313 | 4.90% | 168.0 | 292 | 34.88% | 178 | -113 |
| slow, 125 C | 0.311 / 0.124 | 2.18% | 149.1 | 146 | 25.98% | 133 | -13 |
| fast, -40 C | 0.576 / 0.284 | 4.30% | 150.4 | 286 | 55.42% | 283 | -2 |
| fast, 125 C | 0.328 / 0.141 | 2.34% | 133.0 | 176 | 49.74% | 254 | +78 |

The overlap leaves room for the drift at 125 C at tt and fast (66 and 78 LSB to spare) and falls short by 2 LSB at fast, -40 C, 13 LSB at slow, 125 C, 61 LSB at tt, -40 C and 113 LSB at slow, -40 C. The pushing is highest at -40 C and 1.71 V (0.58 to 0.67 %/%), where the low-threshold NMOS of the bias cell has the least headroom, and the slow corner has the least overlap. K_DCO at other channels and codes is not in the table, and the model's drift_room_lsb over every channel is not built yet. With the first cut's bias cell and stacked DAC (working tree after commit aebeb46) the same table fell short by 426 to 1190 LSB, because the pushing was 1.0 to 1.7 %/%.

## Revision attempts

Three changes were drawn and measured for this revision and then left out, and their schematics are in the project's history. The whole-unit DAC later returned with a cascode bias of its own, and the Vgs/R bias cell with short cascoded mirrors (doc/bias.md). Each is described in a design failure note.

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

A DAC of whole unit devices, with bits 0 to 3 on a 16-unit LSB diode fed with one unit through a PMOS mirror and every cell under one low-threshold cascode whose gate is referenced to vss, read dnl_lsb from -0.126 to +0.131 LSB at every corner and crossing with the Vgs/R bias cell and the NMOS bank, and brought pushing to 0.31 to 0.43 %/% at the corners (`signoff sim signoff/pll.toml dco --corner CORNER -j 2`, 2026-12-21, commit 00633b0). Its cascode bias rested at zero current after a supply ramp, and with a start-up device it settled over about 500 ns (doc/failures/dco_dac_start_up.md, dco_dac_cascode_headroom.md and dco_dac_lsb_drain_voltage.md). It is now the block's DAC, with a cascode bias of its own and faster mirrors (Circuit).

## Limits

After a band change the frequency creeps up for more than a microsecond, because the bottom plates of the switched-off bank capacitors float and are charged only slowly through their switches. In scratch runs of one DCO built as in the bench (ngspice, 2026-12-20, working tree after 32b5e77), band 0 at code 0 at tt, switched from band 15 after 50 ns, rose by 0.80% from its first 50 ns to the span from 950 to 1000 ns, and was still rising by 80 ppm in 50 ns. At slow the overlap of bands 0 and 1, each held after such a switch, fell as the table below shows. A band with more plates off creeps more (band 0 more than band 1), so the overlap of adjacent bands shrinks as they creep.

| Time after the band change | 5 to 25 ns | 20 to 40 ns | 100 to 150 ns | 450 to 500 ns | 950 to 1000 ns |
|---|---|---|---|---|---|
| Overlap of bands 0 and 1 at slow | 12.13% | 11.75% | 11.04% | 10.41% | 10.09% |

The bench reads every setting within 25 ns of its change, so its figures are those of a freshly switched band, and the settled overlap is lower. Band 15 has no floating plate, so f_min does not creep. The failure note on the creep gives its cause and the fixes that remain open. With the present bias cell and DAC the loop bench's DCO held at the channel's code moved by -1.49 LSB from 110 to 1950 ns at slow (band 2) and by -0.03 LSB from 110 to 2110 ns at fast (band 11) (`signoff sim signoff/pll.toml loop --corner CORNER`, 2026-12-21, working tree of commit 60cce85).

The 20 ps time step reads high frequencies low. In a scratch run of one DCO at band 0, code 1023 at fast (same date and working tree) the ring read 1258.95 MHz at 20 ps, 1264.10 MHz at 10 ps and 1265.25 MHz at 5 ps, so f_max at fast is about 0.5% low and the error scales with the square of the frequency. A 10 ps step would double the run time, so the bench keeps 20 ps.

Supply pushing is 0.284 %/% at tt, 0.311 at slow and 0.284 at fast, and 0.124 to 0.668 %/% over the crossings (Measured figures), so the stretch row (0.3) is met at tt and fast and missed at slow. The bias cell moves by at most 0.085% of its output for 1% of supply, and the DAC's cascode holds the cells' current against the head diode's voltage, so what is left is the ring's own delay against its supply, largest at -40 C and 1.71 V. The first cut read 1.0 to 1.7 %/%, about half of it from its bias cell.

No mismatch run has been made on this block. The range at the supply and temperature crossings is given in Measured figures.

## Requirements for the next revision

The present DCO with the Vgs/R bias cell holds the range at every corner and crossing and meets the DNL row, and its
pushing is near 0.3 %/% at the corners. The next revision must still meet the following.

- Band steps are at most 0.6 of the DAC span, so that adjacent bands overlap by at least 40% at every corner and
  crossing (row band_overlap_pvt). The MIM bank's steps follow the capacitor corner while the DAC span follows the
  transistors, so the overlap falls to 25.98% at slow. A bank whose steps follow the transistors, at a simulation
  cost that the loop bench can carry, is needed (Revision attempts).
- Pushing comes down to 0.3 %/% at every corner and crossing, because the drift room is taken at that figure
  (Drift after calibration).
- The band bank's off plates do not float, so that the frequency does not creep after a band change.
