v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -900 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -600 -870 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -600 -840 0 0 {name=p2 lab=ck4}
C {devices/ipin.sym} -600 -810 0 0 {name=p3 lab=vtail}
C {devices/iopin.sym} -600 -780 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -600 -750 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -720 0 0 {name=p6 lab=gnd}
T {inp/inn come from the second div2's q, which its master latch drives a quarter period ahead of qf.} -600 -640 0 0 0.15 0.15 {}
T {That lead covers most of the extra delay of this chain over a line's cml2cmos.} -600 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l10 lab=vcc}
C {devices/lab_pin.sym} -20 -600 2 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l12 lab=e1p}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l13 lab=gnd}
T {Q1, Q2: input followers, 50 uA each} 40 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l16 lab=vcc}
C {devices/lab_pin.sym} 180 -600 2 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l18 lab=e1n}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l19 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 -480 0 0 {name=R1 w=0.5e-6 l=23.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l21 lab=e1p}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l22 lab=s1p}
T {R1, R2: 12 kOhm, 0.6 V drop keeps M1, M2 below 1.32 V} 60 -525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 -480 0 0 {name=R2 w=0.5e-6 l=23.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l25 lab=e1n}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l26 lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l28 lab=s1p}
C {devices/lab_pin.sym} -20 -360 2 0 {name=l29 lab=vtail}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l30 lab=gnd}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l31 lab=gnd}
T {M1, M2: half unit tails, 50 uA} 40 -405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -360 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l34 lab=s1n}
C {devices/lab_pin.sym} 180 -360 2 0 {name=l35 lab=vtail}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l36 lab=gnd}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l37 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l39 lab=cn}
C {devices/lab_pin.sym} 480 -600 2 0 {name=l40 lab=e1p}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l41 lab=es}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l42 lab=gnd}
T {Q3, Q4: gain pair, 0.75 V swing at 600 uA} 540 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 700 -600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l45 lab=cp}
C {devices/lab_pin.sym} 680 -600 2 0 {name=l46 lab=e1n}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l47 lab=es}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -420 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l50 lab=es}
C {devices/lab_pin.sym} 560 -420 2 0 {name=l51 lab=vtail}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l52 lab=gnd}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l53 lab=gnd}
T {M3: six unit tails, 600 uA} 620 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -900 0 0 {name=R3 w=2e-6 l=1.80e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -930 0 0 {name=l56 lab=vcc}
C {devices/lab_pin.sym} 600 -870 0 0 {name=l57 lab=cm}
T {R3: 250 Ohm, 0.15 V common drop keeps Q3, Q4 below 1.6 V} 640 -945 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -780 0 0 {name=R4 w=1e-6 l=4.73e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -810 0 0 {name=l60 lab=cm}
C {devices/lab_pin.sym} 520 -750 0 0 {name=l61 lab=cn}
T {R4, R5: 1.25 kOhm loads, so cp/cn settle within a 125 ps half period at slow} 560 -825 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 -780 0 0 {name=R5 w=1e-6 l=4.73e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l64 lab=cm}
C {devices/lab_pin.sym} 720 -750 0 0 {name=l65 lab=cp}
C {sg13g2_pr/rppd.sym} 1100 -900 0 0 {name=R11 w=1e-6 l=4.51e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -930 0 0 {name=l67 lab=vcc}
C {devices/lab_pin.sym} 1100 -870 0 0 {name=l68 lab=cf}
T {R11: 1.2 kOhm, keeps Q5, Q6 below 1.6 V} 1140 -945 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1000 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l71 lab=cf}
C {devices/lab_pin.sym} 980 -600 2 0 {name=l72 lab=cp}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l73 lab=fp}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l74 lab=gnd}
T {Q5, Q6: output followers, collectors on cf} 1040 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l77 lab=cf}
C {devices/lab_pin.sym} 1180 -600 2 0 {name=l78 lab=cn}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l79 lab=fn}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l80 lab=gnd}
C {sg13g2_pr/rppd.sym} 1020 -480 0 0 {name=R6 w=0.5e-6 l=5.70e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -510 0 0 {name=l82 lab=fp}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l83 lab=gp}
T {R6, R7: 3 kOhm shift to the inverter trip} 1060 -525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1220 -480 0 0 {name=R7 w=0.5e-6 l=5.70e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l86 lab=fn}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l87 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1400 -480 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -510 0 0 {name=l89 lab=fp}
C {devices/lab_pin.sym} 1400 -450 0 0 {name=l90 lab=gp}
T {C1, C2: 55 fF bypass of the shift} 1440 -525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -480 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -510 0 0 {name=l93 lab=fn}
C {devices/lab_pin.sym} 1550 -450 0 0 {name=l94 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1700 -480 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -510 0 0 {name=l96 lab=cp}
C {devices/lab_pin.sym} 1700 -450 0 0 {name=l97 lab=gp}
T {C3, C4: 38 fF from the collectors, pull gp/gn down faster than the followers can} 1740 -525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1850 -480 0 0 {name=C4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -510 0 0 {name=l100 lab=cn}
C {devices/lab_pin.sym} 1850 -450 0 0 {name=l101 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l103 lab=gp}
C {devices/lab_pin.sym} 980 -340 2 0 {name=l104 lab=vb}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l105 lab=gnd}
C {devices/lab_pin.sym} 1020 -340 0 0 {name=l106 lab=gnd}
T {M4, M5: shift sinks, about 150 uA, set by the common-mode loop} 1040 -385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -340 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l109 lab=gn}
C {devices/lab_pin.sym} 1180 -340 2 0 {name=l110 lab=vb}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l111 lab=gnd}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=l112 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R8 w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l114 lab=gp}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l115 lab=cs}
T {R8, R9: 50 kOhm common-mode sense} 40 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -100 0 0 {name=R9 w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l118 lab=gn}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l119 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=0.9u l=0.13u ng=1 m=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l121 lab=vm}
C {devices/lab_pin.sym} 480 -160 2 0 {name=l122 lab=vm}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l124 lab=vdd}
T {M6, M7: shorted inverter, the trip point of the output inverters (same 3:1 ratio)} 540 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l127 lab=vm}
C {devices/lab_pin.sym} 480 -40 2 0 {name=l128 lab=vm}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l129 lab=gnd}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l132 lab=d1}
C {devices/lab_pin.sym} 780 -40 2 0 {name=l133 lab=cs}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l134 lab=te}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l135 lab=gnd}
T {M8, M9: error pair, drives cs to vm} 840 -85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l138 lab=vb}
C {devices/lab_pin.sym} 980 -40 2 0 {name=l139 lab=vm}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l140 lab=te}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l141 lab=gnd}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=R10 w=0.5e-6 l=11.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 90 0 0 {name=l143 lab=te}
C {devices/lab_pin.sym} 900 150 0 0 {name=l144 lab=gnd}
T {R10: 6 kOhm tail, about 25 uA; te sits near 0.15 V} 940 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l147 lab=d1}
C {devices/lab_pin.sym} 780 -200 2 0 {name=l148 lab=d1}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l150 lab=vdd}
T {M11, M12: mirror load} 840 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l153 lab=vb}
C {devices/lab_pin.sym} 980 -200 2 0 {name=l154 lab=d1}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 -40 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l158 lab=vb}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l159 lab=gnd}
T {C5: 100 fF dominant pole of the loop} 1240 -85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=4.5u l=0.13u ng=2 m=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l162 lab=z1}
C {devices/lab_pin.sym} 1480 -200 2 0 {name=l163 lab=gn}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l165 lab=vdd}
T {M13, M14: first inverter, 3:1 like the replica M6, M7} 1540 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -80 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 -110 0 0 {name=l168 lab=z1}
C {devices/lab_pin.sym} 1480 -80 2 0 {name=l169 lab=gn}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l170 lab=gnd}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l171 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -200 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 -170 0 0 {name=l173 lab=z2}
C {devices/lab_pin.sym} 1700 -200 2 0 {name=l174 lab=z1}
C {devices/lab_pin.sym} 1740 -230 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l176 lab=vdd}
T {M15-M22: taper to the 183 fF of ck4, fan-out 1 then 2, five stages only for 125 ps half periods} 1760 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -80 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 -110 0 0 {name=l179 lab=z2}
C {devices/lab_pin.sym} 1700 -80 2 0 {name=l180 lab=z1}
C {devices/lab_pin.sym} 1740 -50 0 0 {name=l181 lab=gnd}
C {devices/lab_pin.sym} 1740 -80 0 0 {name=l182 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -200 0 0 {name=M17 model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1960 -170 0 0 {name=l184 lab=z3}
C {devices/lab_pin.sym} 1920 -200 2 0 {name=l185 lab=z2}
C {devices/lab_pin.sym} 1960 -230 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1960 -200 0 0 {name=l187 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -80 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1960 -110 0 0 {name=l189 lab=z3}
C {devices/lab_pin.sym} 1920 -80 2 0 {name=l190 lab=z2}
C {devices/lab_pin.sym} 1960 -50 0 0 {name=l191 lab=gnd}
C {devices/lab_pin.sym} 1960 -80 0 0 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -200 0 0 {name=M19 model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2180 -170 0 0 {name=l194 lab=z4}
C {devices/lab_pin.sym} 2140 -200 2 0 {name=l195 lab=z3}
C {devices/lab_pin.sym} 2180 -230 0 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l197 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -80 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2180 -110 0 0 {name=l199 lab=z4}
C {devices/lab_pin.sym} 2140 -80 2 0 {name=l200 lab=z3}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l201 lab=gnd}
C {devices/lab_pin.sym} 2180 -80 0 0 {name=l202 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -200 0 0 {name=M21 model=sg13_lv_pmos spiceprefix=X w=32u l=0.13u ng=12 m=1 as=6.88p ad=6.08p ps=42.49u pd=36.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l204 lab=ck4}
C {devices/lab_pin.sym} 2360 -200 2 0 {name=l205 lab=z4}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 2400 -200 0 0 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -80 0 0 {name=M22 model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=6 m=1 as=3.84p ad=3.04p ps=24.21u pd=18.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2400 -110 0 0 {name=l209 lab=ck4}
C {devices/lab_pin.sym} 2360 -80 2 0 {name=l210 lab=z4}
C {devices/lab_pin.sym} 2400 -50 0 0 {name=l211 lab=gnd}
C {devices/lab_pin.sym} 2400 -80 0 0 {name=l212 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=M23 model=sg13_lv_pmos spiceprefix=X w=4.5u l=0.13u ng=2 m=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l214 lab=zd}
C {devices/lab_pin.sym} 2580 -200 2 0 {name=l215 lab=gp}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l217 lab=vdd}
T {M23-M26: the gp side of the first two stages, equal load on gp} 2640 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -80 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 -110 0 0 {name=l220 lab=zd}
C {devices/lab_pin.sym} 2580 -80 2 0 {name=l221 lab=gp}
C {devices/lab_pin.sym} 2620 -50 0 0 {name=l222 lab=gnd}
C {devices/lab_pin.sym} 2620 -80 0 0 {name=l223 lab=gnd}
T {Wire estimate at 0.2 fF/um: cell about 70 x 30 um, 5 um per internal net, ck4 10 um inside the cell} 0 -1080 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -1040 0 0 {name=l225 lab=e1p}
C {devices/parax_cap.sym} 0 -1030 0 0 {name=Cw1 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 80 -1040 0 0 {name=l227 lab=e1n}
C {devices/parax_cap.sym} 80 -1030 0 0 {name=Cw2 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 160 -1040 0 0 {name=l229 lab=s1p}
C {devices/parax_cap.sym} 160 -1030 0 0 {name=Cw3 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 240 -1040 0 0 {name=l231 lab=s1n}
C {devices/parax_cap.sym} 240 -1030 0 0 {name=Cw4 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 320 -1040 0 0 {name=l233 lab=es}
C {devices/parax_cap.sym} 320 -1030 0 0 {name=Cw5 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 400 -1040 0 0 {name=l235 lab=cm}
C {devices/parax_cap.sym} 400 -1030 0 0 {name=Cw6 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 480 -1040 0 0 {name=l237 lab=cf}
C {devices/parax_cap.sym} 480 -1030 0 0 {name=Cw7 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 560 -1040 0 0 {name=l239 lab=cp}
C {devices/parax_cap.sym} 560 -1030 0 0 {name=Cw8 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 640 -1040 0 0 {name=l241 lab=cn}
C {devices/parax_cap.sym} 640 -1030 0 0 {name=Cw9 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 720 -1040 0 0 {name=l243 lab=fp}
C {devices/parax_cap.sym} 720 -1030 0 0 {name=Cw10 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 800 -1040 0 0 {name=l245 lab=fn}
C {devices/parax_cap.sym} 800 -1030 0 0 {name=Cw11 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 880 -1040 0 0 {name=l247 lab=gp}
C {devices/parax_cap.sym} 880 -1030 0 0 {name=Cw12 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 960 -1040 0 0 {name=l249 lab=gn}
C {devices/parax_cap.sym} 960 -1030 0 0 {name=Cw13 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1040 -1040 0 0 {name=l251 lab=cs}
C {devices/parax_cap.sym} 1040 -1030 0 0 {name=Cw14 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1120 -1040 0 0 {name=l253 lab=vm}
C {devices/parax_cap.sym} 1120 -1030 0 0 {name=Cw15 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1200 -1040 0 0 {name=l255 lab=d1}
C {devices/parax_cap.sym} 1200 -1030 0 0 {name=Cw16 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1280 -1040 0 0 {name=l257 lab=te}
C {devices/parax_cap.sym} 1280 -1030 0 0 {name=Cw17 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1360 -1040 0 0 {name=l259 lab=vb}
C {devices/parax_cap.sym} 1360 -1030 0 0 {name=Cw18 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1440 -1040 0 0 {name=l261 lab=z1}
C {devices/parax_cap.sym} 1440 -1030 0 0 {name=Cw19 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1520 -1040 0 0 {name=l263 lab=z2}
C {devices/parax_cap.sym} 1520 -1030 0 0 {name=Cw20 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1600 -1040 0 0 {name=l265 lab=z3}
C {devices/parax_cap.sym} 1600 -1030 0 0 {name=Cw21 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 1680 -1040 0 0 {name=l267 lab=z4}
C {devices/parax_cap.sym} 1680 -1030 0 0 {name=Cw22 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 1760 -1040 0 0 {name=l269 lab=zd}
C {devices/parax_cap.sym} 1760 -1030 0 0 {name=Cw23 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1840 -1040 0 0 {name=l271 lab=ck4}
C {devices/parax_cap.sym} 1840 -1030 0 0 {name=Cw24 gnd=gnd value=2f m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -200 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2840 -170 0 0 {name=l300 lab=y2}
C {devices/lab_pin.sym} 2800 -200 2 0 {name=l301 lab=zd}
C {devices/lab_pin.sym} 2840 -230 0 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 2840 -200 0 0 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -80 0 0 {name=M26 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2840 -110 0 0 {name=l304 lab=y2}
C {devices/lab_pin.sym} 2800 -80 2 0 {name=l305 lab=zd}
C {devices/lab_pin.sym} 2840 -50 0 0 {name=l306 lab=gnd}
C {devices/lab_pin.sym} 2840 -80 0 0 {name=l307 lab=gnd}
T {M27-M30: cross-coupled pair at a quarter of the stage drive. It holds z2 and y2 in antiphase, so the taper cannot narrow one phase until ck4 stops (it did at slow).} 1500 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=M27 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 210 0 0 {name=l308 lab=y2}
C {devices/lab_pin.sym} 1480 180 2 0 {name=l309 lab=z2}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M28 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l313 lab=y2}
C {devices/lab_pin.sym} 1480 300 2 0 {name=l314 lab=z2}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l315 lab=gnd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l316 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 180 0 0 {name=M29 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 210 0 0 {name=l318 lab=z2}
C {devices/lab_pin.sym} 1700 180 2 0 {name=l319 lab=y2}
C {devices/lab_pin.sym} 1740 150 0 0 {name=l320 lab=vdd}
C {devices/lab_pin.sym} 1740 180 0 0 {name=l321 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 300 0 0 {name=M30 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l323 lab=z2}
C {devices/lab_pin.sym} 1700 300 2 0 {name=l324 lab=y2}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l325 lab=gnd}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l326 lab=gnd}
C {devices/lab_pin.sym} 1920 -1040 0 0 {name=l330 lab=y2}
C {devices/parax_cap.sym} 1920 -1030 0 0 {name=Cw25 gnd=gnd value=1f m=1}
