v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -101.25 -41.25 -98.75 -38.75 {name=inp dir=in}
L 4 -100 -40 -80 -40 {}
T {inp} -76 -46 0 0 0.2 0.2 {}
B 5 -101.25 -21.25 -98.75 -18.75 {name=inn dir=in}
L 4 -100 -20 -80 -20 {}
T {inn} -76 -26 0 0 0.2 0.2 {}
B 5 -101.25 -1.25 -98.75 1.25 {name=refp dir=in}
L 4 -100 0 -80 0 {}
T {refp} -76 -6 0 0 0.2 0.2 {}
B 5 -101.25 18.75 -98.75 21.25 {name=refn dir=in}
L 4 -100 20 -80 20 {}
T {refn} -76 14 0 0 0.2 0.2 {}
B 5 98.75 -41.25 101.25 -38.75 {name=outp dir=out}
L 4 100 -40 80 -40 {}
T {outp} 76 -46 0 1 0.2 0.2 {}
B 5 98.75 -21.25 101.25 -18.75 {name=outn dir=out}
L 4 100 -20 80 -20 {}
T {outn} 76 -26 0 1 0.2 0.2 {}
B 5 -101.25 38.75 -98.75 41.25 {name=vtail dir=in}
L 4 -100 40 -80 40 {}
T {vtail} -76 34 0 0 0.2 0.2 {}
B 5 -41.25 -81.25 -38.75 -78.75 {name=vcc dir=inout}
L 4 -40 -80 -40 -60 {}
T {vcc} -46 -56 3 1 0.2 0.2 {}
B 5 -41.25 78.75 -38.75 81.25 {name=gnd dir=inout}
L 4 -40 80 -40 60 {}
T {gnd} -46 56 3 0 0.2 0.2 {}
T {@symname} -76 104 0 0 0.25 0.25 {}
T {@name} -80 -124 0 0 0.2 0.2 {}
