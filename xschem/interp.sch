v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=ph0}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=ph1}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=ph2}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=ph3}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=ph4}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=ph5}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=ph6}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=ph7}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=target0}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=target1}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=target2}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=target3}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=target4}
C {devices/ipin.sym} -300 480 0 0 {name=p17 lab=load}
C {devices/opin.sym} -300 510 0 0 {name=p18 lab=out}
C {devices/opin.sym} -300 540 0 0 {name=p19 lab=outb}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=1 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 430 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=vss}
T {2 fingers of the unit device: 10 uA each} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 370 2 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 360 430 2 0 {name=l6 sig_type=std_logic lab=vss}
T {830 fF: holds the mirror gate when a unit switches} 300 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 400 0 0 {name=R1 L=1.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 370 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 430 2 0 {name=l8 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 400 0 0 {name=l9 sig_type=std_logic lab=vss}
T {2.0k: 0.4 mA full swing, 0.2 ns output pole} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 400 0 0 {name=R2 L=1.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 370 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 430 2 0 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2.0k: 0.4 mA full swing, 0.2 ns output pole} 1020 445 0 0 0.2 0.2 {}
C {xschem/interp_buf.sym} 0 1000 0 0 {name=xb0}
C {devices/lab_pin.sym} -100 1000 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 1020 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 1040 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -100 1060 0 0 {name=l16 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} -100 1080 0 0 {name=l17 sig_type=std_logic lab=ph4}
C {devices/lab_pin.sym} -100 1100 0 0 {name=l18 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -100 1120 0 0 {name=l19 sig_type=std_logic lab=g4}
T {one driver for each pair of complementary phases} -60 1150 0 0 0.2 0.2 {}
C {xschem/interp_buf.sym} 360 1000 0 0 {name=xb1}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1020 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1040 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 1060 0 0 {name=l23 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 260 1080 0 0 {name=l24 sig_type=std_logic lab=ph5}
C {devices/lab_pin.sym} 260 1100 0 0 {name=l25 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 260 1120 0 0 {name=l26 sig_type=std_logic lab=g5}
T {one driver for each pair of complementary phases} 300 1150 0 0 0.2 0.2 {}
C {xschem/interp_buf.sym} 720 1000 0 0 {name=xb2}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 1060 0 0 {name=l30 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l31 sig_type=std_logic lab=ph6}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l32 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l33 sig_type=std_logic lab=g6}
T {one driver for each pair of complementary phases} 660 1150 0 0 0.2 0.2 {}
C {xschem/interp_buf.sym} 1080 1000 0 0 {name=xb3}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1020 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 980 1060 0 0 {name=l37 sig_type=std_logic lab=ph3}
C {devices/lab_pin.sym} 980 1080 0 0 {name=l38 sig_type=std_logic lab=ph7}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l39 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l40 sig_type=std_logic lab=g7}
T {one driver for each pair of complementary phases} 1020 1150 0 0 0.2 0.2 {}
C {xschem/interp_unit.sym} 0 1600 0 0 {name=xu0}
C {devices/lab_pin.sym} -100 1600 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 1620 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -100 1640 0 0 {name=l47 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -100 1660 0 0 {name=l48 sig_type=std_logic lab=a0b}
C {devices/lab_pin.sym} -100 1680 0 0 {name=l49 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} -100 1700 0 0 {name=l50 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -100 1720 0 0 {name=l51 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -100 1740 0 0 {name=l52 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -100 1760 0 0 {name=l53 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} -100 1780 0 0 {name=l54 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} -100 1800 0 0 {name=l55 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} -100 1820 0 0 {name=l56 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} -100 1840 0 0 {name=l57 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -100 1860 0 0 {name=l58 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -100 1880 0 0 {name=l59 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -100 1900 0 0 {name=l60 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -100 1920 0 0 {name=l61 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} -100 1940 0 0 {name=l62 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} -100 1960 0 0 {name=l63 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} -100 1980 0 0 {name=l64 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} -100 2000 0 0 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -100 2020 0 0 {name=l66 sig_type=std_logic lab=outn}
C {xschem/interp_unit.sym} 360 1600 0 0 {name=xu1}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1620 0 0 {name=l68 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 1640 0 0 {name=l69 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 260 1660 0 0 {name=l70 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 260 1680 0 0 {name=l71 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 260 1700 0 0 {name=l72 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 1720 0 0 {name=l73 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 260 1740 0 0 {name=l74 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 260 1760 0 0 {name=l75 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 260 1780 0 0 {name=l76 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l77 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 260 1820 0 0 {name=l78 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 260 1840 0 0 {name=l79 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 260 1860 0 0 {name=l80 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 260 1880 0 0 {name=l81 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 260 1900 0 0 {name=l82 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 260 1920 0 0 {name=l83 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 260 1940 0 0 {name=l84 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 260 1960 0 0 {name=l85 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 260 1980 0 0 {name=l86 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 260 2000 0 0 {name=l87 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 260 2020 0 0 {name=l88 sig_type=std_logic lab=outn}
C {xschem/interp_unit.sym} 720 1600 0 0 {name=xu2}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1620 0 0 {name=l90 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 1640 0 0 {name=l91 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 620 1660 0 0 {name=l92 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l93 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l94 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 1720 0 0 {name=l95 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 1740 0 0 {name=l96 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l97 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l98 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l99 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l100 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 620 1840 0 0 {name=l101 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 620 1860 0 0 {name=l102 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 620 1880 0 0 {name=l103 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l104 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l105 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 620 1940 0 0 {name=l106 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l107 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l108 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l109 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 2020 0 0 {name=l110 sig_type=std_logic lab=outn}
C {xschem/interp_unit.sym} 1080 1600 0 0 {name=xu3}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1620 0 0 {name=l112 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 980 1640 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1660 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l115 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l116 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 1720 0 0 {name=l117 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 980 1740 0 0 {name=l118 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l119 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 980 1780 0 0 {name=l120 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l121 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 980 1820 0 0 {name=l122 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 980 1840 0 0 {name=l123 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 980 1860 0 0 {name=l124 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 980 1880 0 0 {name=l125 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l126 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l127 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 980 1940 0 0 {name=l128 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 980 1960 0 0 {name=l129 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 980 1980 0 0 {name=l130 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l131 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 2020 0 0 {name=l132 sig_type=std_logic lab=outn}
T {unit 3 always on the lower phase} 1020 2050 0 0 0.2 0.2 {}
C {xschem/interp_logic.sym} 1440 1600 0 0 {name=xl}
C {devices/lab_pin.sym} 1340 1600 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 1620 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 1640 0 0 {name=l135 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1340 1660 0 0 {name=l136 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1340 1680 0 0 {name=l137 sig_type=std_logic lab=target0}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l138 sig_type=std_logic lab=target1}
C {devices/lab_pin.sym} 1340 1720 0 0 {name=l139 sig_type=std_logic lab=target2}
C {devices/lab_pin.sym} 1340 1740 0 0 {name=l140 sig_type=std_logic lab=target3}
C {devices/lab_pin.sym} 1340 1760 0 0 {name=l141 sig_type=std_logic lab=target4}
C {devices/lab_pin.sym} 1340 1780 0 0 {name=l142 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l143 sig_type=std_logic lab=a0b}
C {devices/lab_pin.sym} 1340 1820 0 0 {name=l144 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1340 1840 0 0 {name=l145 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 1340 1860 0 0 {name=l146 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1340 1880 0 0 {name=l147 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 1340 1900 0 0 {name=l148 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1340 1920 0 0 {name=l149 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1340 1940 0 0 {name=l150 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1340 1960 0 0 {name=l151 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1340 1980 0 0 {name=l152 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1340 2000 0 0 {name=l153 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1340 2020 0 0 {name=l154 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1340 2040 0 0 {name=l155 sig_type=std_logic lab=d7}
C {xschem/interp_out.sym} 1800 1600 0 0 {name=xo}
C {devices/lab_pin.sym} 1700 1600 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1620 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1640 0 0 {name=l158 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1700 1660 0 0 {name=l159 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1700 1680 0 0 {name=l160 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1700 1700 0 0 {name=l161 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1700 1720 0 0 {name=l162 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1700 1740 0 0 {name=l163 sig_type=std_logic lab=ck}
