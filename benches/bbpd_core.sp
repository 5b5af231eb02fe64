bbpd static offset with the counter driving fdiv and fdivb
.param tbase=30n skew=0 per=1.25n edge=100p
.param tref='tbase+skew'

vsup vdd 0 {vdd}

* reference from about 50 ohm of kit poly with 100 ps edges, through the core's input buffer
vrefsrc refsrc 0 pwl(0 0 11.5n 0 '11.5n+edge' {vdd} 13.5n {vdd} '13.5n+edge' 0 'tref-edge/2' 0 'tref+edge/2' {vdd})
xrsrc refsrc ref_in sky130_fd_pr__res_generic_po w=2 l=2.1
xb_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4

* clock the counter at 800 MHz from a kit buffer in place of the interpolator output
vclksrc clksrc 0 pulse(0 {vdd} 1n 60p 60p 'per/2-60p' {per})
xb_clk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* release the counter 0.5 ns before the clock edge at 2.25 ns, dividing by 12
vrst rstsrc 0 pwl(0 0 1.6n 0 '1.6n+60p' {vdd})
xb_rst rstsrc 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xb_n0 0 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xb_n1 0 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xb_n2 0 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
xb_plus1 0 0 0 vdd vdd plus1 sky130_fd_sc_hd__buf_2
xcounter vdd 0 rst_n clk n0 n1 n2 plus1 fdiv fdivb load counter
xload load 0 0 vdd vdd load_buf sky130_fd_sc_hd__inv_2

* place the detector with the core's line buffers and wire
xdut vdd 0 ref fdiv fdivb early ref_d bbpd
xb_fdiv fdiv 0 0 vdd vdd fdiv_line sky130_fd_sc_hd__buf_2
xw_fdiv fdiv_line 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_fdivb fdivb 0 0 vdd vdd fdivb_load sky130_fd_sc_hd__buf_2
xb_early early 0 0 vdd vdd early_line sky130_fd_sc_hd__buf_2
xw_early early_line 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xb_ref_d ref_d 0 0 vdd vdd ref_d_line sky130_fd_sc_hd__buf_2
xw_ref_d ref_d_line 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* load the lines with the filter's input flop
xflop ref_d_line early_line 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1

.options reltol=1e-4 trtol=1

.control
set num_threads=1

* find the second rise of fdiv at the pins and the reference path delay
alterparam tbase = 25n
reset
tran 20p 26n
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
meas tran t_fdiv when v(fdiv)=v(fdivb) cross=3
meas tran fdiv_level find v(fdiv) at=6n
meas tran t_pin when v(ref)=half rise=2
set measured = 0
let found = (t_fdiv gt 0) + (t_pin gt 0) + (fdiv_level gt -1)
if found = 3
  set measured = 1
end
if $measured = 0
  echo "error: no fdiv edge or reference edge in the timing run"
  quit 1
end
if fdiv_level < half
  echo "error: fdiv is not high halfway through the first count"
  quit 1
end
let path = t_pin - 25e-9
let centre = t_fdiv - path
let edge_ns = t_fdiv * 1e9
let path_ps = path * 1e12
echo "fdiv_edge_ns = $&edge_ns"
echo "ref_path_ps = $&path_ps"
set centre = "$&centre"
alterparam tbase = $centre

* bisect the skew at which early flips, from a late decision in the cycle before
set lo = -40e-12
set hi = 40e-12
set lo_seen = 0
set hi_seen = 0
set pin_lo = 0
set pin_hi = 0
repeat 7
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam skew = $mid
  reset
  let tstop = $centre + $mid + 2.5e-9
  set tstop = "$&tstop"
  let tsample = tstop - 20e-12
  set tsample = "$&tsample"
  tran 20p $tstop
  meas tran vsupply find v(vdd) at=1n
  let half = vsupply / 2
  meas tran early_mid find v(early) at=$tsample
  meas tran t_ref when v(ref)=half rise=2
  meas tran t_fdiv when v(fdiv)=v(fdivb) cross=3
  set measured = 0
  let found = (early_mid gt -1) + (t_ref gt 0) + (t_fdiv gt 0)
  if found = 3
    set measured = 1
  end
  if $measured = 0
    echo "error: a measure failed at skew $mid"
    quit 1
  end
  let pin = (t_ref - t_fdiv) * 1e12
  if early_mid > half
    set hi = "$mid"
    set hi_seen = 1
    set pin_hi = "$&pin"
  else
    set lo = "$mid"
    set lo_seen = 1
    set pin_lo = "$&pin"
  end
end

* fail unless the search saw both decisions
if $lo_seen = 0
  echo "error: no late decision with fdiv up to 40 ps late"
  quit 1
end
if $hi_seen = 0
  echo "error: no early decision with fdiv up to 40 ps early"
  quit 1
end
let offset = ($pin_lo + $pin_hi) / 2
let offset_ps = abs(offset)
let bracket_ps = $pin_hi - $pin_lo
echo "bracket_ps = $&bracket_ps"
echo "offset_signed_ps = $&offset"
echo "offset_ps = $&offset_ps"
rusage totalcputime
.endc
.end
