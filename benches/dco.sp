DCO range, overlap, supply pushing and DAC linearity

* raise enable once, warming up at band 14
ven go 0 dc {vdd} pwl 0 0 0.5n 0 0.56n {vdd}
xen go 0 0 supply supply en sky130_fd_sc_hd__buf_2

* step the supply 1% low, 1% high and low again at band 7, code 512, at the end
* Take each step at band 6 and move to band 7 16 ns later, because the frequency settles for about 15 ns after a step.
* Repeat the low level, because the mean of its two slots cancels a steady creep.
vsupply supply 0 pwl 0 {vdd} 828.38n {vdd} 828.44n {vdd*0.99} 863.40n {vdd*0.99} 863.46n {vdd*1.01} 898.42n {vdd*1.01} 898.48n {vdd*0.99}

* step bands 15 down to 0 at codes 0, 1023 and 512, each pass after a settling slot at band 14
* size each slot for 4.6 periods of its setting at ss, 1.71 V, -40 C with high RC
* Keep one band order in every pass, because the bank's off plates creep for over a microsecond after a change
* and both code ends of a band must be measured in the same state.
* Keep every breakpoint on the 20 ps step grid, because one between grid points left a 2.5e-23 s step and stopped the run.
vband0 sb0 0 pwl 0 0 40.00n 0 40.06n {vdd} 64.54n {vdd} 64.60n 0 88.04n 0 88.10n {vdd} 110.48n {vdd} 110.54n 0 131.88n 0 131.94n {vdd} 152.24n {vdd} 152.30n 0 171.56n 0 171.62n {vdd} 189.84n {vdd} 189.90n 0 207.08n 0 207.14n {vdd} 223.28n {vdd} 223.34n 0 238.42n 0 238.48n {vdd} 252.52n {vdd} 252.58n 0 265.58n 0 265.64n {vdd} 277.60n {vdd} 277.66n 0 288.58n 0 288.64n {vdd} 298.52n {vdd} 298.58n 0 337.44n 0 337.50n {vdd} 357.60n {vdd} 357.66n 0 376.92n 0 376.98n {vdd} 395.38n {vdd} 395.44n 0 412.98n 0 413.04n {vdd} 429.74n {vdd} 429.80n 0 445.64n 0 445.70n {vdd} 460.68n {vdd} 460.74n 0 474.88n 0 474.94n {vdd} 488.22n {vdd} 488.28n 0 500.70n 0 500.76n {vdd} 512.32n {vdd} 512.38n 0 523.08n 0 523.14n {vdd} 533.00n {vdd} 533.06n 0 542.06n 0 542.12n {vdd} 550.24n {vdd} 550.30n 0 587.56n 0 587.62n {vdd} 609.66n {vdd} 609.72n 0 630.82n 0 630.88n {vdd} 651.04n {vdd} 651.10n 0 670.32n 0 670.38n {vdd} 688.66n {vdd} 688.72n 0 706.06n 0 706.12n {vdd} 722.52n {vdd} 722.58n 0 738.04n 0 738.10n {vdd} 752.62n {vdd} 752.68n 0 766.26n 0 766.32n {vdd} 778.96n {vdd} 779.02n 0 790.74n 0 790.80n {vdd} 801.56n {vdd} 801.62n 0 811.44n 0 811.50n {vdd} 820.38n {vdd} 820.44n 0 844.38n 0 844.44n {vdd} 863.40n {vdd} 863.46n 0 879.40n 0 879.46n {vdd} 898.42n {vdd} 898.48n 0 914.42n 0 914.48n {vdd}
xband0 sb0 0 0 supply supply band0 sky130_fd_sc_hd__buf_2
vband1 sb1 0 pwl 0 {vdd} 88.04n {vdd} 88.10n 0 131.88n 0 131.94n {vdd} 171.56n {vdd} 171.62n 0 207.08n 0 207.14n {vdd} 238.42n {vdd} 238.48n 0 265.58n 0 265.64n {vdd} 288.58n {vdd} 288.64n 0 307.44n 0 307.50n {vdd} 376.92n {vdd} 376.98n 0 412.98n 0 413.04n {vdd} 445.64n {vdd} 445.70n 0 474.88n 0 474.94n {vdd} 500.70n {vdd} 500.76n 0 523.08n 0 523.14n {vdd} 542.06n {vdd} 542.12n 0 557.56n 0 557.62n {vdd} 630.82n {vdd} 630.88n 0 670.32n 0 670.38n {vdd} 706.06n {vdd} 706.12n 0 738.04n 0 738.10n {vdd} 766.26n {vdd} 766.32n 0 790.74n 0 790.80n {vdd} 811.44n {vdd} 811.50n 0 828.38n 0 828.44n {vdd}
xband1 sb1 0 0 supply supply band1 sky130_fd_sc_hd__buf_2
vband2 sb2 0 pwl 0 {vdd} 131.88n {vdd} 131.94n 0 207.08n 0 207.14n {vdd} 265.58n {vdd} 265.64n 0 307.44n 0 307.50n {vdd} 412.98n {vdd} 413.04n 0 474.88n 0 474.94n {vdd} 523.08n {vdd} 523.14n 0 557.56n 0 557.62n {vdd} 670.32n {vdd} 670.38n 0 738.04n 0 738.10n {vdd} 790.74n {vdd} 790.80n 0 828.38n 0 828.44n {vdd}
xband2 sb2 0 0 supply supply band2 sky130_fd_sc_hd__buf_2
vband3 sb3 0 pwl 0 {vdd} 207.08n {vdd} 207.14n 0 307.44n 0 307.50n {vdd} 474.88n {vdd} 474.94n 0 557.56n 0 557.62n {vdd} 738.04n {vdd} 738.10n 0
xband3 sb3 0 0 supply supply band3 sky130_fd_sc_hd__buf_2

* hold each pass's DAC code
vdac0 sd0 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac0 sd0 0 0 supply supply dac0 sky130_fd_sc_hd__buf_2
vdac1 sd1 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac1 sd1 0 0 supply supply dac1 sky130_fd_sc_hd__buf_2
vdac2 sd2 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac2 sd2 0 0 supply supply dac2 sky130_fd_sc_hd__buf_2
vdac3 sd3 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac3 sd3 0 0 supply supply dac3 sky130_fd_sc_hd__buf_2
vdac4 sd4 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac4 sd4 0 0 supply supply dac4 sky130_fd_sc_hd__buf_2
vdac5 sd5 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac5 sd5 0 0 supply supply dac5 sky130_fd_sc_hd__buf_2
vdac6 sd6 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac6 sd6 0 0 supply supply dac6 sky130_fd_sc_hd__buf_2
vdac7 sd7 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac7 sd7 0 0 supply supply dac7 sky130_fd_sc_hd__buf_2
vdac8 sd8 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd} 557.56n {vdd} 557.62n 0
xdac8 sd8 0 0 supply supply dac8 sky130_fd_sc_hd__buf_2
vdac9 sd9 0 dc 0 pwl 0 0 307.44n 0 307.50n {vdd}
xdac9 sd9 0 0 supply supply dac9 sky130_fd_sc_hd__buf_2

* run the bias cell from the operating point on, its spare outputs into diodes
xtie 0 0 supply supply hi lo sky130_fd_sc_hd__conb_1
xbias supply 0 hi ibias ipi icml bias
xdipi ipi ipi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdicml icml icml 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* sense the DCO's supply current
vsense supply dvdd 0
xdco dvdd 0 en ibias band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb4 dco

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
* keep the DC results in vectors made before any analysis, which outlive every plot
let high = 0
let position = 0
let bit = 0
let level = 0
let dnl_code = vector(31)
let dnl_vp = vector(31)

* codes on both sides of every carry, with bit 4 cleared after it and 16 above that, for the local LSB
compose dnl_list values 0 1 2 3 4 7 8 15 16 17 18 20 24 31 32 48 63 64 80 127 128 144 255 256 272 511 512 528 767 768 784
save xdco.vp ph0 ph4 vsense#branch supply band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
tran 20p 933.44n

* keep differential phase 0, the supply current and the applied settings
let d = v(ph0) - v(ph4)
let idd = vsense#branch
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dco_wave.txt d idd supply band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9

* read the head diode at DC around every carry of the DAC code
* Read vp, not the supply current, because at some codes the ring's DC point latches and the supply current jumps.
* The DC values of ven and vdac0 to vdac9 serve these operating points only, and the transient starts from their
* levels at time 0.
let high = v(supply)[0]
let position = 0
while position < 31
  let bit = 0
  while bit < 10
    let level = high * (floor(dnl_list[position] / 2^bit) - 2 * floor(dnl_list[position] / 2^(bit + 1)))
    alter vdac$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let dnl_code[position] = dnl_list[position]
  let dnl_vp[position] = v(xdco.vp)
  let position = position + 1
end
option numdgt=12
print dnl_code dnl_vp > dco_dnl.txt

* report the run time for the post script
rusage all
.endc

.end
