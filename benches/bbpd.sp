bbpd static offset, sign and timing
.param skew=0 pre=0 edge=60p

* supply
vsup vdd 0 {vdd}

* stimulus through kit buffers
vrefsrc refsrc 0 pwl(0 0 1n 0 '1n+edge' {vdd} 4n {vdd} '4n+edge' 0 14n 0 '14n+edge' {vdd} 24n {vdd} '24n+edge' 0)
vfdivsrc fdivsrc 0 pwl(0 '{pre}*{vdd}' 5n '{pre}*{vdd}' '5n+edge' 0 '14n-skew' 0 '14n-skew+edge' {vdd})
vfdivbsrc fdivbsrc 0 pwl(0 '(1-{pre})*{vdd}' 5n '(1-{pre})*{vdd}' '5n+edge' {vdd} '14n-skew' {vdd} '14n-skew+edge' 0)
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
xbfdiv fdivsrc 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_4
xbfdivb fdivbsrc 0 0 vdd vdd fdivb sky130_fd_sc_hd__buf_4

* detector
xdut vdd 0 ref fdiv fdivb early ref_d bbpd

* filter input flop as load
xload ref_d early 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1

.options reltol=1e-4 trtol=1

.control
set num_threads=1

* check both ends of the search window
set lo = -200e-12
set hi = 200e-12
alterparam skew = $lo
reset
tran 20p 17n
meas tran vsupply find v(vdd) at=1n
meas tran early_lo find v(early) at=17n
if early_lo > vsupply / 2
  echo "error: early with fdiv 200 ps late"
  quit 1
end
alterparam skew = $hi
reset
tran 20p 17n
meas tran vsupply find v(vdd) at=1n
meas tran early_hi find v(early) at=17n
if early_hi < vsupply / 2
  echo "error: late with fdiv 200 ps early"
  quit 1
end

* bisect the source skew at which early flips
repeat 13
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam skew = $mid
  reset
  tran 20p 17n
  meas tran vsupply find v(vdd) at=1n
  meas tran early_mid find v(early) at=17n
  if early_mid > vsupply / 2
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end

* measure the pin skew at the flip point
let mid = ($lo + $hi) / 2
set mid = "$&mid"
alterparam skew = $mid
reset
tran 20p 17n
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
meas tran t_ref when v(ref)=half rise=2
meas tran t_fdiv when v(fdiv)=v(fdivb) cross=last
let offset = (t_ref - t_fdiv) * 1e12
let offset_ps = abs(offset)
echo "offset_signed_ps = $&offset"
echo "offset_ps = $&offset_ps"
.endc
.end
