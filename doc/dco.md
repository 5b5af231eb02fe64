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
