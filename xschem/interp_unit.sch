v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=nb}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=ab}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=d0}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=d1}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=d2}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=d3}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=d4}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=d5}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=d6}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=d7}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=g0}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=g1}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=g2}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=g3}
C {devices/ipin.sym} -300 480 0 0 {name=p17 lab=g4}
C {devices/ipin.sym} -300 510 0 0 {name=p18 lab=g5}
C {devices/ipin.sym} -300 540 0 0 {name=p19 lab=g6}
C {devices/ipin.sym} -300 570 0 0 {name=p20 lab=g7}
C {devices/iopin.sym} -300 600 0 0 {name=p21 lab=outp}
C {devices/iopin.sym} -300 630 0 0 {name=p22 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0 L=1 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 430 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=vss}
T {10x diode: 100 uA unit, L 1u for matching} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 370 2 0 {name=l5 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 340 430 2 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 400 0 0 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 340 400 2 0 {name=l8 sig_type=std_logic lab=vss}
T {W 3u: 30 mV at 100 uA} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 370 2 0 {name=l9 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 660 430 2 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 400 0 0 {name=l11 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 660 400 2 0 {name=l12 sig_type=std_logic lab=vss}
T {W 3u: 30 mV at 100 uA} 580 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MA0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 2 0 {name=l13 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 20 690 2 0 {name=l14 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -20 660 0 0 {name=l15 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 20 660 2 0 {name=l16 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=MB0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 630 2 0 {name=l17 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 340 690 2 0 {name=l18 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 300 660 0 0 {name=l19 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 340 660 2 0 {name=l20 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 260 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=MA1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 630 2 0 {name=l21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 660 690 2 0 {name=l22 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 620 660 0 0 {name=l23 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 660 660 2 0 {name=l24 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 580 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MB1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 630 2 0 {name=l25 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 980 690 2 0 {name=l26 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 940 660 0 0 {name=l27 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 660 2 0 {name=l28 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 900 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=MA2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 630 2 0 {name=l29 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1300 690 2 0 {name=l30 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l31 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1300 660 2 0 {name=l32 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 1220 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l33 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1620 690 2 0 {name=l34 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l35 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1620 660 2 0 {name=l36 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 1540 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 660 0 0 {name=MA3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 630 2 0 {name=l37 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1940 690 2 0 {name=l38 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l39 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1940 660 2 0 {name=l40 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 1860 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 660 0 0 {name=MB3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 630 2 0 {name=l41 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2260 690 2 0 {name=l42 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l43 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2260 660 2 0 {name=l44 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 2180 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MA4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 890 2 0 {name=l45 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 20 950 2 0 {name=l46 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -20 920 0 0 {name=l47 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 920 2 0 {name=l48 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} -60 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 920 0 0 {name=MB4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 890 2 0 {name=l49 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 340 950 2 0 {name=l50 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 300 920 0 0 {name=l51 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 340 920 2 0 {name=l52 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 260 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 920 0 0 {name=MA5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 890 2 0 {name=l53 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 660 950 2 0 {name=l54 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 620 920 0 0 {name=l55 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 660 920 2 0 {name=l56 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 580 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 920 0 0 {name=MB5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 890 2 0 {name=l57 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 980 950 2 0 {name=l58 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 940 920 0 0 {name=l59 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 980 920 2 0 {name=l60 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 900 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 920 0 0 {name=MA6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 890 2 0 {name=l61 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 1300 950 2 0 {name=l62 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1260 920 0 0 {name=l63 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1300 920 2 0 {name=l64 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 1220 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 920 0 0 {name=MB6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 890 2 0 {name=l65 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 1620 950 2 0 {name=l66 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l67 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1620 920 2 0 {name=l68 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 1540 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 920 0 0 {name=MA7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 890 2 0 {name=l69 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1940 950 2 0 {name=l70 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1900 920 0 0 {name=l71 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1940 920 2 0 {name=l72 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 1860 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 920 0 0 {name=MB7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 890 2 0 {name=l73 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 2260 950 2 0 {name=l74 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2220 920 0 0 {name=l75 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 2260 920 2 0 {name=l76 sig_type=std_logic lab=vss}
T {W 2u: 50 mV at 100 uA} 2180 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=MP0 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1150 2 0 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1210 2 0 {name=l78 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l79 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 20 1180 2 0 {name=l80 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} -60 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1180 0 0 {name=MN0 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1150 2 0 {name=l81 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 340 1210 2 0 {name=l82 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 300 1180 0 0 {name=l83 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 340 1180 2 0 {name=l84 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 260 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1180 0 0 {name=MP1 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1150 2 0 {name=l85 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 660 1210 2 0 {name=l86 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l87 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 660 1180 2 0 {name=l88 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 580 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1180 0 0 {name=MN1 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1150 2 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 1210 2 0 {name=l90 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 940 1180 0 0 {name=l91 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 980 1180 2 0 {name=l92 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 900 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1180 0 0 {name=MP2 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1150 2 0 {name=l93 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 1210 2 0 {name=l94 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1260 1180 0 0 {name=l95 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1300 1180 2 0 {name=l96 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 1220 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1180 0 0 {name=MN2 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1150 2 0 {name=l97 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 1210 2 0 {name=l98 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1580 1180 0 0 {name=l99 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 1620 1180 2 0 {name=l100 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 1540 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1180 0 0 {name=MP3 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1150 2 0 {name=l101 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1940 1210 2 0 {name=l102 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1900 1180 0 0 {name=l103 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1940 1180 2 0 {name=l104 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 1860 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1180 0 0 {name=MN3 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 1150 2 0 {name=l105 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2260 1210 2 0 {name=l106 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2220 1180 0 0 {name=l107 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 2260 1180 2 0 {name=l108 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 2180 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MP4 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 2 0 {name=l109 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l110 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l111 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 20 1440 2 0 {name=l112 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} -60 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1440 0 0 {name=MN4 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1410 2 0 {name=l113 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 340 1470 2 0 {name=l114 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l115 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 340 1440 2 0 {name=l116 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 260 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1440 0 0 {name=MP5 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1410 2 0 {name=l117 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 660 1470 2 0 {name=l118 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l119 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 660 1440 2 0 {name=l120 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 580 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1440 0 0 {name=MN5 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1410 2 0 {name=l121 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 1470 2 0 {name=l122 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l123 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 980 1440 2 0 {name=l124 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 900 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1440 0 0 {name=MP6 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1410 2 0 {name=l125 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 1470 2 0 {name=l126 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 1260 1440 0 0 {name=l127 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 1300 1440 2 0 {name=l128 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 1220 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1440 0 0 {name=MN6 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1410 2 0 {name=l129 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 1470 2 0 {name=l130 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l131 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1620 1440 2 0 {name=l132 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 1540 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1440 0 0 {name=MP7 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1410 2 0 {name=l133 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1940 1470 2 0 {name=l134 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l135 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 1940 1440 2 0 {name=l136 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 1860 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1440 0 0 {name=MN7 L=0.9 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 1410 2 0 {name=l137 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2260 1470 2 0 {name=l138 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 2220 1440 0 0 {name=l139 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2260 1440 2 0 {name=l140 sig_type=std_logic lab=vss}
T {3/0.9: W/L 3.3, linear over a phase step; sigma 2.1 mV} 2180 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MK0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l141 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l143 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l144 sig_type=std_logic lab=vss}
T {1/1 on nb: 5 uA keeps the pair's source biased while unselected} -60 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=MK1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1770 2 0 {name=l145 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 340 1830 2 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l147 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 340 1800 2 0 {name=l148 sig_type=std_logic lab=vss}
T {1/1 on nb: 5 uA keeps the pair's source biased while unselected} 260 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1800 0 0 {name=MK2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1770 2 0 {name=l149 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 660 1830 2 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l151 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 660 1800 2 0 {name=l152 sig_type=std_logic lab=vss}
T {1/1 on nb: 5 uA keeps the pair's source biased while unselected} 580 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=MK3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1770 2 0 {name=l153 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 980 1830 2 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l155 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 1800 2 0 {name=l156 sig_type=std_logic lab=vss}
T {1/1 on nb: 5 uA keeps the pair's source biased while unselected} 900 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=MK4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l157 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 20 2090 2 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l159 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 2060 2 0 {name=l160 sig_type=std_logic lab=vss}
T {1/1 on nb: 5 uA keeps the pair's source biased while unselected} -60 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2060 0 0 {name=MK5 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 2030 2 0 {name=l161 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 340 2090 2 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 2060 0 0 {name=l163 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 340 2060 2 0 {name=l164 sig_type=std_logic lab=vss}
T {1/1 on nb: 5 uA keeps the pair's source biased while unselected} 260 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2060 0 0 {name=MK6 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 2030 2 0 {name=l165 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 660 2090 2 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2060 0 0 {name=l167 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 660 2060 2 0 {name=l168 sig_type=std_logic lab=vss}
T {1/1 on nb: 5 uA keeps the pair's source biased while unselected} 580 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2060 0 0 {name=MK7 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2030 2 0 {name=l169 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 980 2090 2 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2060 0 0 {name=l171 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 2060 2 0 {name=l172 sig_type=std_logic lab=vss}
T {1/1 on nb: 5 uA keeps the pair's source biased while unselected} 900 2105 0 0 0.2 0.2 {}
