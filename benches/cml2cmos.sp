cml2cmos output duty at 800 MHz into 100 fF
.param period=1.25n edge=100p low='vdd/2-0.2' high='vdd/2+0.2'

* power the converter apart and bias it from the bias cell
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
xbias vdd 0 vdd ibias_dco ibias_pi ibias_cml bias
xdco ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi ibias_pi ibias_pi 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive differentially through 200 ohm
vinp srcp 0 pulse({low} {high} 0 {edge} {edge} '(period-2*edge)/2' {period})
vinn srcn 0 pulse({high} {low} 0 {edge} {edge} '(period-2*edge)/2' {period})
rsrcp srcp inp 200
rsrcn srcn inn 200

* load the converter with 100 fF and a kit inverter
xdut vdd_dut 0 ibias_cml inp inn out cml2cmos
xload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_2
xcap out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

.control
set num_threads=1
set worst = 50

* measure at low swing, then rail to rail
foreach swing 0.2 0.9
  alterparam low = 'vdd/2-$swing'
  alterparam high = 'vdd/2+$swing'
  reset
  tran 5p 80n
  meas tran vsupply find v(vdd) at=1n
  let half = vsupply / 2
  meas tran t_rise1 when v(out)=half rise=1 td=60n
  meas tran t_rise2 when v(out)=half rise=11 td=60n
  meas tran t_fall when v(out)=half fall=1 td=60n
  let cycle = (t_rise2 - t_rise1) / 10
  let high_time = t_fall - t_rise1
  if high_time < 0
    let high_time = high_time + cycle
  end
  let duty = high_time / cycle * 100
  meas tran idd avg i(vdut) from=t_rise1 to=t_rise2
  let supply = -idd * 1e6
  echo "supply at swing $swing: $&supply uA"
  echo "duty at swing $swing: $&duty"

  * stop when a measure failed
  set measured = 0
  if duty > 0
    set measured = 1
  end
  if $measured = 0
    echo "error: duty not measured at swing $swing"
    quit 1
  end
  if abs(duty - 50) > abs($worst - 50)
    set worst = "$&duty"
  end
end
echo "duty_pct = $worst"
rusage totalcputime
.endc
.end
