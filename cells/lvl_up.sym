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
L 4 60 -10 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -10 {}
L 4 -80 10 -60 10 {}
T {in} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {vcc} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {vdd} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
T {gnd} -55 64 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {out} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {outb} 55 24 0 1 0.2 0.2 {}
B 5 -81.25 8.75 -78.75 11.25 {name=in dir=inout}
B 5 78.75 8.75 81.25 11.25 {name=out dir=out}
B 5 78.75 28.75 81.25 31.25 {name=outb dir=out}
B 5 -81.25 28.75 -78.75 31.25 {name=vcc dir=inout}
B 5 -81.25 48.75 -78.75 51.25 {name=vdd dir=inout}
B 5 -81.25 68.75 -78.75 71.25 {name=gnd dir=inout}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -50 0 0 0.2 0.2 {}
