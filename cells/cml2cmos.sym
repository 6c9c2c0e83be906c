v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
T {inp} -96 -26 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {inn} -96 -6 0 0 0.15 0.15 {}
L 4 100 -20 120 -20 {}
T {out} 96 -26 0 1 0.15 0.15 {}
L 4 -80 40 -80 60 {}
T {vtail} -77 26 0 0 0.12 0.12 {}
L 4 -60 40 -60 60 {}
T {vcc} -57 26 0 0 0.12 0.12 {}
L 4 -40 40 -40 60 {}
T {vdd} -37 26 0 0 0.12 0.12 {}
L 4 -20 40 -20 60 {}
T {gnd} -17 26 0 0 0.12 0.12 {}
B 5 -121.25 -21.25 -118.75 -18.75 {name=inp dir=in}
B 5 -121.25 -1.25 -118.75 1.25 {name=inn dir=in}
B 5 118.75 -21.25 121.25 -18.75 {name=out dir=out}
B 5 -81.25 58.75 -78.75 61.25 {name=vtail dir=in}
B 5 -61.25 58.75 -58.75 61.25 {name=vcc dir=inout}
B 5 -41.25 58.75 -38.75 61.25 {name=vdd dir=inout}
B 5 -21.25 58.75 -18.75 61.25 {name=gnd dir=inout}
T {cml2cmos} -96 -56 0 0 0.2 0.2 {}
T {@name} 96 -56 0 1 0.15 0.15 {}
