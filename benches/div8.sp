TSPC divide-by-8: highest input frequency at which the output is the input over 8

* drive a DCO-like phase with slow edges through a source resistance
.param per=1n tedge=100p
vdd vdd 0 {vdd}
vin in_src 0 pulse(0 {vdd} {per} {tedge} {tedge} {per/2-tedge} {per})
rin in_src in 300

* place the divider and load it with the monitor's kit buffer
xdut vdd 0 in out div8
xmon out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2
cout out 0 5f

.control
set num_threads=1

* sweep the input from 800 MHz in 100 MHz steps
let fmax = 0
let f_mhz = 800
while f_mhz le 4000
  let period = 1e-6 / f_mhz
  alterparam per = $&period
  reset
  let step = period / 50
  let stop = 60 * period
  tran $&step $&stop
  let half = v(vdd)[0] / 2
  let passed = 1
  let k = 2
  while k lt 5
    let rise_b = k + 1
    let out_period = 0
    meas tran out_period trig v(out) val=$&half rise=$&k targ v(out) val=$&half rise=$&rise_b
    if abs(out_period / period - 8) gt 0.25
      let passed = 0
    end
    let k = k + 1
  end
  echo divided at $&f_mhz MHz: $&passed
  if passed eq 0
    break
  end
  let fmax = f_mhz
  let f_mhz = f_mhz + 100
end
echo "fmax_mhz = $&fmax"
rusage totalcputime
.endc
.end
