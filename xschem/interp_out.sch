v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=nb}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=out}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=outb}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT1 L=1 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=l1 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 20 430 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=vss}
T {10x diode: 100 uA for 60 ps edges} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MI1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 370 2 0 {name=l5 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 340 430 2 0 {name=l6 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 300 400 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 340 400 2 0 {name=l8 sig_type=std_logic lab=vss}
T {W 2u: gm over the 0.3 V input} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MJ1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 370 2 0 {name=l9 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 660 430 2 0 {name=l10 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 660 400 2 0 {name=l12 sig_type=std_logic lab=vss}
T {W 2u: gm over the 0.3 V input} 580 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=ML1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 430 2 0 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 980 370 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l15 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 980 400 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {W 2u: mirror near mid-rail} 900 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=MK1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 430 2 0 {name=l17 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1300 370 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1300 400 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {W 2u: mirror near mid-rail} 1220 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 2 0 {name=l21 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1620 430 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l23 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1620 400 2 0 {name=l24 sig_type=std_logic lab=vss}
T {N 0.84: threshold near mid-rail} 1540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 2 0 {name=l25 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 20 630 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l27 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 20 660 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {P 1.5x N: threshold near mid-rail} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=MQ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 630 2 0 {name=l29 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 340 690 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 660 0 0 {name=l31 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 340 660 2 0 {name=l32 sig_type=std_logic lab=vss}
T {W 1u: drives the counter clock} 260 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 660 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 690 2 0 {name=l33 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 660 630 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 660 0 0 {name=l35 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 660 660 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 580 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MT2 L=1 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 630 2 0 {name=l37 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 980 690 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 660 0 0 {name=l39 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 660 2 0 {name=l40 sig_type=std_logic lab=vss}
T {10x diode: 100 uA for 60 ps edges} 900 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=MI2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 630 2 0 {name=l41 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1300 690 2 0 {name=l42 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l43 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1300 660 2 0 {name=l44 sig_type=std_logic lab=vss}
T {W 2u: gm over the 0.3 V input} 1220 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MJ2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l45 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1620 690 2 0 {name=l46 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l47 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1620 660 2 0 {name=l48 sig_type=std_logic lab=vss}
T {W 2u: gm over the 0.3 V input} 1540 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=ML2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 950 2 0 {name=l49 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 890 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 920 0 0 {name=l51 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 920 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {W 2u: mirror near mid-rail} -60 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 920 0 0 {name=MK2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 950 2 0 {name=l53 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 340 890 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 920 0 0 {name=l55 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 340 920 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {W 2u: mirror near mid-rail} 260 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 920 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 890 2 0 {name=l57 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 660 950 2 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 920 0 0 {name=l59 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 660 920 2 0 {name=l60 sig_type=std_logic lab=vss}
T {N 0.84: threshold near mid-rail} 580 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 920 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 950 2 0 {name=l61 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 980 890 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 920 0 0 {name=l63 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 980 920 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {P 1.5x N: threshold near mid-rail} 900 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 920 0 0 {name=MQ2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 890 2 0 {name=l65 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1300 950 2 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 920 0 0 {name=l67 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1300 920 2 0 {name=l68 sig_type=std_logic lab=vss}
T {W 1u: drives the counter clock} 1220 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 920 0 0 {name=MR2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 950 2 0 {name=l69 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1620 890 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l71 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1620 920 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 1540 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1150 2 0 {name=l73 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1210 2 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l75 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 20 1180 2 0 {name=l76 sig_type=std_logic lab=vss}
T {own clock buffer: engine load off out} -60 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1180 0 0 {name=MC2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1210 2 0 {name=l77 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 1150 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1180 0 0 {name=l79 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 340 1180 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 260 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1180 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1150 2 0 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 660 1210 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l83 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 660 1180 2 0 {name=l84 sig_type=std_logic lab=vss}
T {W 2u: 100 fF in 60 ps} 580 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1180 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1210 2 0 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 1150 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1180 0 0 {name=l87 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 980 1180 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 900 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1180 0 0 {name=MS3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1150 2 0 {name=l89 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 1300 1210 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1180 0 0 {name=l91 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1300 1180 2 0 {name=l92 sig_type=std_logic lab=vss}
T {taper 1:2} 1220 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1180 0 0 {name=MS4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1210 2 0 {name=l93 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 1620 1150 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1180 0 0 {name=l95 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1620 1180 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 1540 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 2 0 {name=l97 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l99 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 20 1440 2 0 {name=l100 sig_type=std_logic lab=vss}
T {W 2u: 100 fF in 60 ps} -60 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1440 0 0 {name=MS6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1470 2 0 {name=l101 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 340 1410 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l103 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 340 1440 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 260 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1440 0 0 {name=MS7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1410 2 0 {name=l105 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 660 1470 2 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l107 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 660 1440 2 0 {name=l108 sig_type=std_logic lab=vss}
T {taper 1:2} 580 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1440 0 0 {name=MS8 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1470 2 0 {name=l109 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 980 1410 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l111 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 980 1440 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 900 1485 0 0 0.2 0.2 {}
