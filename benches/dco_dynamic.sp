DCO creep after a band change and mean frequency under a toggled DAC code

* Pick the channel's band and the code pair by the supply, because this deck runs at the three corners alone and
* their supplies differ. Each pair is the carry of bits 0 to 3 into bit 4 nearest the channel's code, where the four
* lowest bits turn off as bit 4 turns on: the step that the delta-sigma toggles most often and the one that a slow
* LSB path moves most.
.param band = {vdd < 1.75 ? 1 : (vdd > 1.85 ? 11 : 5)}
.param code = {vdd < 1.75 ? 271 : (vdd > 1.85 ? 527 : 623)}
.param group = {floor(code / 32)}
.param band0_on = {band - 2 * floor(band / 2)}
.param band1_on = {floor(band / 2) - 2 * floor(band / 4)}
.param band2_on = {floor(band / 4) - 2 * floor(band / 8)}
.param band3_on = {floor(band / 8) - 2 * floor(band / 16)}
.param dac5_on = {group - 2 * floor(group / 2)}
.param dac6_on = {floor(group / 2) - 2 * floor(group / 4)}
.param dac7_on = {floor(group / 4) - 2 * floor(group / 8)}
.param dac8_on = {floor(group / 8) - 2 * floor(group / 16)}
.param dac9_on = {floor(group / 16) - 2 * floor(group / 32)}

* raise enable once, at band 15 and the pair's lower code
vsupply supply 0 {vdd}
ven go 0 dc {vdd} pwl 0 0 0.5n 0 0.56n {vdd}
xen go 0 0 supply supply en sky130_fd_sc_hd__buf_2

* change to the channel's band at 40 ns and hold the lower code until 2040 ns
vband0 sb0 0 pwl 0 {vdd} 40.00n {vdd} 40.06n {vdd * band0_on}
xband0 sb0 0 0 supply supply band0 sky130_fd_sc_hd__buf_2
vband1 sb1 0 pwl 0 {vdd} 40.00n {vdd} 40.06n {vdd * band1_on}
xband1 sb1 0 0 supply supply band1 sky130_fd_sc_hd__buf_2
vband2 sb2 0 pwl 0 {vdd} 40.00n {vdd} 40.06n {vdd * band2_on}
xband2 sb2 0 0 supply supply band2 sky130_fd_sc_hd__buf_2
vband3 sb3 0 pwl 0 {vdd} 40.00n {vdd} 40.06n {vdd * band3_on}
xband3 sb3 0 0 supply supply band3 sky130_fd_sc_hd__buf_2

* then the upper code of the pair, the lower code with bits 0 to 4 cleared, the lower code again, and from 2280 ns
* the two codes of the pair in turn, one reference period each
vdac0 sd0 0 pwl 0 {vdd} 2040.00n {vdd} 2040.06n 0 2200.00n 0 2200.06n {vdd} 2280.00n {vdd} 2280.06n 0 2300.00n 0 2300.06n {vdd} 2320.00n {vdd} 2320.06n 0 2340.00n 0 2340.06n {vdd} 2360.00n {vdd} 2360.06n 0 2380.00n 0 2380.06n {vdd} 2400.00n {vdd} 2400.06n 0 2420.00n 0 2420.06n {vdd} 2440.00n {vdd} 2440.06n 0 2460.00n 0 2460.06n {vdd} 2480.00n {vdd} 2480.06n 0 2500.00n 0 2500.06n {vdd} 2520.00n {vdd} 2520.06n 0 2540.00n 0 2540.06n {vdd} 2560.00n {vdd} 2560.06n 0 2580.00n 0 2580.06n {vdd}
xdac0 sd0 0 0 supply supply dac0 sky130_fd_sc_hd__buf_2
vdac1 sd1 0 pwl 0 {vdd} 2040.00n {vdd} 2040.06n 0 2200.00n 0 2200.06n {vdd} 2280.00n {vdd} 2280.06n 0 2300.00n 0 2300.06n {vdd} 2320.00n {vdd} 2320.06n 0 2340.00n 0 2340.06n {vdd} 2360.00n {vdd} 2360.06n 0 2380.00n 0 2380.06n {vdd} 2400.00n {vdd} 2400.06n 0 2420.00n 0 2420.06n {vdd} 2440.00n {vdd} 2440.06n 0 2460.00n 0 2460.06n {vdd} 2480.00n {vdd} 2480.06n 0 2500.00n 0 2500.06n {vdd} 2520.00n {vdd} 2520.06n 0 2540.00n 0 2540.06n {vdd} 2560.00n {vdd} 2560.06n 0 2580.00n 0 2580.06n {vdd}
xdac1 sd1 0 0 supply supply dac1 sky130_fd_sc_hd__buf_2
vdac2 sd2 0 pwl 0 {vdd} 2040.00n {vdd} 2040.06n 0 2200.00n 0 2200.06n {vdd} 2280.00n {vdd} 2280.06n 0 2300.00n 0 2300.06n {vdd} 2320.00n {vdd} 2320.06n 0 2340.00n 0 2340.06n {vdd} 2360.00n {vdd} 2360.06n 0 2380.00n 0 2380.06n {vdd} 2400.00n {vdd} 2400.06n 0 2420.00n 0 2420.06n {vdd} 2440.00n {vdd} 2440.06n 0 2460.00n 0 2460.06n {vdd} 2480.00n {vdd} 2480.06n 0 2500.00n 0 2500.06n {vdd} 2520.00n {vdd} 2520.06n 0 2540.00n 0 2540.06n {vdd} 2560.00n {vdd} 2560.06n 0 2580.00n 0 2580.06n {vdd}
xdac2 sd2 0 0 supply supply dac2 sky130_fd_sc_hd__buf_2
vdac3 sd3 0 pwl 0 {vdd} 2040.00n {vdd} 2040.06n 0 2200.00n 0 2200.06n {vdd} 2280.00n {vdd} 2280.06n 0 2300.00n 0 2300.06n {vdd} 2320.00n {vdd} 2320.06n 0 2340.00n 0 2340.06n {vdd} 2360.00n {vdd} 2360.06n 0 2380.00n 0 2380.06n {vdd} 2400.00n {vdd} 2400.06n 0 2420.00n 0 2420.06n {vdd} 2440.00n {vdd} 2440.06n 0 2460.00n 0 2460.06n {vdd} 2480.00n {vdd} 2480.06n 0 2500.00n 0 2500.06n {vdd} 2520.00n {vdd} 2520.06n 0 2540.00n 0 2540.06n {vdd} 2560.00n {vdd} 2560.06n 0 2580.00n 0 2580.06n {vdd}
xdac3 sd3 0 0 supply supply dac3 sky130_fd_sc_hd__buf_2
vdac4 sd4 0 pwl 0 0 2040.00n 0 2040.06n {vdd} 2120.00n {vdd} 2120.06n 0 2280.00n 0 2280.06n {vdd} 2300.00n {vdd} 2300.06n 0 2320.00n 0 2320.06n {vdd} 2340.00n {vdd} 2340.06n 0 2360.00n 0 2360.06n {vdd} 2380.00n {vdd} 2380.06n 0 2400.00n 0 2400.06n {vdd} 2420.00n {vdd} 2420.06n 0 2440.00n 0 2440.06n {vdd} 2460.00n {vdd} 2460.06n 0 2480.00n 0 2480.06n {vdd} 2500.00n {vdd} 2500.06n 0 2520.00n 0 2520.06n {vdd} 2540.00n {vdd} 2540.06n 0 2560.00n 0 2560.06n {vdd} 2580.00n {vdd} 2580.06n 0
xdac4 sd4 0 0 supply supply dac4 sky130_fd_sc_hd__buf_2
vdac5 sd5 0 dc {vdd * dac5_on}
xdac5 sd5 0 0 supply supply dac5 sky130_fd_sc_hd__buf_2
vdac6 sd6 0 dc {vdd * dac6_on}
xdac6 sd6 0 0 supply supply dac6 sky130_fd_sc_hd__buf_2
vdac7 sd7 0 dc {vdd * dac7_on}
xdac7 sd7 0 0 supply supply dac7 sky130_fd_sc_hd__buf_2
vdac8 sd8 0 dc {vdd * dac8_on}
xdac8 sd8 0 0 supply supply dac8 sky130_fd_sc_hd__buf_2
vdac9 sd9 0 dc {vdd * dac9_on}
xdac9 sd9 0 0 supply supply dac9 sky130_fd_sc_hd__buf_2

* bias cell, its spare outputs into diodes
xtie 0 0 supply supply hi lo sky130_fd_sc_hd__conb_1
xbias supply 0 hi ibias ipi icml bias
xdipi ipi ipi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdicml icml icml 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdco supply 0 en ibias band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb4 dco

* load every phase with the input inverter of its phase buffer and the stage that inverter drives
xlin0 lx0 ph0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xlip0 lx0 ph0 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xlon0 ly0 lx0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlop0 ly0 lx0 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xlin1 lx1 ph1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xlip1 lx1 ph1 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xlon1 ly1 lx1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlop1 ly1 lx1 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xlin2 lx2 ph2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xlip2 lx2 ph2 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xlon2 ly2 lx2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlop2 ly2 lx2 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xlin3 lx3 ph3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xlip3 lx3 ph3 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xlon3 ly3 lx3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlop3 ly3 lx3 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xlin4 lx4 ph4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xlip4 lx4 ph4 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xlon4 ly4 lx4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlop4 ly4 lx4 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xlin5 lx5 ph5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xlip5 lx5 ph5 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xlon5 ly5 lx5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlop5 ly5 lx5 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xlin6 lx6 ph6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xlip6 lx6 ph6 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xlon6 ly6 lx6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlop6 ly6 lx6 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xlin7 lx7 ph7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xlip7 lx7 ph7 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xlon7 ly7 lx7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlop7 ly7 lx7 supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

.options klu
.control
set num_threads=1
save ph0 ph4 supply band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
tran 20p 2605n

* keep differential phase 0 and the applied settings
let d = v(ph0) - v(ph4)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dco_dynamic_wave.txt d supply band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9

* report the run time for the post script
rusage all
.endc

.end
