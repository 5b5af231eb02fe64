bbpd static offset, sign and timing
.param skew=0 pre=0 edge=60p

* power the detector apart from the bench cells
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* drive the inputs through kit buffers
vrefsrc refsrc 0 pwl(0 0 1n 0 '1n+edge' {vdd} 4n {vdd} '4n+edge' 0 14n 0 '14n+edge' {vdd} 24n {vdd} '24n+edge' 0)
vfdivsrc fdivsrc 0 pwl(0 '{pre}*{vdd}' 5n '{pre}*{vdd}' '5n+edge' 0 '14n-skew' 0 '14n-skew+edge' {vdd})
vfdivbsrc fdivbsrc 0 pwl(0 '(1-{pre})*{vdd}' 5n '(1-{pre})*{vdd}' '5n+edge' {vdd} '14n-skew' {vdd} '14n-skew+edge' 0)
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
xbfdiv fdivsrc 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_4
xbfdivb fdivbsrc 0 0 vdd vdd fdivb sky130_fd_sc_hd__buf_4

* place the detector
xdut vdd_dut 0 ref fdiv fdivb early ref_d bbpd

* load early and ref_d with the filter's input flop
xload ref_d early 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1

.options reltol=1e-4 trtol=1

.control
set num_threads=1
set errors = 0
set valid = 0
set delay = 0
set supply = 0

* check the sign at 2 and 5 ns from the opposite decision
foreach skewval 2e-9 5e-9 -2e-9 -5e-9
  if $skewval > 0
    set pre = 0
  else
    set pre = 1
  end
  alterparam skew = $skewval
  alterparam pre = $pre
  reset
  tran 20p 22n
  meas tran vsupply find v(vdd) at=1n
  let half = vsupply / 2
  meas tran t_edge when v(ref)=half rise=2
  meas tran t_early when v(early)=half cross=last
  meas tran t_refd when v(ref_d)=half rise=2
  meas tran early_end find v(early) at=22n
  meas tran sampled_end find v(sampled) at=22n
  meas tran idd avg i(vdut) from=2n to=22n

  * stop when a measure failed
  set measured = 0
  let found = (t_edge gt 0) + (t_early gt 0) + (t_refd gt 0) + (early_end gt -1) + (sampled_end gt -1) + (idd lt 0)
  if found = 6
    set measured = 1
  end
  if $measured = 0
    echo "error: a measure failed at skew $skewval"
    quit 1
  end

  let wrong = ((early_end gt half) eq $pre) + ((sampled_end gt half) eq $pre)
  let errors = $errors + wrong
  set errors = "$&errors"
  let valid = (t_early - t_edge) * 1e9
  if valid > $valid
    set valid = "$&valid"
  end
  let delay = (t_refd - t_edge) * 1e9
  set delay = "$&delay"
  let supply = -idd * 1e6
  set supply = "$&supply"
end
echo "sign_errors = $errors"
echo "early_valid_ns = $valid"
echo "ref_d_delay_ns = $delay"
echo "supply_ua = $supply"
if $errors > 0
  echo "error: wrong sign at 2 or 5 ns"
  quit 1
end

* check both ends of the search window
alterparam pre = 0
set lo = -200e-12
set hi = 200e-12
alterparam skew = $lo
reset
tran 20p 17n
meas tran vsupply find v(vdd) at=1n
meas tran early_lo find v(early) at=17n
set measured = 0
if early_lo < vsupply / 2
  set measured = 1
end
if $measured = 0
  echo "error: no late decision with fdiv 200 ps late"
  quit 1
end
alterparam skew = $hi
reset
tran 20p 17n
meas tran vsupply find v(vdd) at=1n
meas tran early_hi find v(early) at=17n
set measured = 0
if early_hi > vsupply / 2
  set measured = 1
end
if $measured = 0
  echo "error: no early decision with fdiv 200 ps early"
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
  set measured = 0
  if early_mid > -1
    set measured = 1
  end
  if $measured = 0
    echo "error: a measure failed at skew $mid"
    quit 1
  end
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
set measured = 0
if offset_ps > -1
  set measured = 1
end
if $measured = 0
  echo "error: pin skew not measured"
  quit 1
end
echo "offset_signed_ps = $&offset"
echo "offset_ps = $&offset_ps"
rusage totalcputime
.endc
.end
