v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -540 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -800 -510 0 0 {name=p4 lab=fdiv}
C {devices/ipin.sym} -800 -480 0 0 {name=p5 lab=fdivb}
C {devices/opin.sym} -800 -450 0 0 {name=p6 lab=early}
C {devices/opin.sym} -800 -420 0 0 {name=p7 lab=ref_d}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPF1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 lab=fdiv_b1}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=fdiv}
T {matches ref path} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNF1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=fdiv_b1}
C {devices/lab_pin.sym} 420 30 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=fdiv}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPF2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 30 2 0 {name=l10 lab=fdiv_b2}
C {devices/lab_pin.sym} 820 0 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 lab=fdiv_b1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNF2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 lab=fdiv_b2}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=fdiv_b1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPF3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l18 lab=fdiv_b3}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l20 lab=fdiv_b2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNF3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l21 lab=fdiv_b3}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l24 lab=fdiv_b2}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPF4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 230 2 0 {name=l26 lab=fdiv_b4}
C {devices/lab_pin.sym} 20 200 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l28 lab=fdiv_b3}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNF4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 2 0 {name=l29 lab=fdiv_b4}
C {devices/lab_pin.sym} 420 230 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 200 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=fdiv_b3}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPF5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 230 2 0 {name=l34 lab=fdiv_b5}
C {devices/lab_pin.sym} 820 200 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l36 lab=fdiv_b4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNF5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l37 lab=fdiv_b5}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l40 lab=fdiv_b4}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPF6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l44 lab=fdiv_b5}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNF6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l45 lab=inp}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l48 lab=fdiv_b5}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPG1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 430 2 0 {name=l50 lab=fdivb_b1}
C {devices/lab_pin.sym} 20 400 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l52 lab=fdivb}
T {matches ref path} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNG1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 2 0 {name=l53 lab=fdivb_b1}
C {devices/lab_pin.sym} 420 430 2 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 420 400 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l56 lab=fdivb}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPG2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 2 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 820 430 2 0 {name=l58 lab=fdivb_b2}
C {devices/lab_pin.sym} 820 400 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l60 lab=fdivb_b1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNG2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l61 lab=fdivb_b2}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l64 lab=fdivb_b1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPG3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 2 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1620 430 2 0 {name=l66 lab=fdivb_b3}
C {devices/lab_pin.sym} 1620 400 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l68 lab=fdivb_b2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNG3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 2 0 {name=l69 lab=fdivb_b3}
C {devices/lab_pin.sym} 2020 430 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2020 400 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l72 lab=fdivb_b2}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPG4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 630 2 0 {name=l74 lab=fdivb_b4}
C {devices/lab_pin.sym} 20 600 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l76 lab=fdivb_b3}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNG4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 2 0 {name=l77 lab=fdivb_b4}
C {devices/lab_pin.sym} 420 630 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 420 600 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l80 lab=fdivb_b3}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPG5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 2 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 820 630 2 0 {name=l82 lab=fdivb_b5}
C {devices/lab_pin.sym} 820 600 2 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l84 lab=fdivb_b4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNG5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l85 lab=fdivb_b5}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l88 lab=fdivb_b4}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPG6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l90 lab=inn}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l92 lab=fdivb_b5}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNG6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l93 lab=inn}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l96 lab=fdivb_b5}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPRA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 2 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 830 2 0 {name=l98 lab=refb}
C {devices/lab_pin.sym} 20 800 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l100 lab=ref}
T {min load on ref} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNRA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 2 0 {name=l101 lab=refb}
C {devices/lab_pin.sym} 420 830 2 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 420 800 2 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l104 lab=ref}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPRB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 2 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 820 830 2 0 {name=l106 lab=clk}
C {devices/lab_pin.sym} 820 800 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l108 lab=refb}
T {W 4u: tail and precharge load} 890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNRB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l109 lab=clk}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l112 lab=refb}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 2 0 {name=l113 lab=tail}
C {devices/lab_pin.sym} 1620 830 2 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1620 800 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l116 lab=clk}
T {W 2u: fast integration} 1690 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MINP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 770 2 0 {name=l117 lab=dil}
C {devices/lab_pin.sym} 2020 830 2 0 {name=l118 lab=tail}
C {devices/lab_pin.sym} 2020 800 2 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l120 lab=inp}
T {input pair} 2090 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MINN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 2 0 {name=l121 lab=dir}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l122 lab=tail}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l124 lab=inn}
T {input pair} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MLNL L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 2 0 {name=l125 lab=outl}
C {devices/lab_pin.sym} 420 1030 2 0 {name=l126 lab=dil}
C {devices/lab_pin.sym} 420 1000 2 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l128 lab=outr}
T {latch} 490 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MLNR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 2 0 {name=l129 lab=outr}
C {devices/lab_pin.sym} 820 1030 2 0 {name=l130 lab=dir}
C {devices/lab_pin.sym} 820 1000 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l132 lab=outl}
T {latch} 890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MLPL L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 2 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l134 lab=outl}
C {devices/lab_pin.sym} 1220 1000 2 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l136 lab=outr}
T {latch} 1290 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MLPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 970 2 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1620 1030 2 0 {name=l138 lab=outr}
C {devices/lab_pin.sym} 1620 1000 2 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l140 lab=outl}
T {latch} 1690 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPRL L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 970 2 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2020 1030 2 0 {name=l142 lab=outl}
C {devices/lab_pin.sym} 2020 1000 2 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l144 lab=clk}
T {precharge} 2090 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPRR L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l146 lab=outr}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l148 lab=clk}
T {precharge} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPDL L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 420 1230 2 0 {name=l150 lab=dil}
C {devices/lab_pin.sym} 420 1200 2 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l152 lab=clk}
T {precharge} 490 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPDR L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l154 lab=dir}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l156 lab=clk}
T {precharge} 890 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MSP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l158 lab=hit}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l160 lab=outl}
T {nand, equal load on both sides} 1290 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MSP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 2 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1620 1230 2 0 {name=l162 lab=hit}
C {devices/lab_pin.sym} 1620 1200 2 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l164 lab=hitb}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1170 2 0 {name=l165 lab=hit}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l166 lab=sn1}
C {devices/lab_pin.sym} 2020 1200 2 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l168 lab=outl}
T {nand, equal load on both sides} 2090 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MSN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l169 lab=sn1}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l172 lab=hitb}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MSP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 2 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 420 1430 2 0 {name=l174 lab=hitb}
C {devices/lab_pin.sym} 420 1400 2 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l176 lab=outr}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MSP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1370 2 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 820 1430 2 0 {name=l178 lab=hitb}
C {devices/lab_pin.sym} 820 1400 2 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l180 lab=hit}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MSN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1370 2 0 {name=l181 lab=hitb}
C {devices/lab_pin.sym} 1220 1430 2 0 {name=l182 lab=sn2}
C {devices/lab_pin.sym} 1220 1400 2 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l184 lab=outr}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MSN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1370 2 0 {name=l185 lab=sn2}
C {devices/lab_pin.sym} 1620 1430 2 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 1620 1400 2 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l188 lab=hit}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MPD1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1370 2 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2020 1430 2 0 {name=l190 lab=dly1}
C {devices/lab_pin.sym} 2020 1400 2 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l192 lab=refb}
T {L 1u: slow stage} 2090 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MND1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l193 lab=dly1}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l196 lab=refb}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MPD2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1570 2 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 420 1630 2 0 {name=l198 lab=dly2}
C {devices/lab_pin.sym} 420 1600 2 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l200 lab=dly1}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MND2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1570 2 0 {name=l201 lab=dly2}
C {devices/lab_pin.sym} 820 1630 2 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 820 1600 2 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l204 lab=dly1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPD3 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1570 2 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1220 1630 2 0 {name=l206 lab=dly3}
C {devices/lab_pin.sym} 1220 1600 2 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l208 lab=dly2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MND3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1570 2 0 {name=l209 lab=dly3}
C {devices/lab_pin.sym} 1620 1630 2 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1620 1600 2 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l212 lab=dly2}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MPD4 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1570 2 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 2020 1630 2 0 {name=l214 lab=dly4}
C {devices/lab_pin.sym} 2020 1600 2 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l216 lab=dly3}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MND4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l217 lab=dly4}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l220 lab=dly3}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MPD5 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 2 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 420 1830 2 0 {name=l222 lab=dly5}
C {devices/lab_pin.sym} 420 1800 2 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l224 lab=dly4}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MND5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 2 0 {name=l225 lab=dly5}
C {devices/lab_pin.sym} 820 1830 2 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 820 1800 2 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l228 lab=dly4}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPD6 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1770 2 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1220 1830 2 0 {name=l230 lab=dly6}
C {devices/lab_pin.sym} 1220 1800 2 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l232 lab=dly5}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MND6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1770 2 0 {name=l233 lab=dly6}
C {devices/lab_pin.sym} 1620 1830 2 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1620 1800 2 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l236 lab=dly5}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MPD7 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1770 2 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2020 1830 2 0 {name=l238 lab=dly7}
C {devices/lab_pin.sym} 2020 1800 2 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l240 lab=dly6}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MND7 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l241 lab=dly7}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l244 lab=dly6}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MPCA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1970 2 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 420 2030 2 0 {name=l246 lab=rckb}
C {devices/lab_pin.sym} 420 2000 2 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l248 lab=dly1}
T {squares the tap} 490 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MNCA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 2 0 {name=l249 lab=rckb}
C {devices/lab_pin.sym} 820 2030 2 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 820 2000 2 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l252 lab=dly1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MPCB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1970 2 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 1220 2030 2 0 {name=l254 lab=rck}
C {devices/lab_pin.sym} 1220 2000 2 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l256 lab=rckb}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=MNCB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1970 2 0 {name=l257 lab=rck}
C {devices/lab_pin.sym} 1620 2030 2 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 1620 2000 2 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l260 lab=rckb}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MPOA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1970 2 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 2020 2030 2 0 {name=l262 lab=ref_db}
C {devices/lab_pin.sym} 2020 2000 2 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l264 lab=dly7}
T {squares the line end} 2090 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNOA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l265 lab=ref_db}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 20 2200 2 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l268 lab=dly7}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=MPOB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2170 2 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 420 2230 2 0 {name=l270 lab=ref_d}
C {devices/lab_pin.sym} 420 2200 2 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l272 lab=ref_db}
T {W 4u: filter clock tree} 490 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MNOB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2170 2 0 {name=l273 lab=ref_d}
C {devices/lab_pin.sym} 820 2230 2 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 820 2200 2 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l276 lab=ref_db}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MNT1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2170 2 0 {name=l277 lab=m1}
C {devices/lab_pin.sym} 1220 2230 2 0 {name=l278 lab=hit}
C {devices/lab_pin.sym} 1220 2200 2 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l280 lab=rckb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=MPT1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2170 2 0 {name=l281 lab=hit}
C {devices/lab_pin.sym} 1620 2230 2 0 {name=l282 lab=m1}
C {devices/lab_pin.sym} 1620 2200 2 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l284 lab=rck}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2200 0 0 {name=MPM1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 2170 2 0 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 2020 2230 2 0 {name=l286 lab=m2}
C {devices/lab_pin.sym} 2020 2200 2 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l288 lab=m1}
T {master} 2090 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNM1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l289 lab=m2}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l292 lab=m1}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MPM2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2370 2 0 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 420 2430 2 0 {name=l294 lab=m3}
C {devices/lab_pin.sym} 420 2400 2 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l296 lab=m2}
T {weak keeper} 490 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MNM2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2370 2 0 {name=l297 lab=m3}
C {devices/lab_pin.sym} 820 2430 2 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 820 2400 2 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l300 lab=m2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MNT2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2370 2 0 {name=l301 lab=m1}
C {devices/lab_pin.sym} 1220 2430 2 0 {name=l302 lab=m3}
C {devices/lab_pin.sym} 1220 2400 2 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l304 lab=rck}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MPT2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2370 2 0 {name=l305 lab=m3}
C {devices/lab_pin.sym} 1620 2430 2 0 {name=l306 lab=m1}
C {devices/lab_pin.sym} 1620 2400 2 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l308 lab=rckb}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MNT3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 2370 2 0 {name=l309 lab=s1}
C {devices/lab_pin.sym} 2020 2430 2 0 {name=l310 lab=m2}
C {devices/lab_pin.sym} 2020 2400 2 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l312 lab=rck}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPT3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2570 2 0 {name=l313 lab=m2}
C {devices/lab_pin.sym} 20 2630 2 0 {name=l314 lab=s1}
C {devices/lab_pin.sym} 20 2600 2 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l316 lab=rckb}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=MPS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2570 2 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 420 2630 2 0 {name=l318 lab=s2}
C {devices/lab_pin.sym} 420 2600 2 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l320 lab=s1}
T {slave} 490 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=MNS1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2570 2 0 {name=l321 lab=s2}
C {devices/lab_pin.sym} 820 2630 2 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 820 2600 2 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l324 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=MPS2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2570 2 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1220 2630 2 0 {name=l326 lab=s3}
C {devices/lab_pin.sym} 1220 2600 2 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l328 lab=s2}
T {weak keeper} 1290 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2600 0 0 {name=MNS2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2570 2 0 {name=l329 lab=s3}
C {devices/lab_pin.sym} 1620 2630 2 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1620 2600 2 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l332 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2600 0 0 {name=MNT4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 2570 2 0 {name=l333 lab=s1}
C {devices/lab_pin.sym} 2020 2630 2 0 {name=l334 lab=s3}
C {devices/lab_pin.sym} 2020 2600 2 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l336 lab=rckb}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MPT4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2770 2 0 {name=l337 lab=s3}
C {devices/lab_pin.sym} 20 2830 2 0 {name=l338 lab=s1}
C {devices/lab_pin.sym} 20 2800 2 0 {name=l339 lab=vdd}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l340 lab=rck}
C {sky130_fd_pr/pfet_01v8.sym} 400 2800 0 0 {name=MPQ1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2770 2 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 420 2830 2 0 {name=l342 lab=early}
C {devices/lab_pin.sym} 420 2800 2 0 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l344 lab=s1}
T {W 2u: filter input load} 490 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2800 0 0 {name=MNQ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2770 2 0 {name=l345 lab=early}
C {devices/lab_pin.sym} 820 2830 2 0 {name=l346 lab=vss}
C {devices/lab_pin.sym} 820 2800 2 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l348 lab=s1}
