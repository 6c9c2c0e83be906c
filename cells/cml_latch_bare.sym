v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nt=@nt"
template="name=x1 nt=12"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
T {dp} -76 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {dn} -76 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {ckp} -76 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {ckn} -76 14 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {qp} 76 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {qn} 76 -26 0 1 0.15 0.15 {}
L 4 -60 60 -60 80 {}
T {vtail} -57 46 0 0 0.12 0.12 {}
L 4 -40 60 -40 80 {}
T {vcc} -37 46 0 0 0.12 0.12 {}
L 4 -20 60 -20 80 {}
T {gnd} -17 46 0 0 0.12 0.12 {}
B 5 -101.25 -41.25 -98.75 -38.75 {name=dp dir=in}
B 5 -101.25 -21.25 -98.75 -18.75 {name=dn dir=in}
B 5 -101.25 -1.25 -98.75 1.25 {name=ckp dir=in}
B 5 -101.25 18.75 -98.75 21.25 {name=ckn dir=in}
B 5 98.75 -41.25 101.25 -38.75 {name=qp dir=out}
B 5 98.75 -21.25 101.25 -18.75 {name=qn dir=out}
B 5 -61.25 78.75 -58.75 81.25 {name=vtail dir=in}
B 5 -41.25 78.75 -38.75 81.25 {name=vcc dir=inout}
B 5 -21.25 78.75 -18.75 81.25 {name=gnd dir=inout}
T {cml_latch_bare} -76 -76 0 0 0.2 0.2 {}
T {@name} 76 -76 0 1 0.15 0.15 {}
