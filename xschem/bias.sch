v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias current reference} -800 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -540 0 0 {name=p3 lab=en}
C {devices/opin.sym} -800 -510 0 0 {name=p4 lab=ibias_dco}
C {devices/opin.sym} -800 -480 0 0 {name=p5 lab=ibias_pi}
C {devices/opin.sym} -800 -450 0 0 {name=p6 lab=ibias_cml}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=lMP1t lab=vdd}
C {devices/lab_pin.sym} 20 30 2 0 {name=lMP1b lab=s1}
C {devices/lab_pin.sym} 20 0 2 0 {name=lMP1w lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMP1g lab=pbias}
T {lvt, L 1u: pbias settles in 10 ns} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MC1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 2 0 {name=lMC1t lab=s1}
C {devices/lab_pin.sym} 420 30 2 0 {name=lMC1b lab=pbias}
C {devices/lab_pin.sym} 420 0 2 0 {name=lMC1w lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMC1g lab=pcas}
T {cascode: MP1 at the outputs' Vds} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP2 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 2 0 {name=lMP2t lab=vdd}
C {devices/lab_pin.sym} 820 30 2 0 {name=lMP2b lab=s2}
C {devices/lab_pin.sym} 820 0 2 0 {name=lMP2w lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMP2g lab=pbias}
T {matches MP1} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MC2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=lMC2t lab=s2}
C {devices/lab_pin.sym} 1220 30 2 0 {name=lMC2b lab=gy}
C {devices/lab_pin.sym} 1220 0 2 0 {name=lMC2w lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMC2g lab=pcas}
T {matches MC1} 1290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MN2 L=1 W=16 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=lMN2t lab=pbias}
C {devices/lab_pin.sym} 1620 30 2 0 {name=lMN2b lab=nx}
C {devices/lab_pin.sym} 1620 0 2 0 {name=lMN2w lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMN2g lab=gy}
T {lvt follower, wide: low gy for MC2} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1 L=1 W=3 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 2 0 {name=lMN1t lab=gy}
C {devices/lab_pin.sym} 20 230 2 0 {name=lMN1b lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=lMN1w lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMN1g lab=nx}
T {lvt, W/L 3 a unit: moderate inversion} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 200 0 0 {name=R1A L=20.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 2 0 {name=lR1At lab=nx}
C {devices/lab_pin.sym} 400 230 2 0 {name=lR1Ab lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=lR1Aw lab=vss}
T {I = Vgs(MN1) / R1, 20 uA with R1B} 490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 200 0 0 {name=R1B L=20.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 2 0 {name=lR1Bt lab=nx}
C {devices/lab_pin.sym} 800 230 2 0 {name=lR1Bb lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=lR1Bw lab=vss}
T {parallel to R1A} 890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MPB L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 2 0 {name=lMPBt lab=vdd}
C {devices/lab_pin.sym} 1220 230 2 0 {name=lMPBb lab=pcas}
C {devices/lab_pin.sym} 1220 200 2 0 {name=lMPBw lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMPBg lab=pcas}
T {narrow diode: 0.2 to 0.47 V on the mirrors} 1290 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 200 0 0 {name=RB L=30 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 2 0 {name=lRBt lab=pcas}
C {devices/lab_pin.sym} 1600 230 2 0 {name=lRBb lab=rb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lRBw lab=vss}
T {about 10 uA, apart from the core} 1690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=lMNBt lab=rb}
C {devices/lab_pin.sym} 20 430 2 0 {name=lMNBb lab=vss}
C {devices/lab_pin.sym} 20 400 2 0 {name=lMNBw lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMNBg lab=en}
T {off: opens RB} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MPD L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 2 0 {name=lMPDt lab=vdd}
C {devices/lab_pin.sym} 420 430 2 0 {name=lMPDb lab=sd}
C {devices/lab_pin.sym} 420 400 2 0 {name=lMPDw lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMPDg lab=pbias}
T {1:1 with MP1: 20 uA} 490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MCD L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 2 0 {name=lMCDt lab=sd}
C {devices/lab_pin.sym} 820 430 2 0 {name=lMCDb lab=ibias_dco}
C {devices/lab_pin.sym} 820 400 2 0 {name=lMCDw lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMCDg lab=pcas}
T {cascode: 0.1%/% of supply at most} 890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MPP L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 2 0 {name=lMPPt lab=vdd}
C {devices/lab_pin.sym} 1220 430 2 0 {name=lMPPb lab=sp}
C {devices/lab_pin.sym} 1220 400 2 0 {name=lMPPw lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMPPg lab=pbias}
T {1:1 with MP1: 20 uA} 1290 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MCP L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 2 0 {name=lMCPt lab=sp}
C {devices/lab_pin.sym} 1620 430 2 0 {name=lMCPb lab=ibias_pi}
C {devices/lab_pin.sym} 1620 400 2 0 {name=lMCPw lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMCPg lab=pcas}
T {matches MCD} 1690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPC L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 2 0 {name=lMPCt lab=vdd}
C {devices/lab_pin.sym} 20 630 2 0 {name=lMPCb lab=sc}
C {devices/lab_pin.sym} 20 600 2 0 {name=lMPCw lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMPCg lab=pbias}
T {1:1 with MP1: 20 uA} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MCC L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 2 0 {name=lMCCt lab=sc}
C {devices/lab_pin.sym} 420 630 2 0 {name=lMCCb lab=ibias_cml}
C {devices/lab_pin.sym} 420 600 2 0 {name=lMCCw lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMCCg lab=pcas}
T {matches MCD} 490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 2 0 {name=lMENPt lab=vdd}
C {devices/lab_pin.sym} 820 630 2 0 {name=lMENPb lab=en_b}
C {devices/lab_pin.sym} 820 600 2 0 {name=lMENPw lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMENPg lab=en}
T {min inverter} 890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 2 0 {name=lMENNt lab=en_b}
C {devices/lab_pin.sym} 1220 630 2 0 {name=lMENNb lab=vss}
C {devices/lab_pin.sym} 1220 600 2 0 {name=lMENNw lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lMENNg lab=en}
T {min inverter} 1290 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MOFFP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 2 0 {name=lMOFFPt lab=vdd}
C {devices/lab_pin.sym} 1620 630 2 0 {name=lMOFFPb lab=pbias}
C {devices/lab_pin.sym} 1620 600 2 0 {name=lMOFFPw lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=lMOFFPg lab=en}
T {off: mirrors to vdd} 1690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MOFFC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 2 0 {name=lMOFFCt lab=vdd}
C {devices/lab_pin.sym} 20 830 2 0 {name=lMOFFCb lab=pcas}
C {devices/lab_pin.sym} 20 800 2 0 {name=lMOFFCw lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=lMOFFCg lab=en}
T {off: cascodes to vdd, stacked leakage} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MOFFN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 2 0 {name=lMOFFNt lab=gy}
C {devices/lab_pin.sym} 420 830 2 0 {name=lMOFFNb lab=vss}
C {devices/lab_pin.sym} 420 800 2 0 {name=lMOFFNw lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=lMOFFNg lab=en_b}
T {off: follower gate to vss} 490 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MSUP L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 2 0 {name=lMSUPt lab=vdd}
C {devices/lab_pin.sym} 820 830 2 0 {name=lMSUPb lab=start}
C {devices/lab_pin.sym} 820 800 2 0 {name=lMSUPw lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=lMSUPg lab=en_b}
T {L 10u: weak pull-up} 890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MSOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 2 0 {name=lMSOFFt lab=start}
C {devices/lab_pin.sym} 1220 830 2 0 {name=lMSOFFb lab=vss}
C {devices/lab_pin.sym} 1220 800 2 0 {name=lMSOFFw lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=lMSOFFg lab=en_b}
T {holds start low when off} 1290 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MSENSE L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 2 0 {name=lMSENSEt lab=start}
C {devices/lab_pin.sym} 1620 830 2 0 {name=lMSENSEb lab=vss}
C {devices/lab_pin.sym} 1620 800 2 0 {name=lMSENSEw lab=vss}
C {devices/lab_pin.sym} 1580 800 0 0 {name=lMSENSEg lab=gy}
T {gy near 1.2 V once running} 1690 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MKICK L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 2 0 {name=lMKICKt lab=pbias}
C {devices/lab_pin.sym} 20 1030 2 0 {name=lMKICKb lab=vss}
C {devices/lab_pin.sym} 20 1000 2 0 {name=lMKICKw lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMKICKg lab=start}
T {kick: pulls the mirror gate down} 90 980 0 0 0.2 0.2 {}
