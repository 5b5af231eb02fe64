Interpolator INL over 32 static codes at 756.25 MHz

vvdd vdd 0 {vdd}
vvdb vdb 0 {vdd}

* 20 uA source stands in for the bias cell
ibs vdd ibias 20u

* eight ideal phases, 120 ps edges through 300 ohm
vph0 s0 0 pulse(0 {vdd} 0.000000n 120p 120p 0.541157n 1.322314n)
rph0 s0 ph0 300
vph1 s1 0 pulse(0 {vdd} 0.165289n 120p 120p 0.541157n 1.322314n)
rph1 s1 ph1 300
vph2 s2 0 pulse(0 {vdd} 0.330579n 120p 120p 0.541157n 1.322314n)
rph2 s2 ph2 300
vph3 s3 0 pulse(0 {vdd} 0.495868n 120p 120p 0.541157n 1.322314n)
rph3 s3 ph3 300
vph4 s4 0 pulse(0 {vdd} 0.661157n 120p 120p 0.541157n 1.322314n)
rph4 s4 ph4 300
vph5 s5 0 pulse(0 {vdd} 0.826446n 120p 120p 0.541157n 1.322314n)
rph5 s5 ph5 300
vph6 s6 0 pulse(0 {vdd} 0.991736n 120p 120p 0.541157n 1.322314n)
rph6 s6 ph6 300
vph7 s7 0 pulse(0 {vdd} 1.157025n 120p 120p 0.541157n 1.322314n)
rph7 s7 ph7 300

* target steps down one code a window, held by kit buffers
vt0 ts0 0 pwl(0 0 21.1570n 0 21.2370n {vdd} 31.7355n {vdd} 31.8155n 0 42.3140n 0 42.3940n {vdd} 52.8926n {vdd} 52.9726n 0 63.4711n 0 63.5511n {vdd} 74.0496n {vdd} 74.1296n 0 84.6281n 0 84.7081n {vdd} 95.2066n {vdd} 95.2866n 0 105.7851n 0 105.8651n {vdd} 116.3636n {vdd} 116.4436n 0 126.9421n 0 127.0221n {vdd} 137.5207n {vdd} 137.6007n 0 148.0992n 0 148.1792n {vdd} 158.6777n {vdd} 158.7577n 0 169.2562n 0 169.3362n {vdd} 179.8347n {vdd} 179.9147n 0 190.4132n 0 190.4932n {vdd} 200.9917n {vdd} 201.0717n 0 211.5702n 0 211.6502n {vdd} 222.1488n {vdd} 222.2288n 0 232.7273n 0 232.8073n {vdd} 243.3058n {vdd} 243.3858n 0 253.8843n 0 253.9643n {vdd} 264.4628n {vdd} 264.5428n 0 275.0413n 0 275.1213n {vdd} 285.6198n {vdd} 285.6998n 0 296.1983n 0 296.2783n {vdd} 306.7769n {vdd} 306.8569n 0 317.3554n 0 317.4354n {vdd} 327.9339n {vdd} 328.0139n 0 338.5124n 0 338.5924n {vdd} 349.0909n {vdd} 349.1709n 0)
xt0 ts0 0 0 vdb vdb target0 sky130_fd_sc_hd__buf_2
vt1 ts1 0 pwl(0 0 21.1570n 0 21.2370n {vdd} 42.3140n {vdd} 42.3940n 0 63.4711n 0 63.5511n {vdd} 84.6281n {vdd} 84.7081n 0 105.7851n 0 105.8651n {vdd} 126.9421n {vdd} 127.0221n 0 148.0992n 0 148.1792n {vdd} 169.2562n {vdd} 169.3362n 0 190.4132n 0 190.4932n {vdd} 211.5702n {vdd} 211.6502n 0 232.7273n 0 232.8073n {vdd} 253.8843n {vdd} 253.9643n 0 275.0413n 0 275.1213n {vdd} 296.1983n {vdd} 296.2783n 0 317.3554n 0 317.4354n {vdd} 338.5124n {vdd} 338.5924n 0)
xt1 ts1 0 0 vdb vdb target1 sky130_fd_sc_hd__buf_2
vt2 ts2 0 pwl(0 0 21.1570n 0 21.2370n {vdd} 63.4711n {vdd} 63.5511n 0 105.7851n 0 105.8651n {vdd} 148.0992n {vdd} 148.1792n 0 190.4132n 0 190.4932n {vdd} 232.7273n {vdd} 232.8073n 0 275.0413n 0 275.1213n {vdd} 317.3554n {vdd} 317.4354n 0)
xt2 ts2 0 0 vdb vdb target2 sky130_fd_sc_hd__buf_2
vt3 ts3 0 pwl(0 0 21.1570n 0 21.2370n {vdd} 105.7851n {vdd} 105.8651n 0 190.4132n 0 190.4932n {vdd} 275.0413n {vdd} 275.1213n 0)
xt3 ts3 0 0 vdb vdb target3 sky130_fd_sc_hd__buf_2
vt4 ts4 0 pwl(0 0 21.1570n 0 21.2370n {vdd} 190.4132n {vdd} 190.4932n 0)
xt4 ts4 0 0 vdb vdb target4 sky130_fd_sc_hd__buf_2

* strobe request, retimed on out as the counter does
vrq rq 0 pwl(0 0 12.2975n 0 12.3775n {vdd} 14.2810n {vdd} 14.3610n 0 22.8760n 0 22.9560n {vdd} 24.8595n {vdd}
+ 24.9395n 0 33.4545n 0 33.5345n {vdd} 35.4380n {vdd} 35.5180n 0 44.0331n 0 44.1131n {vdd} 46.0165n {vdd}
+ 46.0965n 0 54.6116n 0 54.6916n {vdd} 56.5950n {vdd} 56.6750n 0 65.1901n 0 65.2701n {vdd} 67.1736n {vdd}
+ 67.2536n 0 75.7686n 0 75.8486n {vdd} 77.7521n {vdd} 77.8321n 0 86.3471n 0 86.4271n {vdd} 88.3306n {vdd}
+ 88.4106n 0 96.9256n 0 97.0056n {vdd} 98.9091n {vdd} 98.9891n 0 107.5041n 0 107.5841n {vdd} 109.4876n {vdd}
+ 109.5676n 0 118.0826n 0 118.1626n {vdd} 120.0661n {vdd} 120.1461n 0 128.6612n 0 128.7412n {vdd} 130.6446n
+ {vdd} 130.7246n 0 139.2397n 0 139.3197n {vdd} 141.2231n {vdd} 141.3031n 0 149.8182n 0 149.8982n {vdd}
+ 151.8017n {vdd} 151.8817n 0 160.3967n 0 160.4767n {vdd} 162.3802n {vdd} 162.4602n 0 170.9752n 0 171.0552n
+ {vdd} 172.9587n {vdd} 173.0387n 0 181.5537n 0 181.6337n {vdd} 183.5372n {vdd} 183.6172n 0 192.1322n 0
+ 192.2122n {vdd} 194.1157n {vdd} 194.1957n 0 202.7107n 0 202.7907n {vdd} 204.6942n {vdd} 204.7742n 0 213.2893n
+ 0 213.3693n {vdd} 215.2727n {vdd} 215.3527n 0 223.8678n 0 223.9478n {vdd} 225.8512n {vdd} 225.9312n 0
+ 234.4463n 0 234.5263n {vdd} 236.4298n {vdd} 236.5098n 0 245.0248n 0 245.1048n {vdd} 247.0083n {vdd} 247.0883n
+ 0 255.6033n 0 255.6833n {vdd} 257.5868n {vdd} 257.6668n 0 266.1818n 0 266.2618n {vdd} 268.1653n {vdd}
+ 268.2453n 0 276.7603n 0 276.8403n {vdd} 278.7438n {vdd} 278.8238n 0 287.3388n 0 287.4188n {vdd} 289.3223n
+ {vdd} 289.4023n 0 297.9174n 0 297.9974n {vdd} 299.9008n {vdd} 299.9808n 0 308.4959n 0 308.5759n {vdd}
+ 310.4793n {vdd} 310.5593n 0 319.0744n 0 319.1544n {vdd} 321.0579n {vdd} 321.1379n 0 329.6529n 0 329.7329n
+ {vdd} 331.6364n {vdd} 331.7164n 0 340.2314n 0 340.3114n {vdd} 342.2149n {vdd} 342.2949n 0 350.8099n 0
+ 350.8899n {vdd} 352.7934n {vdd} 352.8734n 0)
xrq out rq 0 0 vdb vdb lq sky130_fd_sc_hd__dfxtp_1
xld lq 0 0 vdb vdb load sky130_fd_sc_hd__buf_2

xdut vdd 0 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 target0 target1 target2 target3 target4 load out outb interp

* next-stage loads
xlo out 0 0 vdb vdb lo sky130_fd_sc_hd__inv_2
xlb outb 0 0 vdb vdb lb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
option method=gear
tran 1p 359.669n 0 5p
wrdata interp_out.txt v(out)
.endc
.end
