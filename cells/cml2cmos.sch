v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -900 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -600 -870 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -600 -840 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -810 0 0 {name=p3 lab=vtail}
C {devices/iopin.sym} -600 -780 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -600 -750 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -720 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l8 lab=vcc}
C {devices/lab_pin.sym} -20 -600 2 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l10 lab=e1p}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l11 lab=gnd}
T {Q1, Q2: input followers, 50 uA each} 40 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l14 lab=vcc}
C {devices/lab_pin.sym} 180 -600 2 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l16 lab=e1n}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l17 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 -480 0 0 {name=R1 w=0.5e-6 l=23.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l19 lab=e1p}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l20 lab=s1p}
T {R1, R2: 12 kOhm, 0.6 V drop keeps M1, M2 below 1.32 V} 60 -525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 -480 0 0 {name=R2 w=0.5e-6 l=23.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l23 lab=e1n}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l24 lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l26 lab=s1p}
C {devices/lab_pin.sym} -20 -360 2 0 {name=l27 lab=vtail}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l28 lab=gnd}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l29 lab=gnd}
T {M1, M2: half unit tails, 50 uA} 40 -405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -360 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l32 lab=s1n}
C {devices/lab_pin.sym} 180 -360 2 0 {name=l33 lab=vtail}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l34 lab=gnd}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l35 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l37 lab=cn}
C {devices/lab_pin.sym} 480 -600 2 0 {name=l38 lab=e1p}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l39 lab=es}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l40 lab=gnd}
T {Q3, Q4: gain pair, 0.6 V swing at 200 uA} 540 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 700 -600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l43 lab=cp}
C {devices/lab_pin.sym} 680 -600 2 0 {name=l44 lab=e1n}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l45 lab=es}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -420 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l48 lab=es}
C {devices/lab_pin.sym} 560 -420 2 0 {name=l49 lab=vtail}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l50 lab=gnd}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l51 lab=gnd}
T {M3: two unit tails, 200 uA} 620 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -900 0 0 {name=R3 w=1e-6 l=3.08e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -930 0 0 {name=l54 lab=vcc}
C {devices/lab_pin.sym} 600 -870 0 0 {name=l55 lab=cm}
T {R3: 830 Ohm, 0.25 V common drop keeps Q3-Q6 below 1.6 V} 640 -945 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -780 0 0 {name=R4 w=0.5e-6 l=5.70e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -810 0 0 {name=l58 lab=cm}
C {devices/lab_pin.sym} 520 -750 0 0 {name=l59 lab=cn}
T {R4, R5: 3 kOhm loads} 560 -825 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 -780 0 0 {name=R5 w=0.5e-6 l=5.70e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l62 lab=cm}
C {devices/lab_pin.sym} 720 -750 0 0 {name=l63 lab=cp}
C {sg13g2_pr/npn13G2.sym} 1000 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l65 lab=cm}
C {devices/lab_pin.sym} 980 -600 2 0 {name=l66 lab=cp}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l67 lab=fp}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l68 lab=gnd}
T {Q5, Q6: output followers, collectors on cm} 1040 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l71 lab=cm}
C {devices/lab_pin.sym} 1180 -600 2 0 {name=l72 lab=cn}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l73 lab=fn}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/rppd.sym} 1020 -480 0 0 {name=R6 w=0.5e-6 l=17.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -510 0 0 {name=l76 lab=fp}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l77 lab=gp}
T {R6, R7: 9 kOhm shift to the inverter trip} 1060 -525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1220 -480 0 0 {name=R7 w=0.5e-6 l=17.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l80 lab=fn}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l81 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1400 -480 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -510 0 0 {name=l83 lab=fp}
C {devices/lab_pin.sym} 1400 -450 0 0 {name=l84 lab=gp}
T {C1, C2: 55 fF bypass of the shift} 1440 -525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -480 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -510 0 0 {name=l87 lab=fn}
C {devices/lab_pin.sym} 1550 -450 0 0 {name=l88 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1700 -480 0 0 {name=C3 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -510 0 0 {name=l90 lab=cp}
C {devices/lab_pin.sym} 1700 -450 0 0 {name=l91 lab=gp}
T {C3, C4: 14 fF from the collectors, pull gp/gn down faster than the followers can} 1740 -525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1850 -480 0 0 {name=C4 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -510 0 0 {name=l94 lab=cn}
C {devices/lab_pin.sym} 1850 -450 0 0 {name=l95 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l97 lab=gp}
C {devices/lab_pin.sym} 980 -340 2 0 {name=l98 lab=vb}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l99 lab=gnd}
C {devices/lab_pin.sym} 1020 -340 0 0 {name=l100 lab=gnd}
T {M4, M5: shift sinks, about 50 uA, set by the common-mode loop} 1040 -385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -340 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l103 lab=gn}
C {devices/lab_pin.sym} 1180 -340 2 0 {name=l104 lab=vb}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l105 lab=gnd}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=l106 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R8 w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l108 lab=gp}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l109 lab=cs}
T {R8, R9: 50 kOhm common-mode sense} 40 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -100 0 0 {name=R9 w=0.5e-6 l=18e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l112 lab=gn}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l113 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=0.9u l=0.13u ng=1 m=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l115 lab=vm}
C {devices/lab_pin.sym} 480 -160 2 0 {name=l116 lab=vm}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l118 lab=vdd}
T {M6, M7: shorted inverter, the trip point of the output inverters (same 3:1 ratio)} 540 -205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l121 lab=vm}
C {devices/lab_pin.sym} 480 -40 2 0 {name=l122 lab=vm}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l123 lab=gnd}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l124 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l126 lab=d1}
C {devices/lab_pin.sym} 780 -40 2 0 {name=l127 lab=cs}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l128 lab=te}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l129 lab=gnd}
T {M8, M9: error pair, drives cs to vm} 840 -85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l132 lab=vb}
C {devices/lab_pin.sym} 980 -40 2 0 {name=l133 lab=vm}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l134 lab=te}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l135 lab=gnd}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=R10 w=0.5e-6 l=11.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 90 0 0 {name=l137 lab=te}
C {devices/lab_pin.sym} 900 150 0 0 {name=l138 lab=gnd}
T {R10: 6 kOhm tail, about 25 uA; te sits near 0.15 V} 940 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l141 lab=d1}
C {devices/lab_pin.sym} 780 -200 2 0 {name=l142 lab=d1}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l144 lab=vdd}
T {M11, M12: mirror load} 840 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l147 lab=vb}
C {devices/lab_pin.sym} 980 -200 2 0 {name=l148 lab=d1}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 -40 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l152 lab=vb}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l153 lab=gnd}
T {C5: 100 fF dominant pole of the loop} 1240 -85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l156 lab=out}
C {devices/lab_pin.sym} 1480 -200 2 0 {name=l157 lab=gn}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l159 lab=vdd}
T {M13, M14: output inverter for 11.4 fF, gn is low while inp > inn} 1540 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -80 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 -110 0 0 {name=l162 lab=out}
C {devices/lab_pin.sym} 1480 -80 2 0 {name=l163 lab=gn}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l164 lab=gnd}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l165 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l167 lab=od}
C {devices/lab_pin.sym} 1780 -200 2 0 {name=l168 lab=gp}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l170 lab=vdd}
T {M15, M16: equal load on gp} 1840 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -80 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l173 lab=od}
C {devices/lab_pin.sym} 1780 -80 2 0 {name=l174 lab=gp}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l175 lab=gnd}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l176 lab=gnd}
T {Wire estimate at 0.2 fF/um: cell about 40 x 30 um, 5 um per internal net, out 10 um inside the cell} 0 -1080 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -1040 0 0 {name=l178 lab=e1p}
C {devices/parax_cap.sym} 0 -1030 0 0 {name=Cw1 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 80 -1040 0 0 {name=l180 lab=e1n}
C {devices/parax_cap.sym} 80 -1030 0 0 {name=Cw2 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 160 -1040 0 0 {name=l182 lab=s1p}
C {devices/parax_cap.sym} 160 -1030 0 0 {name=Cw3 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 240 -1040 0 0 {name=l184 lab=s1n}
C {devices/parax_cap.sym} 240 -1030 0 0 {name=Cw4 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 320 -1040 0 0 {name=l186 lab=es}
C {devices/parax_cap.sym} 320 -1030 0 0 {name=Cw5 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 400 -1040 0 0 {name=l188 lab=cm}
C {devices/parax_cap.sym} 400 -1030 0 0 {name=Cw6 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 480 -1040 0 0 {name=l190 lab=cp}
C {devices/parax_cap.sym} 480 -1030 0 0 {name=Cw7 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 560 -1040 0 0 {name=l192 lab=cn}
C {devices/parax_cap.sym} 560 -1030 0 0 {name=Cw8 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 640 -1040 0 0 {name=l194 lab=fp}
C {devices/parax_cap.sym} 640 -1030 0 0 {name=Cw9 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 720 -1040 0 0 {name=l196 lab=fn}
C {devices/parax_cap.sym} 720 -1030 0 0 {name=Cw10 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 800 -1040 0 0 {name=l198 lab=gp}
C {devices/parax_cap.sym} 800 -1030 0 0 {name=Cw11 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 880 -1040 0 0 {name=l200 lab=gn}
C {devices/parax_cap.sym} 880 -1030 0 0 {name=Cw12 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 960 -1040 0 0 {name=l202 lab=cs}
C {devices/parax_cap.sym} 960 -1030 0 0 {name=Cw13 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1040 -1040 0 0 {name=l204 lab=vm}
C {devices/parax_cap.sym} 1040 -1030 0 0 {name=Cw14 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1120 -1040 0 0 {name=l206 lab=d1}
C {devices/parax_cap.sym} 1120 -1030 0 0 {name=Cw15 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1200 -1040 0 0 {name=l208 lab=te}
C {devices/parax_cap.sym} 1200 -1030 0 0 {name=Cw16 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1280 -1040 0 0 {name=l210 lab=vb}
C {devices/parax_cap.sym} 1280 -1030 0 0 {name=Cw17 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1360 -1040 0 0 {name=l212 lab=od}
C {devices/parax_cap.sym} 1360 -1030 0 0 {name=Cw18 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1440 -1040 0 0 {name=l214 lab=out}
C {devices/parax_cap.sym} 1440 -1030 0 0 {name=Cw19 gnd=gnd value=2f m=1}
