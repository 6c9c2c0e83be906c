v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -81.25 -41.25 -78.75 -38.75 {name=line dir=in}
L 4 -80 -40 -60 -40 {}
T {line} -56 -46 0 0 0.2 0.2 {}
B 5 78.75 -41.25 81.25 -38.75 {name=refp dir=out}
L 4 80 -40 60 -40 {}
T {refp} 56 -46 0 1 0.2 0.2 {}
B 5 78.75 -21.25 81.25 -18.75 {name=refn dir=out}
L 4 80 -20 60 -20 {}
T {refn} 56 -26 0 1 0.2 0.2 {}
B 5 -81.25 18.75 -78.75 21.25 {name=vcas dir=in}
L 4 -80 20 -60 20 {}
T {vcas} -56 14 0 0 0.2 0.2 {}
B 5 -81.25 -1.25 -78.75 1.25 {name=idac dir=in}
L 4 -80 0 -60 0 {}
T {idac} -56 -6 0 0 0.2 0.2 {}
B 5 -1.25 -81.25 1.25 -78.75 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -6 -56 3 1 0.2 0.2 {}
B 5 -1.25 78.75 1.25 81.25 {name=gnd dir=inout}
L 4 0 80 0 60 {}
T {gnd} -6 56 3 0 0.2 0.2 {}
T {@symname} -56 84 0 0 0.2 0.2 {}
T {@name} -60 -84 0 0 0.2 0.2 {}
T {units=@units} 10 84 0 0 0.2 0.2 {}
