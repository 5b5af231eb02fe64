v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 430 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=vss}
T {min N: about 2 fF on the DCO phase} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 430 2 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 370 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 400 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 340 400 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 370 2 0 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 660 430 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 660 400 2 0 {name=l12 sig_type=std_logic lab=vss}
T {W 1u: under 1k against R1} 580 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 430 2 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 980 370 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 400 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {2x N: equal edges} 900 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 660 0 0 {name=R1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 2 0 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 0 690 2 0 {name=l18 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -20 660 0 0 {name=l19 sig_type=std_logic lab=vss}
T {6.1k: with R2 and C1 about 0.8 ns shaping} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 660 0 0 {name=R2 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 630 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 690 2 0 {name=l21 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 300 660 0 0 {name=l22 sig_type=std_logic lab=vss}
T {8.9k: gate common mode 0.7 vdd} 260 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 660 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 2 0 {name=l23 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 640 690 2 0 {name=l24 sig_type=std_logic lab=vss}
T {200 fF: edge spans about 3 phase steps} 580 705 0 0 0.2 0.2 {}
