v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
B 5 -101.25 -201.25 -98.75 -198.75 {name=u0 dir=in}
L 4 -100 -200 -80 -200 {}
T {u0} -76 -206 0 0 0.2 0.2 {}
B 5 -101.25 -181.25 -98.75 -178.75 {name=u1 dir=in}
L 4 -100 -180 -80 -180 {}
T {u1} -76 -186 0 0 0.2 0.2 {}
B 5 -101.25 -161.25 -98.75 -158.75 {name=u2 dir=in}
L 4 -100 -160 -80 -160 {}
T {u2} -76 -166 0 0 0.2 0.2 {}
B 5 -101.25 -141.25 -98.75 -138.75 {name=u3 dir=in}
L 4 -100 -140 -80 -140 {}
T {u3} -76 -146 0 0 0.2 0.2 {}
B 5 -101.25 -121.25 -98.75 -118.75 {name=u4 dir=in}
L 4 -100 -120 -80 -120 {}
T {u4} -76 -126 0 0 0.2 0.2 {}
B 5 -101.25 -101.25 -98.75 -98.75 {name=u5 dir=in}
L 4 -100 -100 -80 -100 {}
T {u5} -76 -106 0 0 0.2 0.2 {}
B 5 -101.25 -81.25 -98.75 -78.75 {name=u6 dir=in}
L 4 -100 -80 -80 -80 {}
T {u6} -76 -86 0 0 0.2 0.2 {}
B 5 -101.25 -61.25 -98.75 -58.75 {name=u7 dir=in}
L 4 -100 -60 -80 -60 {}
T {u7} -76 -66 0 0 0.2 0.2 {}
B 5 -101.25 -41.25 -98.75 -38.75 {name=u8 dir=in}
L 4 -100 -40 -80 -40 {}
T {u8} -76 -46 0 0 0.2 0.2 {}
B 5 -101.25 -21.25 -98.75 -18.75 {name=u9 dir=in}
L 4 -100 -20 -80 -20 {}
T {u9} -76 -26 0 0 0.2 0.2 {}
B 5 -101.25 -1.25 -98.75 1.25 {name=u10 dir=in}
L 4 -100 0 -80 0 {}
T {u10} -76 -6 0 0 0.2 0.2 {}
B 5 -101.25 18.75 -98.75 21.25 {name=u11 dir=in}
L 4 -100 20 -80 20 {}
T {u11} -76 14 0 0 0.2 0.2 {}
B 5 -101.25 38.75 -98.75 41.25 {name=u12 dir=in}
L 4 -100 40 -80 40 {}
T {u12} -76 34 0 0 0.2 0.2 {}
B 5 -101.25 58.75 -98.75 61.25 {name=u13 dir=in}
L 4 -100 60 -80 60 {}
T {u13} -76 54 0 0 0.2 0.2 {}
B 5 -101.25 78.75 -98.75 81.25 {name=u14 dir=in}
L 4 -100 80 -80 80 {}
T {u14} -76 74 0 0 0.2 0.2 {}
B 5 -101.25 98.75 -98.75 101.25 {name=b0 dir=in}
L 4 -100 100 -80 100 {}
T {b0} -76 94 0 0 0.2 0.2 {}
B 5 -101.25 118.75 -98.75 121.25 {name=b1 dir=in}
L 4 -100 120 -80 120 {}
T {b1} -76 114 0 0 0.2 0.2 {}
B 5 -101.25 138.75 -98.75 141.25 {name=b2 dir=in}
L 4 -100 140 -80 140 {}
T {b2} -76 134 0 0 0.2 0.2 {}
B 5 -101.25 158.75 -98.75 161.25 {name=b3 dir=in}
L 4 -100 160 -80 160 {}
T {b3} -76 154 0 0 0.2 0.2 {}
B 5 98.75 -201.25 101.25 -198.75 {name=refp dir=out}
L 4 100 -200 80 -200 {}
T {refp} 76 -206 0 1 0.2 0.2 {}
B 5 98.75 -181.25 101.25 -178.75 {name=refn dir=out}
L 4 100 -180 80 -180 {}
T {refn} 76 -186 0 1 0.2 0.2 {}
B 5 -101.25 198.75 -98.75 201.25 {name=idac dir=in}
L 4 -100 200 -80 200 {}
T {idac} -76 194 0 0 0.2 0.2 {}
B 5 -41.25 -241.25 -38.75 -238.75 {name=vcc dir=inout}
L 4 -40 -240 -40 -220 {}
T {vcc} -46 -216 3 1 0.2 0.2 {}
B 5 -1.25 -241.25 1.25 -238.75 {name=vdd dir=inout}
L 4 0 -240 0 -220 {}
T {vdd} -6 -216 3 1 0.2 0.2 {}
B 5 -41.25 238.75 -38.75 241.25 {name=gnd dir=inout}
L 4 -40 240 -40 220 {}
T {gnd} -46 216 3 0 0.2 0.2 {}
T {@symname} -76 264 0 0 0.25 0.25 {}
T {@name} -80 -284 0 0 0.2 0.2 {}
