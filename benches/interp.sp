Interpolator INL on the DCO phase path

* oscillator setting near 756.25 MHz at the slow corner
.param inl_band = 1
.param inl_code = 233

* sweep timing, one code every four periods. The sweep starts at 48 ns: the DCO starts at 11 to 16 ns at slow, and
* the phase drivers' coupled gates then settle with a time constant of about 5 ns, so that at 28 ns the first
* codes of the sweep still read 5 to 10 ps late.
.param inl_period = {1/756.25e6}
.param inl_slot = {4*inl_period}
.param inl_start = 48n
.param inl_edge = 50p

* band and DAC bit levels
.param inl_b0 = {inl_band - 2*floor(inl_band/2)}
.param inl_b1 = {floor(inl_band/2) - 2*floor(inl_band/4)}
.param inl_b2 = {floor(inl_band/4) - 2*floor(inl_band/8)}
.param inl_b3 = {floor(inl_band/8) - 2*floor(inl_band/16)}
.param inl_d0 = {inl_code - 2*floor(inl_code/2)}
.param inl_d1 = {floor(inl_code/2) - 2*floor(inl_code/4)}
.param inl_d2 = {floor(inl_code/4) - 2*floor(inl_code/8)}
.param inl_d3 = {floor(inl_code/8) - 2*floor(inl_code/16)}
.param inl_d4 = {floor(inl_code/16) - 2*floor(inl_code/32)}
.param inl_d5 = {floor(inl_code/32) - 2*floor(inl_code/64)}
.param inl_d6 = {floor(inl_code/64) - 2*floor(inl_code/128)}
.param inl_d7 = {floor(inl_code/128) - 2*floor(inl_code/256)}
.param inl_d8 = {floor(inl_code/256) - 2*floor(inl_code/512)}
.param inl_d9 = {floor(inl_code/512) - 2*floor(inl_code/1024)}

vsupply vdd 0 {vdd}

* Enable the bias cell from the operating point on and the DCO after it, so that the ring starts from its
* reset state while every bias node is settled. On one enable line the interpolator's bias node (830 fF)
* took about 100 ns at the slow corner, and the DCO's frequency crept by 0.2% over the next 150 ns.
vbias_en bias_en_src 0 {vdd}
xb_bias_en bias_en_src 0 0 vdd vdd bias_en_a sky130_fd_sc_hd__buf_2
xw_bias_en bias_en_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
ven en_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xb_en en_src 0 0 vdd vdd en_a sky130_fd_sc_hd__buf_2
xw_en en_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* band and DAC lines
vband0 band0_src 0 {vdd*inl_b0}
xb_band0 band0_src 0 0 vdd vdd band0_a sky130_fd_sc_hd__buf_2
xw_band0 band0_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vband1 band1_src 0 {vdd*inl_b1}
xb_band1 band1_src 0 0 vdd vdd band1_a sky130_fd_sc_hd__buf_2
xw_band1 band1_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vband2 band2_src 0 {vdd*inl_b2}
xb_band2 band2_src 0 0 vdd vdd band2_a sky130_fd_sc_hd__buf_2
xw_band2 band2_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vband3 band3_src 0 {vdd*inl_b3}
xb_band3 band3_src 0 0 vdd vdd band3_a sky130_fd_sc_hd__buf_2
xw_band3 band3_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac0 dac0_src 0 {vdd*inl_d0}
xb_dac0 dac0_src 0 0 vdd vdd dac0_a sky130_fd_sc_hd__buf_2
xw_dac0 dac0_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac1 dac1_src 0 {vdd*inl_d1}
xb_dac1 dac1_src 0 0 vdd vdd dac1_a sky130_fd_sc_hd__buf_2
xw_dac1 dac1_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac2 dac2_src 0 {vdd*inl_d2}
xb_dac2 dac2_src 0 0 vdd vdd dac2_a sky130_fd_sc_hd__buf_2
xw_dac2 dac2_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac3 dac3_src 0 {vdd*inl_d3}
xb_dac3 dac3_src 0 0 vdd vdd dac3_a sky130_fd_sc_hd__buf_2
xw_dac3 dac3_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac4 dac4_src 0 {vdd*inl_d4}
xb_dac4 dac4_src 0 0 vdd vdd dac4_a sky130_fd_sc_hd__buf_2
xw_dac4 dac4_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac5 dac5_src 0 {vdd*inl_d5}
xb_dac5 dac5_src 0 0 vdd vdd dac5_a sky130_fd_sc_hd__buf_2
xw_dac5 dac5_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac6 dac6_src 0 {vdd*inl_d6}
xb_dac6 dac6_src 0 0 vdd vdd dac6_a sky130_fd_sc_hd__buf_2
xw_dac6 dac6_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac7 dac7_src 0 {vdd*inl_d7}
xb_dac7 dac7_src 0 0 vdd vdd dac7_a sky130_fd_sc_hd__buf_2
xw_dac7 dac7_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac8 dac8_src 0 {vdd*inl_d8}
xb_dac8 dac8_src 0 0 vdd vdd dac8_a sky130_fd_sc_hd__buf_2
xw_dac8 dac8_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vdac9 dac9_src 0 {vdd*inl_d9}
xb_dac9 dac9_src 0 0 vdd vdd dac9_a sky130_fd_sc_hd__buf_2
xw_dac9 dac9_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* bias, oscillator and the blocks on its phases
xbias vdd 0 bias_en_a ibias_dco ibias_pi ibias_cml bias
xdco vdd 0 en_a ibias_dco band0_a band1_a band2_a band3_a dac0_a dac1_a dac2_a dac3_a dac4_a dac5_a dac6_a dac7_a dac8_a dac9_a ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb4 dco
xinterp vdd 0 ibias_pi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 target0_a target1_a target2_a target3_a target4_a load out outb interp
xdiv8 vdd 0 phb4 clk_mon_a div8
xout vdd 0 ibias_cml phb4 phb0 clk_out cml2cmos

* rated output load, monitor line buffer
xw_clk_out clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xb_clk_mon clk_mon_a 0 0 vdd vdd clk_mon sky130_fd_sc_hd__buf_2
xw_clk_mon clk_mon 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* target 0, then 31 down to 0, one code a slot
vtarget0 target0_src 0 pulse(0 {vdd} {inl_start} {inl_edge} {inl_edge} {inl_slot-inl_edge} {2*inl_slot})
xb_target0 target0_src 0 0 vdd vdd target0_a sky130_fd_sc_hd__buf_2
xw_target0 target0_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vtarget1 target1_src 0 pulse(0 {vdd} {inl_start} {inl_edge} {inl_edge} {2*inl_slot-inl_edge} {4*inl_slot})
xb_target1 target1_src 0 0 vdd vdd target1_a sky130_fd_sc_hd__buf_2
xw_target1 target1_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vtarget2 target2_src 0 pulse(0 {vdd} {inl_start} {inl_edge} {inl_edge} {4*inl_slot-inl_edge} {8*inl_slot})
xb_target2 target2_src 0 0 vdd vdd target2_a sky130_fd_sc_hd__buf_2
xw_target2 target2_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vtarget3 target3_src 0 pulse(0 {vdd} {inl_start} {inl_edge} {inl_edge} {8*inl_slot-inl_edge} {16*inl_slot})
xb_target3 target3_src 0 0 vdd vdd target3_a sky130_fd_sc_hd__buf_2
xw_target3 target3_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vtarget4 target4_src 0 pulse(0 {vdd} {inl_start} {inl_edge} {inl_edge} {16*inl_slot-inl_edge} {32*inl_slot})
xb_target4 target4_src 0 0 vdd vdd target4_a sky130_fd_sc_hd__buf_2
xw_target4 target4_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* Load out and outb with a kit inverter each, of about the counter's clock input (2/1.3 um against its
* 2/1 um). The strobe flops hang off the inverter's output, as the counter's logic does, so that out
* sees that one gate only.
xclk out 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xclkb outb 0 0 vdd vdd nc_outb sky130_fd_sc_hd__inv_2

* Request a strobe in every slot, four of them at code 0 before the sweep. The train runs on after
* the sweep, so one more strobe (code 31) falls near its end, and the figure script finds the sweep
* by the first rise of target bit 4.
vrequest request 0 pulse(0 {vdd} {inl_start-4*inl_slot+0.6*inl_period} {inl_edge} {inl_edge} {1.5*inl_period} {inl_slot})

* Retime the request into a strobe of exactly one period, because a request of fixed length drifts
* against out and could span one or two of its edges.
xck clkb 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1
xq1 ck request 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xq2 ck q1 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xpulse q2 q1 0 0 vdd vdd strobe sky130_fd_sc_hd__and2b_1
xb_load strobe 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

* Limit the step to 13 ps (100 a period), because at 26 ps the settled edges scattered by 1.5 ps rms
* against a 6.6 ps run.
.options method=trap klu
.save v(out) v(ph0) v(ph4) v(load) v(target4_a)
.tran 1p {inl_start+31*inl_slot+11*inl_period} 0 13p

.control
set num_threads=1
* Find the operating point by a 500 ns transient in 1 ns steps. The standard stepping fails on this deck,
* and ngspice's own fallback (100 ns steps) stalled for over ten minutes on one slow mismatch sample.
optran 0 0 0 1n 500n 0
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata interp_wave.txt v(out) v(ph0) v(ph4) v(load) v(target4_a)
rusage all
.endc

.end
