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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=nbias}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=nbias}
T {W/L 0.5: low beta sets 10 uA, L 1u for a fast core} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=1 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 420 30 2 0 {name=l6 lab=nres}
C {devices/lab_pin.sym} 420 0 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=nbias}
T {K = 4 against MN1} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 0 0 0 {name=R1 L=5.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l9 lab=nres}
C {devices/lab_pin.sym} 800 30 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {L sets 10 uA in the core} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=pbias}
T {L 0.5u: small gate load, settles in 50 ns} 1290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=pbias}
T {matches MP1} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPD L=0.5 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l21 lab=ibias_dco}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=pbias}
T {2x core: 20 uA} 2090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPP L=0.5 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 20 230 2 0 {name=l25 lab=ibias_pi}
C {devices/lab_pin.sym} 20 200 2 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=pbias}
T {2x core: 20 uA} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPC L=0.5 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 230 2 0 {name=l29 lab=ibias_cml}
C {devices/lab_pin.sym} 420 200 2 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l31 lab=pbias}
T {2x core: 20 uA} 490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 2 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 820 230 2 0 {name=l33 lab=en_b}
C {devices/lab_pin.sym} 820 200 2 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l35 lab=en}
T {min inverter} 890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l36 lab=en_b}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=en}
T {min inverter} 1290 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MOFFP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l43 lab=en}
T {off: mirrors to vdd} 1690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MOFFN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l47 lab=en_b}
T {off: core gate to vss} 2090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MSUP L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 20 430 2 0 {name=l49 lab=start}
C {devices/lab_pin.sym} 20 400 2 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=en_b}
T {L 10u: ~1 uA pull-up} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MSOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 2 0 {name=l52 lab=start}
C {devices/lab_pin.sym} 420 430 2 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 420 400 2 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l55 lab=en_b}
T {holds start low when off} 490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MSENSE L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 2 0 {name=l56 lab=start}
C {devices/lab_pin.sym} 820 430 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 820 400 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l59 lab=nbias}
T {lvt: releases the kick at ss cold} 890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MKICK L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l60 lab=pbias}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l63 lab=start}
T {kick: pulls the mirror gate down} 1290 380 0 0 0.2 0.2 {}
