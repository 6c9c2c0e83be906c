v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -101.25 -81.25 -98.75 -78.75 {name=d0 dir=in}
L 4 -100 -80 -80 -80 {}
T {d0} -76 -86 0 0 0.2 0.2 {}
B 5 -101.25 -61.25 -98.75 -58.75 {name=d1 dir=in}
L 4 -100 -60 -80 -60 {}
T {d1} -76 -66 0 0 0.2 0.2 {}
B 5 -101.25 -41.25 -98.75 -38.75 {name=d2 dir=in}
L 4 -100 -40 -80 -40 {}
T {d2} -76 -46 0 0 0.2 0.2 {}
B 5 -101.25 -21.25 -98.75 -18.75 {name=d3 dir=in}
L 4 -100 -20 -80 -20 {}
T {d3} -76 -26 0 0 0.2 0.2 {}
B 5 -101.25 -1.25 -98.75 1.25 {name=d4 dir=in}
L 4 -100 0 -80 0 {}
T {d4} -76 -6 0 0 0.2 0.2 {}
B 5 -101.25 18.75 -98.75 21.25 {name=d5 dir=in}
L 4 -100 20 -80 20 {}
T {d5} -76 14 0 0 0.2 0.2 {}
B 5 -101.25 38.75 -98.75 41.25 {name=d6 dir=in}
L 4 -100 40 -80 40 {}
T {d6} -76 34 0 0 0.2 0.2 {}
B 5 -101.25 58.75 -98.75 61.25 {name=d7 dir=in}
L 4 -100 60 -80 60 {}
T {d7} -76 54 0 0 0.2 0.2 {}
B 5 98.75 -81.25 101.25 -78.75 {name=refp dir=out}
L 4 100 -80 80 -80 {}
T {refp} 76 -86 0 1 0.2 0.2 {}
B 5 98.75 -61.25 101.25 -58.75 {name=refn dir=out}
L 4 100 -60 80 -60 {}
T {refn} 76 -66 0 1 0.2 0.2 {}
B 5 -101.25 78.75 -98.75 81.25 {name=idac dir=in}
L 4 -100 80 -80 80 {}
T {idac} -76 74 0 0 0.2 0.2 {}
B 5 -41.25 -121.25 -38.75 -118.75 {name=vcc dir=inout}
L 4 -40 -120 -40 -100 {}
T {vcc} -46 -96 3 1 0.2 0.2 {}
B 5 -1.25 -121.25 1.25 -118.75 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} -6 -96 3 1 0.2 0.2 {}
B 5 -41.25 118.75 -38.75 121.25 {name=gnd dir=inout}
L 4 -40 120 -40 100 {}
T {gnd} -46 96 3 0 0.2 0.2 {}
T {@symname} -76 144 0 0 0.25 0.25 {}
T {@name} -80 -164 0 0 0.2 0.2 {}
