* wrdata test cases for the waveform measurements
* Regenerate the files with "ngspice -b waves_make.sp" run in this folder.

* Drive a clock with 100 ps edges and load the supply
vclk clk 0 pulse(0 1.8 0.1n 100p 100p 0.525n 1.25n)
rclk clk 0 1k
vdd vdd 0 1.8
rload vdd 0 100

.control
set num_threads=1
tran 20p 3n 0 20p

* Write every layout the measurements read
wrdata waves_pairs.txt v(clk) i(vdd)
set wr_vecnames
wrdata waves_pairs_names.txt v(clk) i(vdd)
set wr_singlescale
wrdata waves_scale_names.txt v(clk) i(vdd)
unset wr_vecnames
wrdata waves_scale.txt v(clk) i(vdd)
quit
.endc
.end
