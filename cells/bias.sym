v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -10 {}
L 4 -80 10 -60 10 {}
T {vcc} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {vdd} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {gnd} -55 44 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {vtail} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {ctap} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
T {idac0} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
T {idac1} 55 64 0 1 0.2 0.2 {}
L 4 60 90 80 90 {}
T {idac2} 55 84 0 1 0.2 0.2 {}
B 5 78.75 8.75 81.25 11.25 {name=vtail dir=out}
B 5 78.75 28.75 81.25 31.25 {name=ctap dir=out}
B 5 78.75 48.75 81.25 51.25 {name=idac0 dir=out}
B 5 78.75 68.75 81.25 71.25 {name=idac1 dir=out}
B 5 78.75 88.75 81.25 91.25 {name=idac2 dir=out}
B 5 -81.25 8.75 -78.75 11.25 {name=vcc dir=inout}
B 5 -81.25 28.75 -78.75 31.25 {name=vdd dir=inout}
B 5 -81.25 48.75 -78.75 51.25 {name=gnd dir=inout}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -50 0 0 0.2 0.2 {}
