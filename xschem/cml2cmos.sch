v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential to CMOS converter} -800 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -540 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -800 -510 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -800 -480 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -800 -450 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBIAS L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=ibias}
T {L 1u: takes 20 uA from the bias cell} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTAIL L=1 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 420 30 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=ibias}
T {8x: 160 uA tail} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MINP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 820 30 2 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 820 0 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 lab=inp}
T {W 4u: gain at 800 MHz} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MINN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=inn}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RLP L=2.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1600 30 2 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=vss}
T {about 3 kohm: 0.5 V swing} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RLN L=2.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2000 30 2 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CCP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 2 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 0 230 2 0 {name=l24 lab=acp}
T {high-pass far below 600 MHz} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CCN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 2 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 400 230 2 0 {name=l26 lab=acn}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPAP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 230 2 0 {name=l28 lab=sp}
C {devices/lab_pin.sym} 820 200 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=acp}
T {biased at its own threshold: 50% duty} 890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNAP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l31 lab=sp}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 lab=acp}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPAN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l36 lab=sn}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l38 lab=acn}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNAN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l39 lab=sn}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l42 lab=acn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=RFP L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 2 0 {name=l43 lab=sp}
C {devices/lab_pin.sym} 0 430 2 0 {name=l44 lab=acp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l45 lab=vss}
T {self-bias, long tau} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 400 0 0 {name=RFN L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 2 0 {name=l46 lab=sn}
C {devices/lab_pin.sym} 400 430 2 0 {name=l47 lab=acn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPB1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 430 2 0 {name=l50 lab=ob}
C {devices/lab_pin.sym} 820 400 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l52 lab=sp}
T {fan-out 4} 890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNB1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l53 lab=ob}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l56 lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPBD L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 2 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1620 430 2 0 {name=l58 lab=obd}
C {devices/lab_pin.sym} 1620 400 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l60 lab=sn}
T {dummy: equal load on sn} 1690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNBD L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 2 0 {name=l61 lab=obd}
C {devices/lab_pin.sym} 2020 430 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2020 400 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l64 lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPB2 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 2 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 630 2 0 {name=l66 lab=out}
C {devices/lab_pin.sym} 20 600 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l68 lab=ob}
T {W 12u: 100 fF at 800 MHz} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNB2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 2 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 420 630 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 420 600 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l72 lab=ob}
