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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=lMP1t lab=vdd}
C {devices/lab_pin.sym} 20 30 2 0 {name=lMP1b lab=pbias}
C {devices/lab_pin.sym} 20 0 2 0 {name=lMP1w lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMP1g lab=pbias}
T {lvt, L 2u: 0.45 V headroom at 1.71 V} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 2 0 {name=lMP2t lab=vdd}
C {devices/lab_pin.sym} 420 30 2 0 {name=lMP2b lab=gy}
C {devices/lab_pin.sym} 420 0 2 0 {name=lMP2w lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMP2g lab=pbias}
T {matches MP1} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN2 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 2 0 {name=lMN2t lab=pbias}
C {devices/lab_pin.sym} 820 30 2 0 {name=lMN2b lab=nx}
C {devices/lab_pin.sym} 820 0 2 0 {name=lMN2w lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMN2g lab=gy}
T {lvt follower: nx = Vgs of MN1} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN1 L=1 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=lMN1t lab=gy}
C {devices/lab_pin.sym} 1220 30 2 0 {name=lMN1b lab=vss}
C {devices/lab_pin.sym} 1220 0 2 0 {name=lMN1w lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMN1g lab=nx}
T {lvt, W/L 3: moderate inversion, 0.4 mV/K} 1290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPD L=2 W=16 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=lMPDt lab=vdd}
C {devices/lab_pin.sym} 1620 30 2 0 {name=lMPDb lab=ibias_dco}
C {devices/lab_pin.sym} 1620 0 2 0 {name=lMPDw lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMPDg lab=pbias}
T {2x core: 20 uA, L 2u for supply} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPP L=2 W=16 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=lMPPt lab=vdd}
C {devices/lab_pin.sym} 2020 30 2 0 {name=lMPPb lab=ibias_pi}
C {devices/lab_pin.sym} 2020 0 2 0 {name=lMPPw lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lMPPg lab=pbias}
T {2x core: 20 uA, L 2u for supply} 2090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPC L=2 W=16 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 2 0 {name=lMPCt lab=vdd}
C {devices/lab_pin.sym} 20 230 2 0 {name=lMPCb lab=ibias_cml}
C {devices/lab_pin.sym} 20 200 2 0 {name=lMPCw lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMPCg lab=pbias}
T {2x core: 20 uA, L 2u for supply} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 2 0 {name=lMENPt lab=vdd}
C {devices/lab_pin.sym} 420 230 2 0 {name=lMENPb lab=en_b}
C {devices/lab_pin.sym} 420 200 2 0 {name=lMENPw lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMENPg lab=en}
T {min inverter} 490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 2 0 {name=lMENNt lab=en_b}
C {devices/lab_pin.sym} 820 230 2 0 {name=lMENNb lab=vss}
C {devices/lab_pin.sym} 820 200 2 0 {name=lMENNw lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMENNg lab=en}
T {min inverter} 890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MOFFP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 2 0 {name=lMOFFPt lab=vdd}
C {devices/lab_pin.sym} 1220 230 2 0 {name=lMOFFPb lab=pbias}
C {devices/lab_pin.sym} 1220 200 2 0 {name=lMOFFPw lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMOFFPg lab=en}
T {off: mirrors to vdd} 1290 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MOFFN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 2 0 {name=lMOFFNt lab=gy}
C {devices/lab_pin.sym} 1620 230 2 0 {name=lMOFFNb lab=vss}
C {devices/lab_pin.sym} 1620 200 2 0 {name=lMOFFNw lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lMOFFNg lab=en_b}
T {off: follower gate to vss} 1690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MSUP L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 2 0 {name=lMSUPt lab=vdd}
C {devices/lab_pin.sym} 2020 230 2 0 {name=lMSUPb lab=start}
C {devices/lab_pin.sym} 2020 200 2 0 {name=lMSUPw lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=lMSUPg lab=en_b}
T {L 10u: weak pull-up} 2090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=lMSOFFt lab=start}
C {devices/lab_pin.sym} 20 430 2 0 {name=lMSOFFb lab=vss}
C {devices/lab_pin.sym} 20 400 2 0 {name=lMSOFFw lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMSOFFg lab=en_b}
T {holds start low when off} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MSENSE L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 2 0 {name=lMSENSEt lab=start}
C {devices/lab_pin.sym} 420 430 2 0 {name=lMSENSEb lab=vss}
C {devices/lab_pin.sym} 420 400 2 0 {name=lMSENSEw lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMSENSEg lab=gy}
T {gy near 1.1 V once running} 490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MKICK L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 2 0 {name=lMKICKt lab=pbias}
C {devices/lab_pin.sym} 820 430 2 0 {name=lMKICKb lab=vss}
C {devices/lab_pin.sym} 820 400 2 0 {name=lMKICKw lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMKICKg lab=start}
T {kick: pulls the mirror gate down} 890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 400 0 0 {name=R1 L=20.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 2 0 {name=lR1t lab=nx}
C {devices/lab_pin.sym} 1200 430 2 0 {name=lR1b lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lR1w lab=vss}
T {I = Vgs(MN1) / R1: 10 uA at tt} 1290 380 0 0 0.2 0.2 {}
