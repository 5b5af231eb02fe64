* PLL core
* Blocks of the loop with the kit cells that buffer every line at the logic boundary. Boundary lines are
* long, so each carries an estimated wire load of about 20 fF (kit MIM, 3 um x 3 um).
.subckt pll_core vdd vss en rst_n ref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 band0 band1 band2 band3 target0 target1 target2 target3 target4 n0 n1 n2 plus1 early ref_d fdiv clk_mon clk_out

* bias and oscillator
xbias vdd vss en_a ibias_dco ibias_pi ibias_cml bias
xdco vdd vss en_a ibias_dco band0_a band1_a band2_a band3_a dac0_a dac1_a dac2_a dac3_a dac4_a dac5_a dac6_a dac7_a dac8_a dac9_a ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb4 dco

* fractional divider
xinterp vdd vss ibias_pi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 target0_a target1_a target2_a target3_a target4_a load pi_out pi_outb interp
xcounter vdd vss rst_a pi_out n0_a n1_a n2_a plus1_a fdiv_a fdivb_a load counter

* detector
xbbpd vdd vss ref_a fdiv_a fdivb_a early_a ref_d_a bbpd

* monitor prescaler and output
xdiv8 vdd vss phb4 clk_mon_a div8
xout vdd vss ibias_cml phb4 phb0 clk_out cml2cmos

* reference input and control lines into the analog blocks
xb_ref ref vss vss vdd vdd ref_a sky130_fd_sc_hd__buf_4
xb_en en vss vss vdd vdd en_a sky130_fd_sc_hd__buf_2
xw_en en_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_rst rst_n vss vss vdd vdd rst_a sky130_fd_sc_hd__buf_2
xw_rst rst_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac0 dac0 vss vss vdd vdd dac0_a sky130_fd_sc_hd__buf_2
xw_dac0 dac0_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac1 dac1 vss vss vdd vdd dac1_a sky130_fd_sc_hd__buf_2
xw_dac1 dac1_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac2 dac2 vss vss vdd vdd dac2_a sky130_fd_sc_hd__buf_2
xw_dac2 dac2_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac3 dac3 vss vss vdd vdd dac3_a sky130_fd_sc_hd__buf_2
xw_dac3 dac3_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac4 dac4 vss vss vdd vdd dac4_a sky130_fd_sc_hd__buf_2
xw_dac4 dac4_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac5 dac5 vss vss vdd vdd dac5_a sky130_fd_sc_hd__buf_2
xw_dac5 dac5_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac6 dac6 vss vss vdd vdd dac6_a sky130_fd_sc_hd__buf_2
xw_dac6 dac6_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac7 dac7 vss vss vdd vdd dac7_a sky130_fd_sc_hd__buf_2
xw_dac7 dac7_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac8 dac8 vss vss vdd vdd dac8_a sky130_fd_sc_hd__buf_2
xw_dac8 dac8_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_dac9 dac9 vss vss vdd vdd dac9_a sky130_fd_sc_hd__buf_2
xw_dac9 dac9_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_band0 band0 vss vss vdd vdd band0_a sky130_fd_sc_hd__buf_2
xw_band0 band0_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_band1 band1 vss vss vdd vdd band1_a sky130_fd_sc_hd__buf_2
xw_band1 band1_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_band2 band2 vss vss vdd vdd band2_a sky130_fd_sc_hd__buf_2
xw_band2 band2_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_band3 band3 vss vss vdd vdd band3_a sky130_fd_sc_hd__buf_2
xw_band3 band3_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_target0 target0 vss vss vdd vdd target0_a sky130_fd_sc_hd__buf_2
xw_target0 target0_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_target1 target1 vss vss vdd vdd target1_a sky130_fd_sc_hd__buf_2
xw_target1 target1_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_target2 target2 vss vss vdd vdd target2_a sky130_fd_sc_hd__buf_2
xw_target2 target2_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_target3 target3 vss vss vdd vdd target3_a sky130_fd_sc_hd__buf_2
xw_target3 target3_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_target4 target4 vss vss vdd vdd target4_a sky130_fd_sc_hd__buf_2
xw_target4 target4_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_n0 n0 vss vss vdd vdd n0_a sky130_fd_sc_hd__buf_2
xw_n0 n0_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_n1 n1 vss vss vdd vdd n1_a sky130_fd_sc_hd__buf_2
xw_n1 n1_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_n2 n2 vss vss vdd vdd n2_a sky130_fd_sc_hd__buf_2
xw_n2 n2_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_plus1 plus1 vss vss vdd vdd plus1_a sky130_fd_sc_hd__buf_2
xw_plus1 plus1_a vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* detector and divider lines back to the logic
xb_early early_a vss vss vdd vdd early sky130_fd_sc_hd__buf_2
xw_early early vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_ref_d ref_d_a vss vss vdd vdd ref_d sky130_fd_sc_hd__buf_2
xw_ref_d ref_d vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_fdiv fdiv_a vss vss vdd vdd fdiv sky130_fd_sc_hd__buf_2
xw_fdiv fdiv vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
* fdivb carries a matching buffer so that the detector sees equal loads
xb_fdivb fdivb_a vss vss vdd vdd fdivb_load sky130_fd_sc_hd__buf_2
xb_clk_mon clk_mon_a vss vss vdd vdd clk_mon sky130_fd_sc_hd__buf_2
xw_clk_mon clk_mon vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends pll_core
