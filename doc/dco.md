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

The DAC is built from one unit device, an NMOS of 0.42/0.5 um. The ibias diode is made of 64 units, and a unit cell carries about 283 nA at tt, a little less than the diode's 313 nA a unit because its drain sits lower. One DAC LSB is 1/16 of a unit cell. A fixed 227-unit device sinks 65 uA at code 0, so the DAC spans 28% of its code-0 current, as in the first cut. Bits 4 to 7 are 1, 2, 4 and 8 units on the ibias diode's gate, and bits 8 and 9 are decoded into three 16-unit cells by their switches (dac8 or dac9, dac9, dac8 and dac9). Bits 0 to 3 are 1, 2, 4 and 8 units on the gate of a 16-unit LSB diode (MLD) that carries one unit, so every bit is made of whole unit devices. That unit comes from a 2-unit feeder (MCB) through a PMOS mirror of 2/4 um devices (MPB, MPL). Each cell reaches the common node cs through an NMOS switch whose width grows with its cell (16 and 32 times the minimum for the 16-unit cells), so that every switch drops the same few hundred microvolts. One LVT cascode (MCAS, 64/0.15 um) passes the sum from cs to the enable switch MENS and the head diode. Its gate vcas is a long NMOS diode (MVT, 0.42/8 um) on two units from the same PMOS mirror (MPC), so it is referenced to vss, and it holds cs near 0.26 V at tt and 0.16 V at ss, -40 C, 1.71 V, where the bias cell gives about 12 uA. The feeder and the LSB diode each have a small LVT cascode of their own on vcas (MCBC, MLDC), because a unit at 0.5 V of drain carries about 7% more than one at cs, which showed as up to 0.7 LSB of either sign at every 16-code boundary (doc/failures/dco_dac_lsb_drain_voltage.md). The feeder's cascode is 0.2 um long, which centres that error across the corners. The cascode keeps the cells' drains still while vp follows vdd, so the DAC current moves by 0.04% for 1% of supply where the first cut's moved by 0.31% (scratch DC runs of the DAC alone, below). No cell has an inner node that a fraction of a unit current must charge, so a code step settles within about 8 ns (DAC linearity, below). The PMOS mirror's three branches draw about 1.4 uA from vdd and stay on while en is low. The DAC sums into the head diode through a switch that opens when en is low. The head diode (PMOS 2/0.3 um, six fingers) is copied once into the tail diode. The ibias diode stays biased while en is low, so the ring starts within about 12 ns of en. Only ph0 is pulled low while en is low, because a second reset on ph4 would form a DC path through the last stage.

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

The figures below were printed by `signoff sim signoff/pll.toml dco --corner CORNER` on 2026-12-20 on the working tree after 32b5e77 (schematic netlists), one run a corner.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| f_min_mhz (band 15, code 0) | 407.1 | 354.4 | 499.9 | at most 600 |
| f_max_mhz (band 0, code 1023) | 1130 | 1048 | 1259 | at least 800 |
| overlap_pct (least, of the narrower band's DAC span) | 42.94 | 10.83 | 60.56 | at least 10 |
| pushing_pct_per_pct (band 7, code 512) | 1.123 | 1.690 | 1.000 | at most 0.3 (stretch) |
| Band and code for 756.25 MHz | 4, 399.3 | 3, 542.4 | 7, 464.2 | |
| K_DCO at 756.25 MHz (ppm an LSB, slope between the measured codes around it) | 167.8 | 112.3 | 183.7 | |
| Frequency at band 7, code 512 | 641.5 MHz | 568.9 MHz | 762.9 MHz | |
| DCO supply current at band 7, code 512 | 1.01 mA | 0.97 mA | 1.10 mA | |
| run_seconds | 152 | 145 | 141 | |

The run times were taken with six to eight other simulations on the eight cores. At the six supply and temperature crossings in Corner crossings the bench took 109 to 174 s, the longest at ff, 1.89 V, 125 C, where the ring runs up to 1.72 GHz.

The largest band step is 9.5% at tt, 11.1% at slow and 7.6% at fast, each between bands 0 and 1, and the narrowest DAC span is 11.8% (band 0 at slow), which is why the overlap at slow is small.

The earlier bench ran three DCOs side by side for 221 ns. In the clean-clone run of abb0894 (README, Results) it read f_max 1127 MHz, overlap 41.8% and pushing 1.18 %/% at tt, and overlap 12.7% and pushing 1.51 %/% at slow. It measured bands 0 and 1 within 30 ns of `en`, while the ring was still starting, and read each supply level 3 to 12 ns after the step, while the frequency still settled. At tt the first period after a 1% step lies 0.5% to 1% beyond the settled value and settles in about 8 ns, while at slow the first period after the step up lies 1.3% short and still rises after 16 ns, so the earlier bench read pushing high at tt and low at slow. In a scratch run that stepped the supply at band 7 itself (ngspice, tt, 2026-12-20, working tree after 32b5e77), the window 3 to 12 ns after each step gives 1.19 %/% and the window 12 to 25 ns gives 1.13 %/%.

To check that the slots are long enough, a copy of the deck with every slot and settling time doubled (1866 ns of simulated time) was run by `signoff sim` at tt and slow on the same day and working tree. The range figures and pushing moved by less than 0.2%. The overlap and the channel code moved by more, because the band bank creeps while the slots grow.

| Figure | tt | tt, slots doubled | slow | slow, slots doubled |
|---|---|---|---|---|
| f_min_mhz | 407.1 | 407.1 | 354.4 | 354.4 |
| f_max_mhz | 1130 | 1131 | 1048 | 1050 |
| overlap_pct | 42.94 | 42.68 | 10.83 | 10.47 |
| pushing_pct_per_pct | 1.123 | 1.123 | 1.690 | 1.690 |
| Channel code | 399.3 | 396.3 | 542.4 | 531.5 |
| K_DCO (ppm an LSB) | 167.8 | 167.7 | 112.3 | 111.9 |
| run_seconds | 152 | 313 | 145 | 249 |

## Band table at tt

From the tt run above (dco_table.csv beside the run):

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

![DCO tuning curves](img/dco_tuning.png)

The plot was drawn by scripts/plot_dco.py from the dco_table.csv files of the first `signoff sim` runs of bench dco, before the bias cell moved to short devices and DAC bits 0 to 3 to series stacks, and shows the shape of the curves. You can draw it again from the run folders of the tt, slow and fast runs, for example:

    .venv/bin/python scripts/plot_dco.py TT/dco_table.csv --corner slow SLOW/dco_table.csv --corner fast FAST/dco_table.csv

## DAC linearity

Every DAC cell adds its current independently of the others, so the step from code c to c+1 depends only on which bits change. It switches on the lowest zero bit of c (above code 255, the next 16-unit cell) and switches off every bit below it. The DAC therefore has eleven distinct steps, at the carries 0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 63/64, 127/128, 255/256, 511/512 and 767/768, and every other step repeats one of them. Scratch DC sweeps of all 1024 codes of the DAC alone (ideal 20 uA into the ibias diode, a copy of the head diode from vdd, 2026-12-21) confirmed it: the steps of one carry pattern agreed within 0.01 LSB wherever they fell, at tt and at ss, -40 C, 1.71 V.

After its transient, benches/dco.sp runs 31 operating points with the ring at its DC point. They cover the two codes of every carry and, for each carry, the code after it with bit 4 cleared and the code 16 above that (0 and 16 for the carry 15/16). The codes are set through the DC values of the ten DAC bit sources, with en high, at the run's own supply and temperature. Each point reads the head diode's voltage vp, which depends only on the DAC current. The supply current is not used, because the ring's DC point is not unique and moved between codes 511 and 512 at tt (doc/failures/dco_dc_point_latch.md). The post script divides each carry's step by the local LSB, a sixteenth of the step of the bit-4 unit cell beside it, and prints the worst DNL with its sign as dnl_lsb. Because the LSB is taken locally, the smooth curvature of vp against current does not read as DNL. A missing, repeated, unfilled or unreadable point fails the run. They add a few seconds to a run: ngspice's analysis time outside the transient was 5.5 to 19.5 s in the runs below, against 5.1 s at tt for the first cut, whose only operating point is the transient's own.

The row dnl holds dnl_lsb within +-0.5 LSB at every combination of 1.71/1.89 V and -40/125 C at each corner. The figures below were printed by `signoff sim signoff/pll.toml dco --corner CORNER -j 1` on 2026-12-21 on the working tree after d58e4c0 with this DAC. The DNL is that of the design as drawn, because no mismatch run has been made.

| Corner | Nominal | -40 C, 1.71 V | -40 C, 1.89 V | 125 C, 1.71 V | 125 C, 1.89 V |
|---|---|---|---|---|---|
| tt | +0.033 | +0.049 | -0.055 | +0.042 | -0.075 |
| slow (ss, high RC) | -0.064 | -0.108 | -0.182 | -0.064 (the nominal run) | -0.103 |
| fast (ff, low RC) | +0.048 | +0.109 | +0.048 (the nominal run) | -0.080 | -0.171 |

The tt and slow figures come from one run of each corner with its four crossings (`--corner tt` and `--corner slow`), and the fast ones from one run a point (`--corner fast --at temp=T --at vdd=V`). The other figures of the bench moved little against the first cut (the runs of Measured figures), because the code-0 current and the span were kept. Pushing fell because the DAC current no longer follows the supply.

| Figure | tt | slow | fast | First cut, tt / slow / fast |
|---|---|---|---|---|
| f_min_mhz | 408.5 | 363.4 | 493.0 | 407.1 / 354.4 / 499.9 |
| f_max_mhz | 1136 | 1067 | 1249 | 1130 / 1048 / 1259 |
| overlap_pct | 43.89 | 11.25 | 61.49 | 42.94 / 10.83 / 60.56 |
| pushing_pct_per_pct | 0.940 | 1.580 | 0.780 | 1.123 / 1.690 / 1.000 |
| Band and code for 756.25 MHz | 4, 377.9 | 3, 387.0 | 7, 533.9 | 4, 399.3 / 3, 542.4 / 7, 464.2 |
| K_DCO at 756.25 MHz (ppm an LSB) | 171.7 | 134.9 | 173.3 | 167.8 / 112.3 / 183.7 |
| dnl_lsb | +0.033 | -0.064 | +0.048 | |
| run_seconds | 184.2 | 167.5 | 186.5 | 152 / 145 / 141 |

At tt the DAC spans 16.6% (band 0) to 18.8% (band 15) of the code-0 frequency, against 16.3% to 18.7% before, and at slow band 0 spans 11.7% against 11.8%. The run times were taken with four to seven other simulations on the eight cores, and the first cut's own deck took 178.3 s at tt on the same machine that day.

In every run the carries below 15/16 read within 0.015 LSB of zero, the carries from 15/16 to 511/512 within 0.03 LSB of each other, and the carry 767/768 about 0.04 LSB above them, because the third 16-unit cell drains through a series pair of switches. What remains is a small error in the weight of bits 0 to 3 together, which follows the drain voltages of the feeder and the LSB diode against cs.

The DAC's current follows the supply far less than before. In scratch DC runs of the DAC alone at tt, code 512, with 20 uA into the ibias diode, the head diode's current was 73.61, 73.75 and 73.89 uA at 1.71, 1.80 and 1.89 V (0.04 %/%), against 73.32, 74.48 and 75.60 uA for the first cut (0.31 %/%).

A DAC step settles within about 8 ns. In a scratch deck of one DCO with its bias cell and inverter loads at band 7, tt (this DAC before its last trim of sizes, 67 and 239 units in the diode and fixed device), the step from code 607 to 608 (bits 0 to 4 off, bit 5 on) overshoots by 2.5 MHz for the first 4 ns and lies within the run's own drift after 8 ns, and the step back settles as fast (doc/failures/dco_dac_settling.md).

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
