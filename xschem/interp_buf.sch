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
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=l1 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 430 2 0 {name=l2 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=vss}
T {1.68/0.15: 1.6 fF on the phase, the load the DCO was sized with; sigma 6.8 mV} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 370 2 0 {name=l5 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 380 430 2 0 {name=l6 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 340 400 0 0 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 380 400 2 0 {name=l8 sig_type=std_logic lab=vss}
T {1.68/0.15: 1.6 fF on the phase, the load the DCO was sized with; sigma 6.8 mV} 300 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M3 L=1 W=2 nf=1 mult=14 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 370 2 0 {name=l9 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 740 430 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 400 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 400 2 0 {name=l12 sig_type=std_logic lab=vss}
T {14 x 2/1: 140 uA, fourteen of the 10 uA bias device; sets the swing} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 400 0 0 {name=R1 L=51.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 370 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 430 2 0 {name=l14 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l15 sig_type=std_logic lab=vss}
T {6.0k wide poly: 0.84 V settled swing at 140 uA} 1020 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 660 0 0 {name=R2 L=51.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 690 2 0 {name=l17 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 660 0 0 {name=l18 sig_type=std_logic lab=vss}
T {6.0k wide poly: 0.84 V settled swing at 140 uA} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 660 0 0 {name=C1 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 630 2 0 {name=l19 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 360 690 2 0 {name=l20 sig_type=std_logic lab=vss}
T {40 fF: with R1 and the coupled gates the shaping pole, about 1 ns} 300 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 660 0 0 {name=C2 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 2 0 {name=l21 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 720 690 2 0 {name=l22 sig_type=std_logic lab=vss}
T {40 fF: with R2 and the coupled gates the shaping pole, about 1 ns} 660 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 660 0 0 {name=C5 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 630 2 0 {name=l23 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1080 690 2 0 {name=l24 sig_type=std_logic lab=outp}
T {600 fF coupling: 0.8 of the swing reaches the gates, and their DC is cm} 1020 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 920 0 0 {name=C6 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 890 2 0 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 0 950 2 0 {name=l26 sig_type=std_logic lab=outn}
T {600 fF coupling: 0.8 of the swing reaches the gates, and their DC is cm} -60 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 920 0 0 {name=R5 L=21 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 890 2 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 360 950 2 0 {name=l28 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 340 920 0 0 {name=l29 sig_type=std_logic lab=vss}
T {2.5k to cm: no DC current, so no offset; 1% of the swing} 300 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 920 0 0 {name=R6 L=21 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 890 2 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 950 2 0 {name=l31 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 700 920 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2.5k to cm: no DC current, so no offset; 1% of the swing} 660 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 920 0 0 {name=R7 L=2.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 890 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 950 2 0 {name=l34 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1060 920 0 0 {name=l35 sig_type=std_logic lab=vss}
T {3k: about 120 uA, so cm settles with the coupling caps in 5 ns} 1020 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=M4 L=0.9 W=3 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1150 2 0 {name=l36 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 20 1210 2 0 {name=l37 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l38 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 20 1180 2 0 {name=l39 sig_type=std_logic lab=vss}
T {3 x 3/0.9: replica of the unit pair's Vgs} -60 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1180 0 0 {name=R8 L=2.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1150 2 0 {name=l40 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 360 1210 2 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1180 0 0 {name=l42 sig_type=std_logic lab=vss}
T {3.6k: with M4, cm 0.4 V under vdd and room for the unit tails} 300 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1180 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1150 2 0 {name=l43 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 720 1210 2 0 {name=l44 sig_type=std_logic lab=vss}
T {200 fF: holds cm against the gate coupling} 660 1225 0 0 0.2 0.2 {}
