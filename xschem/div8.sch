v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=out}
T {input buffer for slow DCO edges} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sel=true lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sel=true lab=in}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sel=true lab=vdd}
T {P 2x N: mid threshold} -20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=M2 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 sel=true lab=inb}
C {devices/lab_pin.sym} 180 30 0 0 {name=l6 sel=true lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 sel=true lab=in}
C {devices/lab_pin.sym} 180 0 2 0 {name=l8 sel=true lab=vss}
T {small load on the DCO phase} 140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 sel=true lab=vdd}
C {devices/lab_pin.sym} 340 30 0 0 {name=l10 sel=true lab=ck1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l11 sel=true lab=inb}
C {devices/lab_pin.sym} 340 0 2 0 {name=l12 sel=true lab=vdd}
T {W 4: sharp edge into stage 1} 300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 sel=true lab=ck1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l14 sel=true lab=vss}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 sel=true lab=inb}
C {devices/lab_pin.sym} 500 0 2 0 {name=l16 sel=true lab=vss}
T {W 2: equal edges} 460 40 0 0 0.15 0.15 {}
T {toggle stage 1} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 sel=true lab=t1_u}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 sel=true lab=o1}
C {devices/lab_pin.sym} 20 300 2 0 {name=l20 sel=true lab=vdd}
T {latch pull-up: rise in half clk} -20 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 300 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 270 0 0 {name=l21 sel=true lab=t1_u}
C {devices/lab_pin.sym} 180 330 0 0 {name=l22 sel=true lab=t1_x}
C {devices/lab_pin.sym} 140 300 0 0 {name=l23 sel=true lab=ck1}
C {devices/lab_pin.sym} 180 300 2 0 {name=l24 sel=true lab=vdd}
T {same as data PMOS} 140 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 270 0 0 {name=l25 sel=true lab=t1_x}
C {devices/lab_pin.sym} 340 330 0 0 {name=l26 sel=true lab=vss}
C {devices/lab_pin.sym} 300 300 0 0 {name=l27 sel=true lab=o1}
C {devices/lab_pin.sym} 340 300 2 0 {name=l28 sel=true lab=vss}
T {latch pull-down} 300 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 270 0 0 {name=l29 sel=true lab=vdd}
C {devices/lab_pin.sym} 500 330 0 0 {name=l30 sel=true lab=t1_y}
C {devices/lab_pin.sym} 460 300 0 0 {name=l31 sel=true lab=ck1}
C {devices/lab_pin.sym} 500 300 2 0 {name=l32 sel=true lab=vdd}
T {precharge before edge} 460 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 270 0 0 {name=l33 sel=true lab=t1_y}
C {devices/lab_pin.sym} 660 330 0 0 {name=l34 sel=true lab=t1_z}
C {devices/lab_pin.sym} 620 300 0 0 {name=l35 sel=true lab=t1_x}
C {devices/lab_pin.sym} 660 300 2 0 {name=l36 sel=true lab=vss}
T {fast discharge: no glitch on o} 620 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l37 sel=true lab=t1_z}
C {devices/lab_pin.sym} 820 330 0 0 {name=l38 sel=true lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l39 sel=true lab=ck1}
C {devices/lab_pin.sym} 820 300 2 0 {name=l40 sel=true lab=vss}
T {fast discharge: no glitch on o} 780 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 270 0 0 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 980 330 0 0 {name=l42 sel=true lab=o1}
C {devices/lab_pin.sym} 940 300 0 0 {name=l43 sel=true lab=t1_y}
C {devices/lab_pin.sym} 980 300 2 0 {name=l44 sel=true lab=vdd}
T {output pull-up} 940 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=M12 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l45 sel=true lab=o1}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l46 sel=true lab=t1_t}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l47 sel=true lab=ck1}
C {devices/lab_pin.sym} 1140 300 2 0 {name=l48 sel=true lab=vss}
T {output pull-down, weak vs stage 2} 1100 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=M13 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l49 sel=true lab=t1_t}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l50 sel=true lab=vss}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l51 sel=true lab=t1_y}
C {devices/lab_pin.sym} 1300 300 2 0 {name=l52 sel=true lab=vss}
T {output pull-down, weak vs stage 2} 1260 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l53 sel=true lab=vdd}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l54 sel=true lab=ck2}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l55 sel=true lab=o1}
C {devices/lab_pin.sym} 1460 300 2 0 {name=l56 sel=true lab=vdd}
T {W 2: clocks the next stage} 1420 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l57 sel=true lab=ck2}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l58 sel=true lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l59 sel=true lab=o1}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l60 sel=true lab=vss}
T {W 1: equal edges} 1580 340 0 0 0.15 0.15 {}
T {toggle stage 2} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l62 sel=true lab=t2_u}
C {devices/lab_pin.sym} -20 600 0 0 {name=l63 sel=true lab=o2}
C {devices/lab_pin.sym} 20 600 2 0 {name=l64 sel=true lab=vdd}
T {latch pull-up: rise in half clk} -20 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 600 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 570 0 0 {name=l65 sel=true lab=t2_u}
C {devices/lab_pin.sym} 180 630 0 0 {name=l66 sel=true lab=t2_x}
C {devices/lab_pin.sym} 140 600 0 0 {name=l67 sel=true lab=ck2}
C {devices/lab_pin.sym} 180 600 2 0 {name=l68 sel=true lab=vdd}
T {same as data PMOS} 140 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M18 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 570 0 0 {name=l69 sel=true lab=t2_x}
C {devices/lab_pin.sym} 340 630 0 0 {name=l70 sel=true lab=vss}
C {devices/lab_pin.sym} 300 600 0 0 {name=l71 sel=true lab=o2}
C {devices/lab_pin.sym} 340 600 2 0 {name=l72 sel=true lab=vss}
T {latch pull-down} 300 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 570 0 0 {name=l73 sel=true lab=vdd}
C {devices/lab_pin.sym} 500 630 0 0 {name=l74 sel=true lab=t2_y}
C {devices/lab_pin.sym} 460 600 0 0 {name=l75 sel=true lab=ck2}
C {devices/lab_pin.sym} 500 600 2 0 {name=l76 sel=true lab=vdd}
T {precharge before edge} 460 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M20 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 570 0 0 {name=l77 sel=true lab=t2_y}
C {devices/lab_pin.sym} 660 630 0 0 {name=l78 sel=true lab=t2_z}
C {devices/lab_pin.sym} 620 600 0 0 {name=l79 sel=true lab=t2_x}
C {devices/lab_pin.sym} 660 600 2 0 {name=l80 sel=true lab=vss}
T {fast discharge: no glitch on o} 620 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M21 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l81 sel=true lab=t2_z}
C {devices/lab_pin.sym} 820 630 0 0 {name=l82 sel=true lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l83 sel=true lab=ck2}
C {devices/lab_pin.sym} 820 600 2 0 {name=l84 sel=true lab=vss}
T {fast discharge: no glitch on o} 780 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 570 0 0 {name=l85 sel=true lab=vdd}
C {devices/lab_pin.sym} 980 630 0 0 {name=l86 sel=true lab=o2}
C {devices/lab_pin.sym} 940 600 0 0 {name=l87 sel=true lab=t2_y}
C {devices/lab_pin.sym} 980 600 2 0 {name=l88 sel=true lab=vdd}
T {output pull-up} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l89 sel=true lab=o2}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l90 sel=true lab=t2_t}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l91 sel=true lab=ck2}
C {devices/lab_pin.sym} 1140 600 2 0 {name=l92 sel=true lab=vss}
T {output pull-down, weak vs stage 2} 1100 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l93 sel=true lab=t2_t}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l94 sel=true lab=vss}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l95 sel=true lab=t2_y}
C {devices/lab_pin.sym} 1300 600 2 0 {name=l96 sel=true lab=vss}
T {output pull-down, weak vs stage 2} 1260 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l97 sel=true lab=vdd}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l98 sel=true lab=ck3}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l99 sel=true lab=o2}
C {devices/lab_pin.sym} 1460 600 2 0 {name=l100 sel=true lab=vdd}
T {W 2: clocks the next stage} 1420 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l101 sel=true lab=ck3}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l102 sel=true lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l103 sel=true lab=o2}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l104 sel=true lab=vss}
T {W 1: equal edges} 1580 640 0 0 0.15 0.15 {}
T {toggle stage 3} 0 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l105 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l106 sel=true lab=t3_u}
C {devices/lab_pin.sym} -20 900 0 0 {name=l107 sel=true lab=o3}
C {devices/lab_pin.sym} 20 900 2 0 {name=l108 sel=true lab=vdd}
T {latch pull-up: rise in half clk} -20 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 900 0 0 {name=M28 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 870 0 0 {name=l109 sel=true lab=t3_u}
C {devices/lab_pin.sym} 180 930 0 0 {name=l110 sel=true lab=t3_x}
C {devices/lab_pin.sym} 140 900 0 0 {name=l111 sel=true lab=ck3}
C {devices/lab_pin.sym} 180 900 2 0 {name=l112 sel=true lab=vdd}
T {same as data PMOS} 140 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=M29 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 870 0 0 {name=l113 sel=true lab=t3_x}
C {devices/lab_pin.sym} 340 930 0 0 {name=l114 sel=true lab=vss}
C {devices/lab_pin.sym} 300 900 0 0 {name=l115 sel=true lab=o3}
C {devices/lab_pin.sym} 340 900 2 0 {name=l116 sel=true lab=vss}
T {latch pull-down} 300 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 900 0 0 {name=M30 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 870 0 0 {name=l117 sel=true lab=vdd}
C {devices/lab_pin.sym} 500 930 0 0 {name=l118 sel=true lab=t3_y}
C {devices/lab_pin.sym} 460 900 0 0 {name=l119 sel=true lab=ck3}
C {devices/lab_pin.sym} 500 900 2 0 {name=l120 sel=true lab=vdd}
T {precharge before edge} 460 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=M31 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 870 0 0 {name=l121 sel=true lab=t3_y}
C {devices/lab_pin.sym} 660 930 0 0 {name=l122 sel=true lab=t3_z}
C {devices/lab_pin.sym} 620 900 0 0 {name=l123 sel=true lab=t3_x}
C {devices/lab_pin.sym} 660 900 2 0 {name=l124 sel=true lab=vss}
T {fast discharge: no glitch on o} 620 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M32 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 0 {name=l125 sel=true lab=t3_z}
C {devices/lab_pin.sym} 820 930 0 0 {name=l126 sel=true lab=vss}
C {devices/lab_pin.sym} 780 900 0 0 {name=l127 sel=true lab=ck3}
C {devices/lab_pin.sym} 820 900 2 0 {name=l128 sel=true lab=vss}
T {fast discharge: no glitch on o} 780 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=M33 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 870 0 0 {name=l129 sel=true lab=vdd}
C {devices/lab_pin.sym} 980 930 0 0 {name=l130 sel=true lab=o3}
C {devices/lab_pin.sym} 940 900 0 0 {name=l131 sel=true lab=t3_y}
C {devices/lab_pin.sym} 980 900 2 0 {name=l132 sel=true lab=vdd}
T {output pull-up} 940 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 900 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 870 0 0 {name=l133 sel=true lab=o3}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l134 sel=true lab=t3_t}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l135 sel=true lab=ck3}
C {devices/lab_pin.sym} 1140 900 2 0 {name=l136 sel=true lab=vss}
T {output pull-down, weak vs stage 2} 1100 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l137 sel=true lab=t3_t}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l138 sel=true lab=vss}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l139 sel=true lab=t3_y}
C {devices/lab_pin.sym} 1300 900 2 0 {name=l140 sel=true lab=vss}
T {output pull-down, weak vs stage 2} 1260 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l141 sel=true lab=vdd}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l142 sel=true lab=outb}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l143 sel=true lab=o3}
C {devices/lab_pin.sym} 1460 900 2 0 {name=l144 sel=true lab=vdd}
T {W 2: clocks the next stage} 1420 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l145 sel=true lab=outb}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l146 sel=true lab=vss}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l147 sel=true lab=o3}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l148 sel=true lab=vss}
T {W 1: equal edges} 1580 940 0 0 0.15 0.15 {}
T {output} 0 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M38 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l149 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l150 sel=true lab=out}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l151 sel=true lab=outb}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l152 sel=true lab=vdd}
T {W 4: drives the monitor} -20 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1200 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l153 sel=true lab=out}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l154 sel=true lab=vss}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l155 sel=true lab=outb}
C {devices/lab_pin.sym} 180 1200 2 0 {name=l156 sel=true lab=vss}
T {W 2: equal edges} 140 1240 0 0 0.15 0.15 {}
