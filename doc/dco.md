# DCO

The DCO is a four-stage differential ring whose stages are current starved from a 10-bit current DAC, with a 4-bit binary MIM band bank on every stage output. The band code sets the range coarsely, and the DAC code tunes within a band by 24% to 28% at tt. The ring gives eight phases 45 degrees apart to the interpolator, and a minimum inverter on every phase gives div8 and the output converter their clock (phb0 and phb4). The schematic is xschem/dco.sch, netlisted by `make build/xschem/dco.spice`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | input | Active high. When low, the ring carries no current and ph0 is held low. |
| ibias | input | 20 uA sourced by the bias cell into the block's own NMOS diode of 43 units |
| band0 ... band3 | input | Band code, binary. A larger code adds capacitance and lowers the frequency. |
| dac0 ... dac9 | input | DAC code, binary. A larger code adds current and raises the frequency. |
| ph0 ... ph7 | output | Phases, ph(k+1) lagging ph(k) by T/8, ph(k+4) the complement of ph(k) |
| phb0, phb4 | output | ph0 and ph4 inverted by the phase taps, for div8 and the output converter |

Every input is a CMOS level. The band and DAC inputs drive static switches only, so you can change them at any time. The frequency follows a DAC step within about 4 ns and a band change within about 100 ns.

## Circuit

### Ring and phase taps

Each stage has two inverters (PMOS 8 um, NMOS 4 um, minimum length) and a cross-coupled latch of half their width between its outputs. The latch holds the two outputs in opposition, so the eight inverters run as a differential ring of four stages. The stage taking ph(k) and ph(k+4) drives ph(k+5) and ph(k+1). The inverters and latch of a stage share one head PMOS to vdd and one tail NMOS to vss, both at twice the minimum length (0.3 um) to lower flicker noise. Heads and tails are six times their diodes, which is weak enough that they, not the inverters, set the stage current. Only ph0 is pulled low while en is low, because a second reset on ph4 would form a DC path through the last stage.

Every phase drives one minimum inverter (NMOS 0.42 um, PMOS 0.84 um) inside the block, so that every phase carries the same load. The taps of ph0 and ph4 are the outputs phb0 and phb4, and the other six drive nothing.

### Band bank

Every phase carries four MIM capacitors of 1, 2, 4 and 8 units (1.35 um square, about 4.5 fF a unit at tt), each from the phase to its own bottom plate, which an NMOS switch (W 1 um a unit) ties to vss while its band bit is high. Every phase carries the same bank, so the phases stay 45 degrees apart in every band.

No bottom plate floats. Each plate connects through a resistor to a level line of its bit, which sits at vss while the bit is high and at vmid while it is low. vmid is about half the supply, from two xhigh poly resistors of about 18 kOhm from vdd to vss (49 uA, on whether or not en is high), stiff enough that vmid is back within a millivolt 100 ns after the largest band change at every corner. A low-threshold NMOS passes vmid to the line and a minimum NMOS pulls it to vss. An off plate follows its phase through the MIM capacitor by about 1.1 V peak to peak around vmid, so it stays between about 0.35 and 1.45 V and its switch stays off over the whole swing.

| Bit | Capacitor | Resistor | Resistance | Against the capacitor's reactance at 600 MHz |
|---|---|---|---|---|
| band0 | 4.5 fF | xhigh poly, 0.35 by 60 um | about 440 kOhm | 7.5 times |
| band1 | 9 fF | xhigh poly, 0.35 by 30 um | about 220 kOhm | 7.5 times |
| band2 | 18 fF | high poly, 0.35 by 90 um | about 90 kOhm | 6 times |
| band3 | 36 fF | high poly, 0.35 by 45 um | about 46 kOhm | 6 times |

Bits 2 and 3 use high poly, whose model is a plain resistor and costs far less simulation time than xhigh poly (Simulation cost). A switched-off unit still loads its phase through the plate's own capacitance (the switch's drain and the resistor's end), in series with the MIM capacitor.

In a scratch transient of each bit alone, driven at 756 MHz with 150 ps edges (ngspice, 2026-12-22), the capacitance seen from the phase was:

| Bit | On, tt (fF) | Off, tt (fF) | Off against on, tt | Off against on, slow and fast |
|---|---|---|---|---|
| band0 | 4.50 | 1.29 | 29% | 27% and 31% |
| band1 | 9.00 | 1.77 | 20% | 18% and 22% |
| band2 | 18.00 | 4.00 | 22% | 20% and 25% |
| band3 | 36.00 | 6.50 | 18% | 16% and 21% |

A band bit therefore adds 3.2, 7.2, 14.0 and 29.5 fF at tt, and the bench's band steps and overlaps (Measured figures) include the remaining off capacitance. The steps are no longer exactly binary. The largest, from band 7 to band 8, is about 1.6 times the smallest.

### DAC

The ibias diode is made of 43 units (0.42/0.5 um), so one unit carries about 0.47 uA. A fixed device of 150 units sinks about 70 uA at code 0. The DAC adds 64 units at full scale, 1/16 of a unit an LSB. Every cell and the fixed device drain into the node cs under one low-threshold cascode (MCAS, 64/0.15 um), whose drain goes through the enable switch into the head diode (PMOS 2/0.3 um, six fingers), which is copied once into the tail diode.

Bits 5 to 7 are 2, 4 and 8 units on the ibias gate, each switched at cs by a switch of the same number of minimum devices. Bits 8 and 9 are decoded into three 16-unit cells by their switches (dac8 or dac9, dac9, dac8 and dac9).

Bits 0 to 4 never switch at cs. A 32-unit NMOS feeder on the ibias gate, under its own low-threshold cascode, drives a PMOS diode of 32 units (0.42/0.5 um), and PMOS copies of 1, 2, 4, 8 and 16 units are steered by low-threshold NMOS switches either into the LSB diode (32 units, node vl) or into a dump diode of the same size. A fixed 32-unit copy feeds the LSB diode and a fixed 8-unit copy the dump diode, so both always carry current. The LSB diode carries 32 to 63 units, and a 2-unit output device on vl mirrors it into cs, 2 to 3.94 units, of which the code part is 1/16 of a unit an LSB. Each switch moves charge only on a node that carries tens of microamperes, and the mirror divides what reaches cs by 16, so a toggled code moves the mean frequency by at most 0.17 LSB (Creep and dither). Each PMOS device has a PMOS cascode (0.42/0.5 um a unit) whose gate pcg comes from a diode of two 0.42/1 um fingers fed with 32 units, so every copy sees the same drain voltage, and the feeder's and the LSB diode's cascodes run near the density of MCAS, so their drains sit at cs (doc/failures/dco_lsb_mirror_gain.md).

### Cascode bias

The cascode gate vcas comes from a replica of a cell at the edge of its knee, built from ibias alone. A 32-unit feeder drives a PMOS mirror (0.42/1 um), whose copy feeds a regular-threshold diode MRC (four 0.42/0.15 um fingers) on top of a replica cell of 48 units on the ibias gate. The currents are large enough that vcas, pcg and pb are settled within about 15 ns of the bias cell's output (doc/failures/dco_bias_node_slew.md). The replica cell, asked for two thirds of its saturated current, sits just below its knee, and MRC, whose threshold is higher than that of the low-threshold MCAS, puts cs one threshold step above it. cs then tracks the cells' headroom: it sits at 0.21 to 0.31 V over the corners and crossings at code 0 and 15 to 20 mV lower at code 1023, where the cells reach 95% of their saturated current at about 0.12 V, and it leaves MCAS at least 0.22 V at ss, -40 C, 1.71 V. No node of this branch depends on the DAC's output, so it has no state without current (doc/failures/dco_replica_feeder_loop.md).

The block has 245 devices, 32 MIM capacitors and 34 resistors among them. With en low and the bias cell running it draws about 49 uA through the vmid divider and about 95 uA in the DAC's feeders, copies and replica, beside the 20 uA of ibias.

## Phase loads

The DCO is sized with the loads it drives in the core: its own phase taps and, on every phase, the input inverter of the interpolator's phase buffer (interp_buf: NMOS 0.42/0.15 um and PMOS 0.84/0.15 um, driving an inverter of 1/2 um). The dco bench loads every phase with exactly that pair. The table gives the input capacitance of one phase's loads, the charge that a 756 MHz phase with 150 ps edges draws on its rising edge divided by the supply. The buffer's inverter and the tap were each driven from an ideal source in a scratch transient (ngspice, 2026-12-22, the sizes above, the tap's output unloaded as on six of the eight phases):

| Corner | Phase buffer input (fF) | With the phase tap (fF) |
|---|---|---|
| tt | 1.61 | 3.22 |
| slow (ss, 125 C, 1.71 V) | 1.61 | 3.22 |
| fast (ff, -40 C, 1.89 V) | 1.63 | 3.25 |
| ss, -40 C, 1.71 V | 1.49 | 2.99 |
| ff, 125 C, 1.89 V | 1.73 | 3.45 |

These loads are small against the up to 54 fF that the bank switches on a phase at tt. The interpolator's later phase drivers must present the phase buffer input column on every phase. The two-stage phase drivers present it within 0.15 fF at every corner and end of the table (doc/interp.md, Phase drivers).

## How the range was set

The range was first set on a first-cut ring (benches/dco_crossings.sp) with the same stages and bank and a reference current in place of the DAC, at the fast corner (ff, -40 C, 1.89 V, cap low) at band 15 and the code 0 current and at the slow corner (ss, 125 C, 1.71 V, cap high) at band 0 and the code 1023 current. The unit capacitor was then cut to 1.35 um, after the slow corner showed only 3.5% overlap between bands 0 and 1 (doc/failures/dco_slow_overlap.md).

Band overlap needs every band step to stay within 0.6 of a band's DAC span. A binary bank's relative step is largest in its low bands and grows with the cap corner, while the DAC span follows the transistors. With 64 DAC units on a 227-unit base and a 64-unit diode the current span was 28% and the overlap fell to 26% at slow. The DAC's full scale is now raised on the same base: the diode went from 64 to 43 units, so every unit carries 1.49 times the current, and the fixed device from 227 to 150 units, which keeps the code-0 current within 2%. The current span is 43%, so the top code carries 1.09 times its former current and only the bottom of the span falls relative to it. The switched-off bank now also keeps its remaining capacitance (Band bank), which shortens every band step.

## Testbenches

### dco bench

benches/dco.sp measures one DCO with its own bias cell (xschem/bias.sch), which runs from the operating point on. Every band and DAC input is driven through a sky130_fd_sc_hd__buf_2, and every phase carries the phase buffer's input inverter and the stage it drives (Phase loads). After a warm-up of 40 ns at band 14, code 0 the DCO makes three passes, at DAC codes 0, 1023 and 512, each from band 15 down to band 0, and then steps the supply 1% low, 1% high and low again at band 7, code 512. The post script benches/dco_figures.py decodes each setting from the buffered inputs and measures the frequency of ph0 - ph4 over the last 75% of the setting's slot. After its transient the deck runs 31 operating points with the ring at its DC point and reads the head diode's voltage vp at every carry of the DAC code, from which the post script takes dnl_lsb (DAC linearity).

| Item | Value |
|---|---|
| Slot of a band and code | 4.6 periods of that setting at ss, 1.71 V, -40 C with high RC (7 to 25 ns) |
| Settling before each later pass, at band 14 and the new code | 30 ns |
| Measured part of a slot | the last 75%, at least 2 whole periods, whose halves agree within 1% |
| Time step | 20 ps |
| Simulated time | 933 ns |

A slot with fewer than 2 whole periods, a slot whose halves differ, a missing setting, a missing table or an unreadable log makes the post script exit with an error. The bench prints its own run time as run_seconds, read from ngspice's `rusage` report. It runs at the three corners and, for the project rows, at every combination of 1.71/1.89 V and -40/125 C at each corner.

### Dynamic bench

benches/dco_dynamic.sp runs the same DCO, bias cell, loads and kit buffers at the three corners only. The deck picks the band that holds 756.25 MHz nearest mid code at each corner, and the code pair at which bits 0 to 3 carry into bit 4 nearest the channel's code, by the corner's supply. That carry switches all four lowest bits against one bit above them, so it is the step that the delta-sigma toggles most and the one that a slow LSB path moves most.

| Corner | Band | Lower code of the pair |
|---|---|---|
| tt | 5 | 623 |
| slow | 1 | 271 |
| fast | 11 | 527 |

The DCO starts at band 15 and the lower code, changes to the channel's band at 40 ns and holds the code until 2040 ns. It then holds the upper code, the lower code with bits 0 to 4 cleared and the lower code again for 80 ns each, and from 2280 ns it toggles the pair every 20 ns for 320 ns. The post script benches/dco_dynamic_figures.py reads the mean frequency in each window from the interpolated phase of ph0 - ph4 at the window's ends, so a window need not hold whole periods. The local LSB is a sixteenth of the step that the bit-4 cell alone makes (upper code against the cleared code).

| Figure | Definition |
|---|---|
| creep_lsb | mean frequency from 1990 to 2039 ns less that from 140 to 190 ns, in local LSB |
| dither_lsb | mean frequency from 2360 to 2600 ns (six toggle periods) less the mean of the two static codes, in local LSB |

The script exits with an error if the applied codes are not such a pair, if the toggled window does not alternate the pair, if the band moves after the change, if the local gain is not positive, or if the lower code runs more than 6% from 756.25 MHz, which would mean that the deck's band table no longer matches the DCO. It uses trap integration at a 20 ps step, because at 25 ps the fast corner rejected about 7% of its time points and needed 11.5 Newton iterations a point against 4.6 at 20 ps, which made the run 2.4 times as long.

## Measured figures

The figures below were printed by the dco bench on 2026-12-22 with this DCO, on the working tree after commit 878c235, by `signoff sim signoff/pll.toml dco -j 5 --out /work/runs/dcoA/final_dco`, which runs the three corners and each corner's four supply and temperature crossings, five runs at a time beside one or two other simulations. The crossing at a corner's own supply and temperature repeats the corner.

| Corner | f_min_mhz (max 600) | f_max_mhz (min 800) | overlap_pct (min 40) | pushing_pct_per_pct (stretch, max 0.3) | dnl_lsb (within 0.5) | Supply current at band 7, code 512 (mA) | Band and code for 756.25 MHz | K_DCO there (ppm an LSB) | run_seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 393.5 | 1158 | 62.58 | 0.3225 | +0.045 | 1.189 | 5, 634.4 | 206.5 | 205.4 |
| tt, -40 C, 1.71 V | 375.4 | 1091 | 62.89 | 0.6687 | +0.256 | 1.059 | 4, 617.7 | 198.9 | 206.3 |
| tt, -40 C, 1.89 V | 388.7 | 1172 | 66.01 | 0.3139 | +0.107 | 1.219 | 4, 402.5 | 264.8 | 209.9 |
| tt, 125 C, 1.71 V | 406.1 | 1143 | 58.48 | 0.3411 | -0.138 | 1.184 | 5, 578.7 | 184.8 | 200.2 |
| tt, 125 C, 1.89 V | 412.1 | 1197 | 61.83 | 0.1485 | -0.230 | 1.343 | 5, 459.7 | 241.4 | 204.8 |
| slow | 294.1 | 952.8 | 51.44 | 0.3482 | +0.097 | 0.9971 | 1, 259.3 | 228.1 | 179.2 |
| slow, -40 C, 1.71 V | 268.9 | 890.1 | 56.49 | 0.7492 | +0.396 | 0.8935 | 1, 636.6 | 194.8 | 212.7 |
| slow, -40 C, 1.89 V | 279.6 | 963.9 | 60.39 | 0.3401 | +0.259 | 1.028 | 1, 367.7 | 269.2 | 189.3 |
| slow, 125 C, 1.71 V | 294.1 | 952.8 | 51.44 | 0.3482 | +0.097 | 0.9971 | 1, 259.3 | 228.1 | 200.7 |
| slow, 125 C, 1.89 V | 298.5 | 1001 | 55.18 | 0.1456 | -0.076 | 1.126 | 2, 596.1 | 205 | 211 |
| fast | 568.8 | 1501 | 70.73 | 0.3208 | -0.106 | 1.509 | 11, 525.5 | 225 | 231 |
| fast, -40 C, 1.71 V | 550 | 1405 | 68.21 | 0.6339 | +0.121 | 1.307 | 10, 565.8 | 201 | 260.3 |
| fast, -40 C, 1.89 V | 568.8 | 1501 | 70.73 | 0.3208 | -0.106 | 1.509 | 11, 525.5 | 225 | 264 |
| fast, 125 C, 1.71 V | 576.2 | 1390 | 63.88 | 0.3681 | -0.303 | 1.451 | 10, 429.2 | 218.7 | 248.5 |
| fast, 125 C, 1.89 V | 585.3 | 1453 | 67.35 | 0.1644 | -0.404 | 1.652 | 11, 480.3 | 230.4 | 268.2 |

Every locked row of the bench holds at the three corners, and the project rows range_low_pvt (at most 585.3 MHz, at fast, 125 C, 1.89 V), range_high_pvt (at least 890.1 MHz, at slow, -40 C, 1.71 V), band_overlap_pvt and band_overlap_corners (at least 51.44%, at slow) and dnl (-0.404 to +0.396 LSB) hold at every corner and crossing. The stretch row pushing reads 0.321 to 0.348 %/% at the corners and is missed, and over the crossings it reads 0.146 to 0.749 %/%, highest at -40 C and 1.71 V.

K_DCO near 756.25 MHz is 206.5 ppm an LSB at tt (band 5, code 634.4), 228.1 at slow (band 1, code 259.3) and 225.0 at fast (band 11, code 525.5), and 184.8 to 269.2 over the crossings. It is higher than the plan's 160 ppm because the DAC's span grew (How the range was set), and the loop's gains must be set from it.

## Band table at tt

From the tt run of Measured figures (dco_table.csv beside the run):

| Band | Code 0 (MHz) | Code 512 (MHz) | Code 1023 (MHz) | Span over code 0 |
|---|---|---|---|---|
| 0 | 931 | 1054 | 1158 | 24.4% |
| 1 | 860 | 976 | 1074 | 25.0% |
| 2 | 785 | 893 | 985 | 25.6% |
| 3 | 733 | 836 | 923 | 26.0% |
| 4 | 684 | 781 | 864 | 26.4% |
| 5 | 645 | 737 | 817 | 26.6% |
| 6 | 602 | 689 | 765 | 26.9% |
| 7 | 572 | 654 | 727 | 27.1% |
| 8 | 530 | 607 | 675 | 27.3% |
| 9 | 507 | 581 | 646 | 27.4% |
| 10 | 480 | 551 | 613 | 27.6% |
| 11 | 461 | 529 | 589 | 27.7% |
| 12 | 442 | 507 | 564 | 27.7% |
| 13 | 426 | 488 | 544 | 27.8% |
| 14 | 407 | 467 | 521 | 27.9% |
| 15 | 394 | 452 | 503 | 27.9% |

## DAC linearity

Every DAC cell adds its current independently of the others, so the step from code c to c+1 depends only on which bits change, and the DAC has eleven distinct steps, at the carries 0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 63/64, 127/128, 255/256, 511/512 and 767/768. The bench's operating points cover the two codes of every carry and, for each carry, the code after it with bit 4 cleared and the code 16 above that. The post script divides each carry's step in vp by the local LSB, a sixteenth of the step of bit 4 beside it, and prints the worst DNL with its sign as dnl_lsb. The row dnl holds it within +-0.5 LSB at every combination of 1.71/1.89 V and -40/125 C at each corner.

Carries up to 15/16 stay inside the mirrored section. The carries from 31/32 up compare the section's 31 LSB with the unit cells of bits 5 to 9, so they carry the section's gain error, which comes from the drain voltages of its feeder, its PMOS copies and its diode against those of the cells (doc/failures/dco_lsb_mirror_gain.md). The worst carries read +0.396 LSB at slow, -40 C, 1.71 V and -0.404 LSB at fast, 125 C, 1.89 V, and every carry up to 15/16 reads within 0.001 LSB at every corner and crossing. The error moves with temperature and supply by about 0.8 LSB from one end to the other, so the margin to the row is about 0.1 LSB.

## Start-up

The loop bench ramps the supply from zero in 2 ns, measures the DCO from 45 ns on and reads its curve one code every 20 ns from 85 ns on. A scratch deck of the bias cell and the DCO with the bench's phase loads, at band 5 and code 511, with the supply ramped in 2 ns and en raised through a kit buffer at 6 ns (ngspice, 2026-12-22, this netlist), read the ring in windows after the ramp, in ppm of its frequency from 440 to 495 ns:

| Corner | 45-60 ns | 85-100 ns | 100-120 ns | 200-250 ns | Settled (MHz) |
|---|---|---|---|---|---|
| tt | +35 | +3 | -1 | 0 | 737.57 |
| slow (ss, 125 C, 1.71 V) | +3642 | +65 | +19 | -1 | 578.45 |
| fast (ff, -40 C, 1.89 V) | -4 | +4 | -3 | +1 | 1007.18 |
| ss, -40 C, 1.71 V | +2555 | +308 | +147 | 0 | 533.25 |

At tt and fast the DCO is settled by 45 ns. At slow the bias cell's output comes up only about 28 ns after the ramp, the ring's first edge follows it, and vmid rises about 20 mV above its level as the ring starts and comes back over about 50 ns, so the DCO is still 0.36% fast from 45 to 60 ns and within 65 ppm from 85 ns on. At ss, -40 C, 1.71 V the same tail lasts longer (147 ppm, about 0.7 LSB, from 100 to 120 ns). The whole-unit DAC of the previous revision read +71 ppm at slow from 45 to 60 ns in a deck of the same kind (with kit inv_1 loads), so the loop bench's first window at slow reads this DCO less well than it read that one.

## Creep and dither

The dynamic bench printed the figures below on 2026-12-22 on the working tree after commit 878c235 (`signoff sim signoff/pll.toml dco_dynamic -j 3 --out /work/runs/dcoA/final_dyn`, three runs side by side beside two other simulations). Both rows are the project's, held within +-0.25 LSB at the three corners.

| Corner | Band and code pair | Lower code (MHz) | Local K_DCO (ppm an LSB) | creep_lsb | dither_lsb | run_seconds |
|---|---|---|---|---|---|---|
| tt | 5, 623 and 624 | 756.095 | 215.6 | +0.004 | -0.079 | 753.4 |
| slow | 1, 271 and 272 | 763.093 | 226.4 | -0.020 | -0.169 | 672.1 |
| fast | 11, 527 and 528 | 756.670 | 238.1 | -0.000 | -0.085 | 709.8 |

Both rows are met at every corner. The off plates of the bank settle within about 100 ns of the change from band 15, where the floating plates of the old bank crept by 1.3 to 2.2 LSB over the loop bench's runs. The steered and mirrored LSB section keeps the mean frequency under a toggled code within 0.17 LSB of its static mean, where the cells switched at cs moved it by more than one LSB (doc/failures/dco_lsb_switch_charge.md). In a scratch toggle deck at tt a step of that carry settled within about 4 ns.

## Drift after calibration

A channel calibrated at one supply end must keep lock while the supply moves to the other, and only the DAC follows the drift. The table gives, for each corner and temperature, the drift from 1.71 to 1.89 V that the worst channel needs (the mean of the pushing measured at the two ends, times the 10% span, in LSB at the least K_DCO measured at the channel at the two ends), and the room that the least overlap of the two runs leaves to the worst channel, half the overlap times the 1023-code span. All figures come from the runs of Measured figures.

| Corner and temperature | Pushing at 1.71 / 1.89 V (%/%) | Drift from 1.71 to 1.89 V | Least K_DCO at the channel (ppm an LSB) | Drift (LSB) | Least overlap | Room the overlap leaves (LSB) | Margin (LSB) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.669 / 0.314 | 4.91% | 198.9 | 247 | 62.89% | 322 | +75 |
| tt, 125 C | 0.341 / 0.148 | 2.45% | 184.8 | 132 | 58.48% | 299 | +167 |
| slow, -40 C | 0.749 / 0.340 | 5.45% | 194.8 | 280 | 56.49% | 289 | +9 |
| slow, 125 C | 0.348 / 0.146 | 2.47% | 205.0 | 120 | 51.44% | 263 | +143 |
| fast, -40 C | 0.634 / 0.321 | 4.77% | 201.0 | 237 | 68.21% | 349 | +111 |
| fast, 125 C | 0.368 / 0.164 | 2.66% | 218.7 | 122 | 63.88% | 327 | +205 |

The overlap leaves room for the drift at every corner and temperature, with 9 LSB to spare at slow, -40 C, where the pushing is highest (0.749 %/% at 1.71 V), and 75 to 205 LSB elsewhere. K_DCO at other channels and codes is not in the table, and the model's drift_room_lsb over every channel is not built yet.

## Simulation cost

The bank's 32 resistors make the transistor decks slower, because the kit's xhigh poly model evaluates an expression of its own voltage at every iteration. The same scratch decks were run with the old floating MIM bank and with this bank, with this revision's DAC in both, one run at a time (`ngspice -b`, tt, 2026-12-22). The first pair ran beside the other users' two simulations, the second while the machine's load average moved between 1 and 5.

| Deck | Old floating MIM bank | This bank | Change |
|---|---|---|---|
| DCO with its bias cell, taps, phase-buffer inputs and kit buffers, band 5, code 512 and 513 toggled every 20 ns, 300 ns at 20 ps | 44.61 s | 55.21 s | +24% |
| Copy of the interpolator bench cut to 150 ns: bias cell, DCO, interpolator, div8 and output converter | 266.00 s | 331.58 s | +25% |

Both miss the 10% that the plan allows for the loop's transistor decks. On an idle machine and with the DAC's first sizes, the same decks read +28% and +18% with this bank, and +55 to +66% and +39% with xhigh poly on all 32 plates, and the Newton iterations and time points were the same in every run (doc/failures/dco_bank_resistor_run_time.md).

## Limits

The stretch row pushing is missed at every corner (0.321 to 0.348 %/%). The bias cell moves by at most 0.085% for 1% of supply and cs does not follow the supply, so most of it is the ring's own delay against its supply, largest at -40 C and 1.71 V.

The bank's resistors and its switch junctions are simulated as the kit's lumped models. A poly resistor is in fact distributed, and at 600 MHz the capacitance along a 0.35 um xhigh poly resistor limits its impedance to about 250 kOhm whatever its length, so the unit's resistor presents about four times the unit's reactance, not the 7.5 times of its lumped value.

The dynamic bench holds only the carry into bit 4. Bits 5 to 9 switch at cs, so their carries (31/32 and above) still disturb the ring at each step. In a scratch copy of the dynamic deck that toggles codes 767 and 768 every 20 ns (ngspice, 2026-12-22, this netlist), each step overshot by about 4.6% at tt and 3.2% at slow in its first 2.5 ns and settled within about 10 ns, and the overshoots of the two directions were equal within a few percent. The mean frequency under that toggle was not measured against its static codes.

The 20 ps time step reads high frequencies low, by about 0.5% at 1260 MHz in an earlier scratch run, so f_max at fast is slightly low and the error scales with the square of the frequency.

No mismatch run has been made on this block, and it has no layout.
