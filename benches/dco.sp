DCO range, overlap and supply pushing

* raise enable for every run
ven go 0 pwl 0 0 0.5n 0 0.56n {vdd}

* step bands 0 to 15 at code 0 after a warm-up
* size each step for about six periods at the slow corner
vvdd_a vdd_a 0 pwl 0 {vdd}
xen_a go 0 0 vdd_a vdd_a en_a sky130_fd_sc_hd__buf_2
vband0_a sb0_a 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 21.30n 0 21.36n {vdd} 29.30n {vdd} 29.36n 0 37.90n 0 37.96n {vdd} 47.20n {vdd} 47.26n 0 57.20n 0 57.26n {vdd} 67.90n {vdd} 67.96n 0 79.30n 0 79.36n {vdd} 91.30n {vdd} 91.36n 0 104.00n 0 104.06n {vdd} 117.40n {vdd} 117.46n 0 131.50n 0 131.56n {vdd} 146.30n {vdd} 146.36n 0 161.80n 0 161.86n {vdd} 177.90n {vdd} 177.96n 0 194.70n 0 194.76n {vdd}
xband0_a sb0_a 0 0 vdd_a vdd_a band0_a sky130_fd_sc_hd__buf_2
vband1_a sb1_a 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 29.30n 0 29.36n {vdd} 47.20n {vdd} 47.26n 0 67.90n 0 67.96n {vdd} 91.30n {vdd} 91.36n 0 117.40n 0 117.46n {vdd} 146.30n {vdd} 146.36n 0 177.90n 0 177.96n {vdd}
xband1_a sb1_a 0 0 vdd_a vdd_a band1_a sky130_fd_sc_hd__buf_2
vband2_a sb2_a 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 47.20n 0 47.26n {vdd} 91.30n {vdd} 91.36n 0 146.30n 0 146.36n {vdd}
xband2_a sb2_a 0 0 vdd_a vdd_a band2_a sky130_fd_sc_hd__buf_2
vband3_a sb3_a 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 91.30n 0 91.36n {vdd}
xband3_a sb3_a 0 0 vdd_a vdd_a band3_a sky130_fd_sc_hd__buf_2
vdac0_a sd0_a 0 pwl 0 0
xdac0_a sd0_a 0 0 vdd_a vdd_a dac0_a sky130_fd_sc_hd__buf_2
vdac1_a sd1_a 0 pwl 0 0
xdac1_a sd1_a 0 0 vdd_a vdd_a dac1_a sky130_fd_sc_hd__buf_2
vdac2_a sd2_a 0 pwl 0 0
xdac2_a sd2_a 0 0 vdd_a vdd_a dac2_a sky130_fd_sc_hd__buf_2
vdac3_a sd3_a 0 pwl 0 0
xdac3_a sd3_a 0 0 vdd_a vdd_a dac3_a sky130_fd_sc_hd__buf_2
vdac4_a sd4_a 0 pwl 0 0
xdac4_a sd4_a 0 0 vdd_a vdd_a dac4_a sky130_fd_sc_hd__buf_2
vdac5_a sd5_a 0 pwl 0 0
xdac5_a sd5_a 0 0 vdd_a vdd_a dac5_a sky130_fd_sc_hd__buf_2
vdac6_a sd6_a 0 pwl 0 0
xdac6_a sd6_a 0 0 vdd_a vdd_a dac6_a sky130_fd_sc_hd__buf_2
vdac7_a sd7_a 0 pwl 0 0
xdac7_a sd7_a 0 0 vdd_a vdd_a dac7_a sky130_fd_sc_hd__buf_2
vdac8_a sd8_a 0 pwl 0 0
xdac8_a sd8_a 0 0 vdd_a vdd_a dac8_a sky130_fd_sc_hd__buf_2
vdac9_a sd9_a 0 pwl 0 0
xdac9_a sd9_a 0 0 vdd_a vdd_a dac9_a sky130_fd_sc_hd__buf_2
* run the bias cell from the operating point on, its spare outputs into diodes
xtie_a 0 0 vdd_a vdd_a hi_a lo_a sky130_fd_sc_hd__conb_1
xbias_a vdd_a 0 hi_a ibias_a ipi_a icml_a bias
xdipi_a ipi_a ipi_a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdicml_a icml_a icml_a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vsense_a vdd_a dvdd_a 0
xa dvdd_a 0 en_a ibias_a band0_a band1_a band2_a band3_a dac0_a dac1_a dac2_a dac3_a dac4_a dac5_a dac6_a dac7_a dac8_a dac9_a ph0_a ph1_a ph2_a ph3_a ph4_a ph5_a ph6_a ph7_a dco
* load every phase with its next stage
xload0_a ph0_a 0 0 vdd_a vdd_a nc0_a sky130_fd_sc_hd__inv_2
xload1_a ph1_a 0 0 vdd_a vdd_a nc1_a sky130_fd_sc_hd__inv_2
xload2_a ph2_a 0 0 vdd_a vdd_a nc2_a sky130_fd_sc_hd__inv_2
xload3_a ph3_a 0 0 vdd_a vdd_a nc3_a sky130_fd_sc_hd__inv_2
xload4_a ph4_a 0 0 vdd_a vdd_a nc4_a sky130_fd_sc_hd__inv_2
xload5_a ph5_a 0 0 vdd_a vdd_a nc5_a sky130_fd_sc_hd__inv_2
xload6_a ph6_a 0 0 vdd_a vdd_a nc6_a sky130_fd_sc_hd__inv_2
xload7_a ph7_a 0 0 vdd_a vdd_a nc7_a sky130_fd_sc_hd__inv_2

* step bands 0 to 15 at code 1023 after a warm-up
* size each step for about six periods at the slow corner
vvdd_b vdd_b 0 pwl 0 {vdd}
xen_b go 0 0 vdd_b vdd_b en_b sky130_fd_sc_hd__buf_2
vband0_b sb0_b 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 20.20n 0 20.26n {vdd} 27.00n {vdd} 27.06n 0 34.40n 0 34.46n {vdd} 42.40n {vdd} 42.46n 0 51.00n 0 51.06n {vdd} 60.10n {vdd} 60.16n 0 69.80n 0 69.86n {vdd} 80.10n {vdd} 80.16n 0 91.00n 0 91.06n {vdd} 102.50n {vdd} 102.56n 0 114.50n 0 114.56n {vdd} 127.10n {vdd} 127.16n 0 140.30n 0 140.36n {vdd} 154.10n {vdd} 154.16n 0 168.50n 0 168.56n {vdd}
xband0_b sb0_b 0 0 vdd_b vdd_b band0_b sky130_fd_sc_hd__buf_2
vband1_b sb1_b 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 27.00n 0 27.06n {vdd} 42.40n {vdd} 42.46n 0 60.10n 0 60.16n {vdd} 80.10n {vdd} 80.16n 0 102.50n 0 102.56n {vdd} 127.10n {vdd} 127.16n 0 154.10n 0 154.16n {vdd}
xband1_b sb1_b 0 0 vdd_b vdd_b band1_b sky130_fd_sc_hd__buf_2
vband2_b sb2_b 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 42.40n 0 42.46n {vdd} 80.10n {vdd} 80.16n 0 127.10n 0 127.16n {vdd}
xband2_b sb2_b 0 0 vdd_b vdd_b band2_b sky130_fd_sc_hd__buf_2
vband3_b sb3_b 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 80.10n 0 80.16n {vdd}
xband3_b sb3_b 0 0 vdd_b vdd_b band3_b sky130_fd_sc_hd__buf_2
vdac0_b sd0_b 0 pwl 0 {vdd}
xdac0_b sd0_b 0 0 vdd_b vdd_b dac0_b sky130_fd_sc_hd__buf_2
vdac1_b sd1_b 0 pwl 0 {vdd}
xdac1_b sd1_b 0 0 vdd_b vdd_b dac1_b sky130_fd_sc_hd__buf_2
vdac2_b sd2_b 0 pwl 0 {vdd}
xdac2_b sd2_b 0 0 vdd_b vdd_b dac2_b sky130_fd_sc_hd__buf_2
vdac3_b sd3_b 0 pwl 0 {vdd}
xdac3_b sd3_b 0 0 vdd_b vdd_b dac3_b sky130_fd_sc_hd__buf_2
vdac4_b sd4_b 0 pwl 0 {vdd}
xdac4_b sd4_b 0 0 vdd_b vdd_b dac4_b sky130_fd_sc_hd__buf_2
vdac5_b sd5_b 0 pwl 0 {vdd}
xdac5_b sd5_b 0 0 vdd_b vdd_b dac5_b sky130_fd_sc_hd__buf_2
vdac6_b sd6_b 0 pwl 0 {vdd}
xdac6_b sd6_b 0 0 vdd_b vdd_b dac6_b sky130_fd_sc_hd__buf_2
vdac7_b sd7_b 0 pwl 0 {vdd}
xdac7_b sd7_b 0 0 vdd_b vdd_b dac7_b sky130_fd_sc_hd__buf_2
vdac8_b sd8_b 0 pwl 0 {vdd}
xdac8_b sd8_b 0 0 vdd_b vdd_b dac8_b sky130_fd_sc_hd__buf_2
vdac9_b sd9_b 0 pwl 0 {vdd}
xdac9_b sd9_b 0 0 vdd_b vdd_b dac9_b sky130_fd_sc_hd__buf_2
* run the bias cell from the operating point on, its spare outputs into diodes
xtie_b 0 0 vdd_b vdd_b hi_b lo_b sky130_fd_sc_hd__conb_1
xbias_b vdd_b 0 hi_b ibias_b ipi_b icml_b bias
xdipi_b ipi_b ipi_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdicml_b icml_b icml_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vsense_b vdd_b dvdd_b 0
xb dvdd_b 0 en_b ibias_b band0_b band1_b band2_b band3_b dac0_b dac1_b dac2_b dac3_b dac4_b dac5_b dac6_b dac7_b dac8_b dac9_b ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b ph6_b ph7_b dco
* load every phase with its next stage
xload0_b ph0_b 0 0 vdd_b vdd_b nc0_b sky130_fd_sc_hd__inv_2
xload1_b ph1_b 0 0 vdd_b vdd_b nc1_b sky130_fd_sc_hd__inv_2
xload2_b ph2_b 0 0 vdd_b vdd_b nc2_b sky130_fd_sc_hd__inv_2
xload3_b ph3_b 0 0 vdd_b vdd_b nc3_b sky130_fd_sc_hd__inv_2
xload4_b ph4_b 0 0 vdd_b vdd_b nc4_b sky130_fd_sc_hd__inv_2
xload5_b ph5_b 0 0 vdd_b vdd_b nc5_b sky130_fd_sc_hd__inv_2
xload6_b ph6_b 0 0 vdd_b vdd_b nc6_b sky130_fd_sc_hd__inv_2
xload7_b ph7_b 0 0 vdd_b vdd_b nc7_b sky130_fd_sc_hd__inv_2

* step bands 0 to 15 at code 512, then the supply 1% low and high at band 7
* size each step for about six periods at the slow corner
vvdd_c vdd_c 0 pwl 0 {vdd} 196.70n {vdd} 196.76n {vdd*0.99} 208.80n {vdd*0.99} 208.86n {vdd*1.01}
xen_c go 0 0 vdd_c vdd_c en_c sky130_fd_sc_hd__buf_2
vband0_c sb0_c 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 20.70n 0 20.76n {vdd} 28.00n {vdd} 28.06n 0 36.00n 0 36.06n {vdd} 44.60n {vdd} 44.66n 0 53.80n 0 53.86n {vdd} 63.70n {vdd} 63.76n 0 74.20n 0 74.26n {vdd} 85.30n {vdd} 85.36n 0 97.00n 0 97.06n {vdd} 109.40n {vdd} 109.46n 0 122.40n 0 122.46n {vdd} 136.00n {vdd} 136.06n 0 150.20n 0 150.26n {vdd} 165.10n {vdd} 165.16n 0 180.60n 0 180.66n {vdd}
xband0_c sb0_c 0 0 vdd_c vdd_c band0_c sky130_fd_sc_hd__buf_2
vband1_c sb1_c 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 28.00n 0 28.06n {vdd} 44.60n {vdd} 44.66n 0 63.70n 0 63.76n {vdd} 85.30n {vdd} 85.36n 0 109.40n 0 109.46n {vdd} 136.00n {vdd} 136.06n 0 165.10n 0 165.16n {vdd}
xband1_c sb1_c 0 0 vdd_c vdd_c band1_c sky130_fd_sc_hd__buf_2
vband2_c sb2_c 0 pwl 0 {vdd} 14.00n {vdd} 14.06n 0 44.60n 0 44.66n {vdd} 85.30n {vdd} 85.36n 0 136.00n 0 136.06n {vdd}
xband2_c sb2_c 0 0 vdd_c vdd_c band2_c sky130_fd_sc_hd__buf_2
vband3_c sb3_c 0 pwl 0 0 85.30n 0 85.36n {vdd} 196.70n {vdd} 196.76n 0
xband3_c sb3_c 0 0 vdd_c vdd_c band3_c sky130_fd_sc_hd__buf_2
vdac0_c sd0_c 0 pwl 0 0
xdac0_c sd0_c 0 0 vdd_c vdd_c dac0_c sky130_fd_sc_hd__buf_2
vdac1_c sd1_c 0 pwl 0 0
xdac1_c sd1_c 0 0 vdd_c vdd_c dac1_c sky130_fd_sc_hd__buf_2
vdac2_c sd2_c 0 pwl 0 0
xdac2_c sd2_c 0 0 vdd_c vdd_c dac2_c sky130_fd_sc_hd__buf_2
vdac3_c sd3_c 0 pwl 0 0
xdac3_c sd3_c 0 0 vdd_c vdd_c dac3_c sky130_fd_sc_hd__buf_2
vdac4_c sd4_c 0 pwl 0 0
xdac4_c sd4_c 0 0 vdd_c vdd_c dac4_c sky130_fd_sc_hd__buf_2
vdac5_c sd5_c 0 pwl 0 0
xdac5_c sd5_c 0 0 vdd_c vdd_c dac5_c sky130_fd_sc_hd__buf_2
vdac6_c sd6_c 0 pwl 0 0
xdac6_c sd6_c 0 0 vdd_c vdd_c dac6_c sky130_fd_sc_hd__buf_2
vdac7_c sd7_c 0 pwl 0 0
xdac7_c sd7_c 0 0 vdd_c vdd_c dac7_c sky130_fd_sc_hd__buf_2
vdac8_c sd8_c 0 pwl 0 0
xdac8_c sd8_c 0 0 vdd_c vdd_c dac8_c sky130_fd_sc_hd__buf_2
vdac9_c sd9_c 0 pwl 0 {vdd}
xdac9_c sd9_c 0 0 vdd_c vdd_c dac9_c sky130_fd_sc_hd__buf_2
* run the bias cell from the operating point on, its spare outputs into diodes
xtie_c 0 0 vdd_c vdd_c hi_c lo_c sky130_fd_sc_hd__conb_1
xbias_c vdd_c 0 hi_c ibias_c ipi_c icml_c bias
xdipi_c ipi_c ipi_c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdicml_c icml_c icml_c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vsense_c vdd_c dvdd_c 0
xc dvdd_c 0 en_c ibias_c band0_c band1_c band2_c band3_c dac0_c dac1_c dac2_c dac3_c dac4_c dac5_c dac6_c dac7_c dac8_c dac9_c ph0_c ph1_c ph2_c ph3_c ph4_c ph5_c ph6_c ph7_c dco
* load every phase with its next stage
xload0_c ph0_c 0 0 vdd_c vdd_c nc0_c sky130_fd_sc_hd__inv_2
xload1_c ph1_c 0 0 vdd_c vdd_c nc1_c sky130_fd_sc_hd__inv_2
xload2_c ph2_c 0 0 vdd_c vdd_c nc2_c sky130_fd_sc_hd__inv_2
xload3_c ph3_c 0 0 vdd_c vdd_c nc3_c sky130_fd_sc_hd__inv_2
xload4_c ph4_c 0 0 vdd_c vdd_c nc4_c sky130_fd_sc_hd__inv_2
xload5_c ph5_c 0 0 vdd_c vdd_c nc5_c sky130_fd_sc_hd__inv_2
xload6_c ph6_c 0 0 vdd_c vdd_c nc6_c sky130_fd_sc_hd__inv_2
xload7_c ph7_c 0 0 vdd_c vdd_c nc7_c sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save ph0_a ph4_a vsense_a#branch vdd_a band0_a band1_a band2_a band3_a dac0_a dac1_a dac2_a dac3_a dac4_a dac5_a dac6_a dac7_a dac8_a dac9_a ph0_b ph4_b vsense_b#branch vdd_b band0_b band1_b band2_b band3_b dac0_b dac1_b dac2_b dac3_b dac4_b dac5_b dac6_b dac7_b dac8_b dac9_b ph0_c ph4_c vsense_c#branch vdd_c band0_c band1_c band2_c band3_c dac0_c dac1_c dac2_c dac3_c dac4_c dac5_c dac6_c dac7_c dac8_c dac9_c
tran 20p 221.4n

* keep differential phase 0, the supply current and the applied settings
let d_a = v(ph0_a) - v(ph4_a)
let i_a = vsense_a#branch
let d_b = v(ph0_b) - v(ph4_b)
let i_b = vsense_b#branch
let d_c = v(ph0_c) - v(ph4_c)
let i_c = vsense_c#branch
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dco_wave.txt d_a i_a vdd_a band0_a band1_a band2_a band3_a dac0_a dac1_a dac2_a dac3_a dac4_a dac5_a dac6_a dac7_a dac8_a dac9_a d_b i_b vdd_b band0_b band1_b band2_b band3_b dac0_b dac1_b dac2_b dac3_b dac4_b dac5_b dac6_b dac7_b dac8_b dac9_b d_c i_c vdd_c band0_c band1_c band2_c band3_c dac0_c dac1_c dac2_c dac3_c dac4_c dac5_c dac6_c dac7_c dac8_c dac9_c
.endc

.end
