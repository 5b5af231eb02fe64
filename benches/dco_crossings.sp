DCO first-cut ring at the range crossings

* build the first-cut ring with latched stages, heads and tails at 2x min L and a MIM bank on every phase
.subckt dco_first_cut vdd vss vp vn b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
Xpa0 ph5 ph0 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xna0 ph5 ph0 bot0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xpb0 ph1 ph4 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xnb0 ph1 ph4 bot0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xpla0 ph5 ph1 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xnla0 ph5 ph1 bot0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xplb0 ph1 ph5 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xnlb0 ph1 ph5 bot0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xph0 top0 vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=36 m=36
Xnt0 bot0 vn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=36 m=36
Xpa1 ph6 ph1 top1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xna1 ph6 ph1 bot1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xpb1 ph2 ph5 top1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xnb1 ph2 ph5 bot1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xpla1 ph6 ph2 top1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xnla1 ph6 ph2 bot1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xplb1 ph2 ph6 top1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xnlb1 ph2 ph6 bot1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xph1 top1 vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=36 m=36
Xnt1 bot1 vn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=36 m=36
Xpa2 ph7 ph2 top2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xna2 ph7 ph2 bot2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xpb2 ph3 ph6 top2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xnb2 ph3 ph6 bot2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xpla2 ph7 ph3 top2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xnla2 ph7 ph3 bot2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xplb2 ph3 ph7 top2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xnlb2 ph3 ph7 bot2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xph2 top2 vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=36 m=36
Xnt2 bot2 vn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=36 m=36
Xpa3 ph0 ph3 top3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xna3 ph0 ph3 bot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xpb3 ph4 ph7 top3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xnb3 ph4 ph7 bot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xpla3 ph0 ph4 top3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xnla3 ph0 ph4 bot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xplb3 ph4 ph0 top3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xnlb3 ph4 ph0 bot3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xph3 top3 vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=36 m=36
Xnt3 bot3 vn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=36 m=36
XC0_0 cb0_0 ph0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
Xsw0_0 cb0_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC0_1 cb0_1 ph0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
Xsw0_1 cb0_1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XC0_2 cb0_2 ph0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
Xsw0_2 cb0_2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XC0_3 cb0_3 ph0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
Xsw0_3 cb0_3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8
XC1_0 cb1_0 ph1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
Xsw1_0 cb1_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC1_1 cb1_1 ph1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
Xsw1_1 cb1_1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XC1_2 cb1_2 ph1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
Xsw1_2 cb1_2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XC1_3 cb1_3 ph1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
Xsw1_3 cb1_3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8
XC2_0 cb2_0 ph2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
Xsw2_0 cb2_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC2_1 cb2_1 ph2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
Xsw2_1 cb2_1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XC2_2 cb2_2 ph2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
Xsw2_2 cb2_2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XC2_3 cb2_3 ph2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
Xsw2_3 cb2_3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8
XC3_0 cb3_0 ph3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
Xsw3_0 cb3_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC3_1 cb3_1 ph3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
Xsw3_1 cb3_1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XC3_2 cb3_2 ph3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
Xsw3_2 cb3_2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XC3_3 cb3_3 ph3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
Xsw3_3 cb3_3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8
XC4_0 cb4_0 ph4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
Xsw4_0 cb4_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC4_1 cb4_1 ph4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
Xsw4_1 cb4_1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XC4_2 cb4_2 ph4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
Xsw4_2 cb4_2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XC4_3 cb4_3 ph4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
Xsw4_3 cb4_3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8
XC5_0 cb5_0 ph5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
Xsw5_0 cb5_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC5_1 cb5_1 ph5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
Xsw5_1 cb5_1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XC5_2 cb5_2 ph5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
Xsw5_2 cb5_2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XC5_3 cb5_3 ph5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
Xsw5_3 cb5_3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8
XC6_0 cb6_0 ph6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
Xsw6_0 cb6_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC6_1 cb6_1 ph6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
Xsw6_1 cb6_1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XC6_2 cb6_2 ph6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
Xsw6_2 cb6_2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XC6_3 cb6_3 ph6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
Xsw6_3 cb6_3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8
XC7_0 cb7_0 ph7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
Xsw7_0 cb7_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC7_1 cb7_1 ph7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
Xsw7_1 cb7_1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XC7_2 cb7_2 ph7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
Xsw7_2 cb7_2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XC7_3 cb7_3 ph7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
Xsw7_3 cb7_3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8
.ends

vdd vdd 0 {vdd}

* stand in for DAC codes 0 and 1023 of the unsized DAC with 65 uA and 91 uA into the head diode
iref_b15 vp_b15 0 65u
Xpd_b15 vp_b15 vp_b15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=6 m=6
Xpm_b15 vn_b15 vp_b15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=6 m=6
Xnd_b15 vn_b15 vn_b15 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=6 m=6
xring_b15 vdd 0 vp_b15 vn_b15 vdd vdd vdd vdd b15_0 b15_1 b15_2 b15_3 b15_4 b15_5 b15_6 b15_7 dco_first_cut
xld0_b15 b15_0 0 0 vdd vdd nc0_b15 sky130_fd_sc_hd__inv_2
xld1_b15 b15_1 0 0 vdd vdd nc1_b15 sky130_fd_sc_hd__inv_2
xld2_b15 b15_2 0 0 vdd vdd nc2_b15 sky130_fd_sc_hd__inv_2
xld3_b15 b15_3 0 0 vdd vdd nc3_b15 sky130_fd_sc_hd__inv_2
xld4_b15 b15_4 0 0 vdd vdd nc4_b15 sky130_fd_sc_hd__inv_2
xld5_b15 b15_5 0 0 vdd vdd nc5_b15 sky130_fd_sc_hd__inv_2
xld6_b15 b15_6 0 0 vdd vdd nc6_b15 sky130_fd_sc_hd__inv_2
xld7_b15 b15_7 0 0 vdd vdd nc7_b15 sky130_fd_sc_hd__inv_2

iref_b00 vp_b00 0 91u
Xpd_b00 vp_b00 vp_b00 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=6 m=6
Xpm_b00 vn_b00 vp_b00 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=6 m=6
Xnd_b00 vn_b00 vn_b00 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=6 m=6
xring_b00 vdd 0 vp_b00 vn_b00 0 0 0 0 b00_0 b00_1 b00_2 b00_3 b00_4 b00_5 b00_6 b00_7 dco_first_cut
xld0_b00 b00_0 0 0 vdd vdd nc0_b00 sky130_fd_sc_hd__inv_2
xld1_b00 b00_1 0 0 vdd vdd nc1_b00 sky130_fd_sc_hd__inv_2
xld2_b00 b00_2 0 0 vdd vdd nc2_b00 sky130_fd_sc_hd__inv_2
xld3_b00 b00_3 0 0 vdd vdd nc3_b00 sky130_fd_sc_hd__inv_2
xld4_b00 b00_4 0 0 vdd vdd nc4_b00 sky130_fd_sc_hd__inv_2
xld5_b00 b00_5 0 0 vdd vdd nc5_b00 sky130_fd_sc_hd__inv_2
xld6_b00 b00_6 0 0 vdd vdd nc6_b00 sky130_fd_sc_hd__inv_2
xld7_b00 b00_7 0 0 vdd vdd nc7_b00 sky130_fd_sc_hd__inv_2

.ic v(b15_0)=0 v(b15_4)={vdd} v(b00_0)=0 v(b00_4)={vdd}

.control
set num_threads=1
tran 10p 80n uic
meas tran ta_b15 when v(b15_0)=0.9 rise=4
meas tran tb_b15 when v(b15_0)=0.9 rise=9
meas tran ta_b00 when v(b00_0)=0.9 rise=4
meas tran tb_b00 when v(b00_0)=0.9 rise=9
let f_band15_mhz = 5 / (tb_b15 - ta_b15) / 1e6
let f_band0_mhz = 5 / (tb_b00 - ta_b00) / 1e6
print f_band15_mhz f_band0_mhz
.endc

.end
