v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
B 5 -121.25 -31.25 -118.75 -28.75 {name=dp dir=in}
L 4 -120 -30 -100 -30 {}
T {dp} -95 -36 0 0 0.2 0.2 {}
B 5 -121.25 -11.25 -118.75 -8.75 {name=dn dir=in}
L 4 -120 -10 -100 -10 {}
T {dn} -95 -16 0 0 0.2 0.2 {}
B 5 -121.25 8.75 -118.75 11.25 {name=ckp dir=in}
L 4 -120 10 -100 10 {}
T {ckp} -95 4 0 0 0.2 0.2 {}
B 5 -121.25 28.75 -118.75 31.25 {name=ckn dir=in}
L 4 -120 30 -100 30 {}
T {ckn} -95 24 0 0 0.2 0.2 {}
B 5 118.75 -31.25 121.25 -28.75 {name=qp dir=out}
L 4 100 -30 120 -30 {}
T {qp} 95 -36 0 1 0.2 0.2 {}
B 5 118.75 -11.25 121.25 -8.75 {name=qn dir=out}
L 4 100 -10 120 -10 {}
T {qn} 95 -16 0 1 0.2 0.2 {}
B 5 -61.25 68.75 -58.75 71.25 {name=vtail dir=in}
L 4 -60 50 -60 70 {}
T {vtail} -54 45 3 1 0.2 0.2 {}
B 5 -21.25 68.75 -18.75 71.25 {name=vcc dir=inout}
L 4 -20 50 -20 70 {}
T {vcc} -14 45 3 1 0.2 0.2 {}
B 5 18.75 68.75 21.25 71.25 {name=gnd dir=inout}
L 4 20 50 20 70 {}
T {gnd} 26 45 3 1 0.2 0.2 {}
T {@symname} -95 -70 0 0 0.25 0.25 {}
T {@name} 40 -70 0 0 0.2 0.2 {}
