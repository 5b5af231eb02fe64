Loop logic in d_cosim behind kit buffers

* Supply
vdd vdd 0 {vdd}

* Stimuli with 80 ps edges
vref_d ref_d_a 0 pulse 0 {vdd} 24n 80p 80p 9.92n 20n
vearly early_a 0 pulse 0 {vdd} 21n 80p 80p 39.92n 60n
vfdiv fdiv_a 0 pulse 0 {vdd} 30n 80p 80p 9.92n 20n
vrst rst_n_a 0 pwl 0 0 15n 0 15.08n {vdd}

* Convert to logic at half supply
aref [ref_d_a early_a fdiv_a rst_n_a] [ref_d early fdiv rst_n] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the RTL in Icarus
* The output delay stands for a kit flop's clock to output, because d_cosim defaults to 1 ns.
alogic [ref_d early fdiv rst_n]
+ [dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 band3 band2 band1 band0
+  target4 target3 target2 target1 target0 n2 n1 n0 plus1 gear] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["build/cosim/loop_logic_demo.vvp"] delay=300p

* Drive kit buffers with 80 ps edges
aout [dac9 dac1 band3 band0 target2 n0 plus1 gear]
+ [dac9_a dac1_a band3_a band0_a target2_a n0_a plus1_a gear_a] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=80p t_fall=80p

xb0 dac9_a 0 0 vdd vdd dac9_o sky130_fd_sc_hd__buf_2
xb1 dac1_a 0 0 vdd vdd dac1_o sky130_fd_sc_hd__buf_2
xb2 band3_a 0 0 vdd vdd band3_o sky130_fd_sc_hd__buf_2
xb3 band0_a 0 0 vdd vdd band0_o sky130_fd_sc_hd__buf_2
xb4 target2_a 0 0 vdd vdd target2_o sky130_fd_sc_hd__buf_2
xb5 n0_a 0 0 vdd vdd n0_o sky130_fd_sc_hd__buf_2
xb6 plus1_a 0 0 vdd vdd plus1_o sky130_fd_sc_hd__buf_2
xb7 gear_a 0 0 vdd vdd gear_o sky130_fd_sc_hd__buf_2

* Load each buffer with an inverter
xl0 dac9_o 0 0 vdd vdd dac9_l sky130_fd_sc_hd__inv_2
xl1 dac1_o 0 0 vdd vdd dac1_l sky130_fd_sc_hd__inv_2
xl2 band3_o 0 0 vdd vdd band3_l sky130_fd_sc_hd__inv_2
xl3 band0_o 0 0 vdd vdd band0_l sky130_fd_sc_hd__inv_2
xl4 target2_o 0 0 vdd vdd target2_l sky130_fd_sc_hd__inv_2
xl5 n0_o 0 0 vdd vdd n0_l sky130_fd_sc_hd__inv_2
xl6 plus1_o 0 0 vdd vdd plus1_l sky130_fd_sc_hd__inv_2
xl7 gear_o 0 0 vdd vdd gear_l sky130_fd_sc_hd__inv_2

.control
set num_threads=1
option method=trap
tran 10p 400n
meas tran dac9_fall when v(dac9_o)=0.9 fall=1
meas tran dac1_rise when v(dac1_o)=0.9 rise=1
meas tran target2_rise when v(target2_o)=0.9 rise=1
meas tran plus1_rise when v(plus1_o)=0.9 rise=1
meas tran gear_rise when v(gear_o)=0.9 rise=1
meas tran dac9_level find v(dac9_o) at=10n
meas tran band3_level find v(band3_o) at=10n
meas tran band0_level find v(band0_o) at=10n
meas tran n0_level find v(n0_o) at=50n

* Check the first decision, the first count and the gear shift
let dac_delay_ns = (dac9_fall - 24n) * 1e9
let count_delay_ns = (target2_rise - 30n) * 1e9
let gear_delay_ns = (gear_rise - 84n) * 1e9
let demo_ok = (dac_delay_ns gt 0.3) * (dac_delay_ns lt 1) * (abs(dac1_rise - dac9_fall) lt 50p)
let demo_ok = demo_ok * (count_delay_ns gt 0.3) * (count_delay_ns lt 1) * (abs(plus1_rise - target2_rise) lt 50p)
let demo_ok = demo_ok * (gear_delay_ns gt 0.3) * (gear_delay_ns lt 1)
let demo_ok = demo_ok * (dac9_level gt 1.7) * (band3_level gt 1.7) * (band0_level lt 0.1) * (n0_level gt 1.7)
echo "dac_delay_ns = $&dac_delay_ns"
echo "count_delay_ns = $&count_delay_ns"
echo "gear_delay_ns = $&gear_delay_ns"
echo "demo_ok = $&demo_ok"
rusage time
.endc

.end
