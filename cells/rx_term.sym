v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -101.25 -21.25 -98.75 -18.75 {name=rxp dir=inout}
L 4 -100 -20 -80 -20 {}
T {rxp} -76 -26 0 0 0.2 0.2 {}
B 5 -101.25 -1.25 -98.75 1.25 {name=rxn dir=inout}
L 4 -100 0 -80 0 {}
T {rxn} -76 -6 0 0 0.2 0.2 {}
B 5 98.75 -21.25 101.25 -18.75 {name=ctap dir=in}
L 4 100 -20 80 -20 {}
T {ctap} 76 -26 0 1 0.2 0.2 {}
B 5 98.75 -1.25 101.25 1.25 {name=trim_hv dir=in}
L 4 100 0 80 0 {}
T {trim_hv} 76 -6 0 1 0.2 0.2 {}
B 5 98.75 18.75 101.25 21.25 {name=trim_hvb dir=in}
L 4 100 20 80 20 {}
T {trim_hvb} 76 14 0 1 0.2 0.2 {}
B 5 -41.25 -61.25 -38.75 -58.75 {name=vcc dir=inout}
L 4 -40 -60 -40 -40 {}
T {vcc} -46 -36 3 1 0.2 0.2 {}
B 5 -41.25 58.75 -38.75 61.25 {name=gnd dir=inout}
L 4 -40 60 -40 40 {}
T {gnd} -46 36 3 0 0.2 0.2 {}
T {@symname} -76 64 0 0 0.25 0.25 {}
T {@name} -80 -84 0 0 0.2 0.2 {}
