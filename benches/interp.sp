Interpolator INL on the DCO phase path

* oscillator setting near 756.25 MHz at the slow corner without mismatch
.param inl_band = 1
.param inl_code = 233

* Search the DAC code for the channel from inl_code (1), or hold inl_code (0). Each mismatch sample moves the DCO
* by up to 5% at one code, so the search is on in this deck, and benches that bring their own locked code hold it.
.param inl_search = 1
.param inl_channel = 756.25e6

* Search timing: two probes of four DCO periods, each from the first rising crossing of ph0 - ph4 after its start,
* and a code change at the end of each. The first probe waits for the ring, which starts at 10 to 16 ns at slow
* and is within 0.1% of its frequency from about 24 ns. A code change that switches the upper DAC bits overshoots
* by up to 2%, dips and settles within 0.1% only after about 18 ns, so the second probe starts 21 ns after the
* first change.
.param inl_probe1 = 24n
.param inl_probe2 = 54n
.param inl_probe_length = 9n

* Each code change takes the frequency as proportional to the code plus 4100, from K_DCO near 756 MHz at the
* three corners (206 to 228 ppm an LSB at codes 525 to 634). A secant through both probes is not used, because a
* mismatch sample's DAC can lose about 15 LSB across a major carry, which halved the secant's slope in one sample.
.param inl_base = 4100

* Sweep timing, one code every four periods. Held, the sweep starts at 48 ns, about 32 ns after the DCO starts,
* because the phase drivers' coupled gates settle with a time constant of about 5 ns from there (at 28 ns the first
* codes still read 5 to 10 ps late). Searched, it starts 15 ns after the last code change, which disturbs the
* drivers far less than the start.
.param inl_period = {1/inl_channel}
.param inl_slot = {4*inl_period}
.param inl_start = {inl_search > 0 ? inl_probe2 + inl_probe_length + 15n : 48n}
.param inl_edge = 50p

.csparam inl_search = {inl_search}
.csparam inl_channel = {inl_channel}
.csparam inl_probe1 = {inl_probe1}
.csparam inl_probe2 = {inl_probe2}
.csparam inl_probe_length = {inl_probe_length}
.csparam inl_base = {inl_base}
.csparam inl_band = {inl_band}
.csparam inl_code = {inl_code}
.csparam inl_vdd = {vdd}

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

if inl_search gt 0
  let probe_end1 = inl_probe1 + inl_probe_length
  let probe_end2 = inl_probe2 + inl_probe_length
  stop when time = $&probe_end1
  stop when time = $&probe_end2
  run

  * first probe at inl_code
  let code_first = inl_code
  meas tran search_first_a when v(ph0)=v(ph4) rise=1 td=$&inl_probe1
  meas tran search_first_b when v(ph0)=v(ph4) rise=5 td=$&inl_probe1
  let freq_first = 4/(search_first_b - search_first_a)
  let mhz = freq_first/1e6
  echo "interp_search: code $&code_first at $&mhz MHz"

  let code_second = floor((code_first + inl_base)*inl_channel/freq_first - inl_base + 0.5)
  if code_second lt 0
    let code_second = 0
  end
  if code_second gt 1023
    let code_second = 1023
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = inl_vdd*(floor(code_second/2^$bit) - 2*floor(code_second/2^($bit + 1)))
    alter vdac$bit dc = level
  end
  resume

  * second probe
  meas tran search_second_a when v(ph0)=v(ph4) rise=1 td=$&inl_probe2
  meas tran search_second_b when v(ph0)=v(ph4) rise=5 td=$&inl_probe2
  let freq_second = 4/(search_second_b - search_second_a)
  let mhz = freq_second/1e6
  echo "interp_search: code $&code_second at $&mhz MHz"

  let code_sweep = floor((code_second + inl_base)*inl_channel/freq_second - inl_base + 0.5)
  if code_sweep lt 0
    let code_sweep = 0
  end
  if code_sweep gt 1023
    let code_sweep = 1023
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = inl_vdd*(floor(code_sweep/2^$bit) - 2*floor(code_sweep/2^($bit + 1)))
    alter vdac$bit dc = level
  end
  echo "interp_sweep: band $&inl_band code $&code_sweep searched"
  resume
else
  echo "interp_sweep: band $&inl_band code $&inl_code held"
  run
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata interp_wave.txt v(out) v(ph0) v(ph4) v(load) v(target4_a)
rusage all
.endc

.end
