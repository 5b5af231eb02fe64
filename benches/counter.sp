TSPC dual-modulus counter: highest clock at which every modulus 12 to 17 counts right

* power the counter apart and drive clk through a kit buffer
.param per=1.25n tedge=60p
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {per} {tedge} {tedge} {per/2-tedge} {per})
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* release reset between clock edges 3 and 4, so the first count starts at edge 4
vrst rst_src 0 pwl(0 0 {3.3*per} 0 {3.3*per+tedge} {vdd})
xrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* step the moduli 17 12 13 14 15 16, counts starting at 4 21 33 46 60 75 91 periods
* Each bit moves 1.5 periods after its count starts, as the accumulator would after fdiv rises.
vn0 n0_src 0 pwl(0 0 {34.5*per} 0 {34.5*per+tedge} {vdd} {76.5*per} {vdd} {76.5*per+tedge} 0)
vn1 n1_src 0 pwl(0 0 {61.5*per} 0 {61.5*per+tedge} {vdd} {76.5*per} {vdd} {76.5*per+tedge} 0)
vn2 n2_src 0 pwl(0 {vdd} {22.5*per} {vdd} {22.5*per+tedge} 0 {76.5*per} 0 {76.5*per+tedge} {vdd})
vp1 p1_src 0 pwl(0 {vdd} {22.5*per} {vdd} {22.5*per+tedge} 0 {47.5*per} 0 {47.5*per+tedge} {vdd}
+ {61.5*per} {vdd} {61.5*per+tedge} 0)
xn0 n0_src 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xn1 n1_src 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xn2 n2_src 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
xp1 p1_src 0 0 vdd vdd plus1 sky130_fd_sc_hd__buf_2

* place the counter
xdut vdd_dut 0 rst_n clk n0 n1 n2 plus1 fdiv fdivb load counter

* load fdiv and fdivb like a detector input and a kit buffer, load like the interpolator latch
xfdiv fdiv 0 0 vdd vdd fdiv_buf sky130_fd_sc_hd__buf_2
xfdivb fdivb 0 0 vdd vdd fdivb_buf sky130_fd_sc_hd__buf_2
xload load 0 0 vdd vdd load_buf sky130_fd_sc_hd__inv_2
cfdiv fdiv 0 5f
cfdivb fdivb 0 5f
cload load 0 5f

.control
set num_threads=1
compose moduli values 17 12 13 14 15 16
let half = 0
let fmax = 0
let f_mhz = 1000
let f_step = 500

* characterise at the reference channel, 756.25 MHz
let period = 1e-6 / 756.25
alterparam per = $&period
reset
let step = period / 40
let stop = 94 * period
tran $&step $&stop
let half = v(vdd)[0] / 2
meas tran clk_period trig v(clk) val=$&half rise=33 targ v(clk) val=$&half rise=34
meas tran count_length trig v(fdiv) val=$&half rise=3 targ v(fdiv) val=$&half rise=4
meas tran fdiv_delay trig v(clk) val=$&half rise=33 targ v(fdiv) val=$&half rise=3
meas tran fdiv_fall trig v(clk) val=$&half rise=33 targ v(fdiv) val=$&half fall=3
meas tran load_rise trig v(clk) val=$&half rise=33 targ v(load) val=$&half rise=3
meas tran load_fall trig v(clk) val=$&half rise=33 targ v(load) val=$&half fall=3
meas tran supply avg i(vdut) from=$&period to=$&stop

* sweep the clock from 1000 MHz in 500 MHz steps, then 250 MHz below the first failure
* Loop vectors are made before the first run so that they outlive each run's plot.
while f_mhz le 2000
  let period = 1e-6 / f_mhz
  alterparam per = $&period
  reset
  let step = period / 40
  let stop = 94 * period
  tran $&step $&stop
  let passed = 1
  let k = 0
  while k lt 6
    let rise_a = k + 1
    let rise_b = k + 2
    let count_period = 0
    meas tran count_period trig v(fdiv) val=$&half rise=$&rise_a targ v(fdiv) val=$&half rise=$&rise_b
    if abs(count_period / period - moduli[k]) gt 0.25
      let passed = 0
    end
    let k = k + 1
  end
  echo counted at $&f_mhz MHz: $&passed
  if passed eq 1
    let fmax = f_mhz
  end
  if f_step eq 250
    break
  end
  if passed eq 1
    let f_mhz = f_mhz + 500
  else
    let f_step = 250
    let f_mhz = f_mhz - 250
  end
end
echo "fmax_mhz = $&fmax"
rusage totalcputime
.endc
.end
