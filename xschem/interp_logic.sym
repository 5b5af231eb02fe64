v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 460 80 460 {}
L 4 -80 -20 -80 460 {}
L 4 80 -20 80 460 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck dir=in}
L 4 -100 40 -80 40 {}
T {ck} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=load dir=in}
L 4 -100 60 -80 60 {}
T {load} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=target0 dir=in}
L 4 -100 80 -80 80 {}
T {target0} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=target1 dir=in}
L 4 -100 100 -80 100 {}
T {target1} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=target2 dir=in}
L 4 -100 120 -80 120 {}
T {target2} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=target3 dir=in}
L 4 -100 140 -80 140 {}
T {target3} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=target4 dir=in}
L 4 -100 160 -80 160 {}
T {target4} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=a0 dir=out}
L 4 -100 180 -80 180 {}
T {a0} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=a0b dir=out}
L 4 -100 200 -80 200 {}
T {a0b} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=a1 dir=out}
L 4 -100 220 -80 220 {}
T {a1} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=a1b dir=out}
L 4 -100 240 -80 240 {}
T {a1b} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=a2 dir=out}
L 4 -100 260 -80 260 {}
T {a2} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=a2b dir=out}
L 4 -100 280 -80 280 {}
T {a2b} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=d0 dir=out}
L 4 -100 300 -80 300 {}
T {d0} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=d1 dir=out}
L 4 -100 320 -80 320 {}
T {d1} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=d2 dir=out}
L 4 -100 340 -80 340 {}
T {d2} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=d3 dir=out}
L 4 -100 360 -80 360 {}
T {d3} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=d4 dir=out}
L 4 -100 380 -80 380 {}
T {d4} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=d5 dir=out}
L 4 -100 400 -80 400 {}
T {d5} -75 394 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=d6 dir=out}
L 4 -100 420 -80 420 {}
T {d6} -75 414 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=d7 dir=out}
L 4 -100 440 -80 440 {}
T {d7} -75 434 0 0 0.15 0.15 {}
T {@symname} -75 465 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
