v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p0 lab=vtail}
C {devices/opin.sym} -400 20 0 0 {name=p1 lab=ctap}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=idac0}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=idac1}
C {devices/opin.sym} -400 80 0 0 {name=p4 lab=idac2}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -400 120 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p7 lab=gnd}
T {PORTS} -420 -60 0 0 0.3 0.3 {}
T {vdd is unused and only keeps the pin order of the slice.} -420 200 0 0 0.15 0.15 {}
T {BANDGAP CORE} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mp1 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {m=2: 20 uA branch, pg unit 10 uA} -30 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mp2 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {m=2: matches Mp1} 170 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mp3 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {m=2: matches Mp1} 370 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -20 250 0 0 {name=l14 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 280 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {8 units: the kit draws Is per instance, so 8 draws average it} -30 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=R1 w=2u l=20.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 120 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 200 180 0 1 {name=l18 sig_type=std_logic lab=ne2}
T {R1 = VT ln8 / 20 uA} 170 195 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q2[63:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 270 0 1 {name=l19 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l20 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 220 330 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 220 300 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {64 units: 8:1 density against Q1} 170 345 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=R2 w=2u l=141.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 120 0 1 {name=l23 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 400 180 0 1 {name=l24 sig_type=std_logic lab=ne3}
T {R2/R1 4.5% above zero TC: V_BG rises 0.5% from 0 to 100 C, which the LSB needs against the DAC cells' gate leakage} 370 195 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q3[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 sig_type=std_logic lab=ne3}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=ne3}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {8 units: same density as Q1} 370 345 0 0 0.15 0.15 {}
T {CORE AMPLIFIER} 660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=Mt1 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 30 0 1 {name=l31 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {m=2: 20 uA tail} 670 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 150 0 0 {name=Ma1 model=sg13_lv_pmos spiceprefix=X w=40u l=4u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 670 120 0 1 {name=l33 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 630 150 0 0 {name=l34 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 670 180 0 1 {name=l35 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 670 150 0 1 {name=l36 sig_type=std_logic lab=t1}
T {ng=4: large area for offset, well at source} 620 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 150 0 0 {name=Mb1 model=sg13_lv_pmos spiceprefix=X w=40u l=4u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 870 120 0 1 {name=l37 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 830 150 0 0 {name=l38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 870 180 0 1 {name=l39 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 870 150 0 1 {name=l40 sig_type=std_logic lab=t1}
T {matches Ma1} 820 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 320 0 0 {name=Mn1 model=sg13_hv_nmos spiceprefix=X w=20u l=4u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 670 290 0 1 {name=l41 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 630 320 0 0 {name=l42 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 670 350 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 670 320 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {ng=2: density of Mcs1, so o1 sits at m1} 620 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 320 0 0 {name=Mn2 model=sg13_hv_nmos spiceprefix=X w=20u l=4u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 870 290 0 1 {name=l45 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 830 320 0 0 {name=l46 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 870 350 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 870 320 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {matches Mn1} 820 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 320 0 0 {name=Cc1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l49 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {2.4 pF: dominant pole of the core loop} 970 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 150 0 0 {name=Mcs1 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1170 120 0 1 {name=l51 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1130 150 0 0 {name=l52 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1170 180 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1170 150 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {m=2: 20 uA into Md1} 1120 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 0 0 0 {name=Md1 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l56 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l58 sig_type=std_logic lab=vcc}
T {m=2: pg reference} 1120 45 0 0 0.15 0.15 {}
T {START-UP} 1360 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=Msn model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l60 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l61 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l62 sig_type=std_logic lab=vcc}
T {10 uA copy of the core current} 1370 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=Rsn w=1u l=385u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l63 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {sn near 1 V at full current} 1370 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=Mpu model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l67 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l68 sig_type=std_logic lab=vcc}
T {weak pull-up, about 1 uA} 1570 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=Mk model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l69 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l70 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l71 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {releases above about 70% current} 1570 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=Mst model=sg13_hv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l73 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l74 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l75 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {kick below full current, no overshoot} 1770 245 0 0 0.15 0.15 {}
T {The kick stays below the working current, so the amplifier never saturates the other} 1360 350 0 0 0.15 0.15 {}
T {way and hands over without a relaxation cycle.} 1360 370 0 0 0.15 0.15 {}
T {V_BG / R CONVERTER} 2010 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=Mt2 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l77 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l78 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l79 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l80 sig_type=std_logic lab=vcc}
T {m=2: 20 uA tail} 2070 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 150 0 0 {name=Ma2 model=sg13_lv_pmos spiceprefix=X w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2070 120 0 1 {name=l81 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2030 150 0 0 {name=l82 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2070 180 0 1 {name=l83 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2070 150 0 1 {name=l84 sig_type=std_logic lab=t2}
T {well at source} 2020 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 150 0 0 {name=Mb2 model=sg13_lv_pmos spiceprefix=X w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2270 120 0 1 {name=l85 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2230 150 0 0 {name=l86 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 2270 180 0 1 {name=l87 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2270 150 0 1 {name=l88 sig_type=std_logic lab=t2}
T {matches Ma2} 2220 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 320 0 0 {name=Mn3 model=sg13_hv_nmos spiceprefix=X w=10u l=8u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2070 290 0 1 {name=l89 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2030 320 0 0 {name=l90 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2070 350 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2070 320 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {long for gain} 2020 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 320 0 0 {name=Mn4 model=sg13_hv_nmos spiceprefix=X w=10u l=8u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2270 290 0 1 {name=l93 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2230 320 0 0 {name=l94 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2270 350 0 1 {name=l95 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2270 320 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {matches Mn3} 2220 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 150 0 0 {name=Cpb model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 120 0 1 {name=l97 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2400 180 0 1 {name=l98 sig_type=std_logic lab=vcc}
T {5.4 pF: dominant pole on pb} 2370 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 0 0 0 {name=Mvi model=sg13_hv_pmos spiceprefix=X w=5u l=4u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2570 -30 0 1 {name=l99 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l100 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2570 30 0 1 {name=l101 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2570 0 0 1 {name=l102 sig_type=std_logic lab=vcc}
T {m=4: 40 uA = V_BG/Rb, pb unit 10 uA} 2520 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2550 200 0 0 {name=Rb w=2u l=205.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2550 170 0 1 {name=l103 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2550 230 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {Rb: 26.4 kohm, the rppd that sets every current, sized with V_BG so that the currents are unchanged at 27 C} 2520 245 0 0 0.15 0.15 {}
T {OUTPUTS} 2860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 0 0 0 {name=Mi0 model=sg13_hv_pmos spiceprefix=X w=5u l=4u ng=1 m=32 as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l105 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l106 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l107 sig_type=std_logic lab=idac0}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l108 sig_type=std_logic lab=vcc}
T {m=32: 320 uA, eight copies of Mvi} 2870 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=Mi1 model=sg13_hv_pmos spiceprefix=X w=5u l=4u ng=1 m=32 as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l109 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l110 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l111 sig_type=std_logic lab=idac1}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l112 sig_type=std_logic lab=vcc}
T {m=32: 320 uA, eight copies of Mvi} 3070 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=Mi2 model=sg13_hv_pmos spiceprefix=X w=5u l=4u ng=1 m=32 as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l113 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l114 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l115 sig_type=std_logic lab=idac2}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l116 sig_type=std_logic lab=vcc}
T {m=32: 320 uA, eight copies of Mvi} 3270 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=Mvt model=sg13_hv_pmos spiceprefix=X w=5u l=4u ng=1 m=60 as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l117 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l118 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l119 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l120 sig_type=std_logic lab=vcc}
T {m=60: 600 uA into Mvd} 3470 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=Mvd model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l121 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l122 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l123 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l124 sig_type=std_logic lab=gnd}
T {m=6: six unit tails at 100 uA, 1/gm near 230 ohm} 3470 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3700 200 0 0 {name=Cvt model=cap_cmim w=50u l=50u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 3700 170 0 1 {name=l125 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 3700 230 0 1 {name=l126 sig_type=std_logic lab=gnd}
T {m=4: 15 pF on the tail line} 3670 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 0 0 0 {name=Mcr model=sg13_hv_pmos spiceprefix=X w=5u l=4u ng=1 m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l127 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l128 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l129 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l130 sig_type=std_logic lab=vcc}
T {m=5: 50 uA} 3870 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 200 0 0 {name=Mcd model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3920 170 0 1 {name=l131 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3880 200 0 0 {name=l132 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3920 230 0 1 {name=l133 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3920 200 0 1 {name=l134 sig_type=std_logic lab=gnd}
T {50 uA} 3870 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 200 0 0 {name=Mcs model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=1 m=15 as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4120 170 0 1 {name=l135 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 4080 200 0 0 {name=l136 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 4120 230 0 1 {name=l137 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 4120 200 0 1 {name=l138 sig_type=std_logic lab=gnd}
T {m=15: 750 uA through Rc} 4070 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4300 0 0 0 {name=Rc w=10u l=29u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4300 -30 0 1 {name=l139 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4300 30 0 1 {name=l140 sig_type=std_logic lab=ctap}
T {Rc: 0.78 kohm, 0.58 V unloaded} 4270 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4300 200 0 0 {name=Cct model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 170 0 1 {name=l141 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 4300 230 0 1 {name=l142 sig_type=std_logic lab=vcc}
T {3.7 pF: ctap follows vcc} 4270 245 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 560 0 0 0.3 0.3 {}
T {Floor plan guess: bias takes 300 x 200 um at the slice edge, wires at 0.2 fF per um.} -40 590 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 0 670 0 0 {name=Cw1 gnd=gnd value=400f m=1}
C {devices/lab_pin.sym} 0 660 0 0 {name=l143 sig_type=std_logic lab=vtail}
T {vtail trunk, 2 mm along the slice} 15 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 200 670 0 0 {name=Cw2 gnd=gnd value=200f m=1}
C {devices/lab_pin.sym} 200 660 0 0 {name=l144 sig_type=std_logic lab=ctap}
T {ctap to rx_term and clk_rx, 1 mm} 215 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 400 670 0 0 {name=Cw3 gnd=gnd value=100f m=1}
C {devices/lab_pin.sym} 400 660 0 0 {name=l145 sig_type=std_logic lab=idac0}
T {to slicer 0 DAC, 500 um} 415 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 600 670 0 0 {name=Cw4 gnd=gnd value=100f m=1}
C {devices/lab_pin.sym} 600 660 0 0 {name=l146 sig_type=std_logic lab=idac1}
T {to slicer 1 DAC, 500 um} 615 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 800 670 0 0 {name=Cw5 gnd=gnd value=100f m=1}
C {devices/lab_pin.sym} 800 660 0 0 {name=l147 sig_type=std_logic lab=idac2}
T {to slicer 2 DAC, 500 um} 815 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1000 670 0 0 {name=Cw6 gnd=gnd value=20f m=1}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l148 sig_type=std_logic lab=pg}
T {100 um} 1015 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1200 670 0 0 {name=Cw7 gnd=gnd value=60f m=1}
C {devices/lab_pin.sym} 1200 660 0 0 {name=l149 sig_type=std_logic lab=pb}
T {300 um across the mirrors} 1215 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1400 670 0 0 {name=Cw8 gnd=gnd value=6f m=1}
C {devices/lab_pin.sym} 1400 660 0 0 {name=l150 sig_type=std_logic lab=na}
T {30 um} 1415 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1600 670 0 0 {name=Cw9 gnd=gnd value=6f m=1}
C {devices/lab_pin.sym} 1600 660 0 0 {name=l151 sig_type=std_logic lab=nb}
T {30 um} 1615 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1800 670 0 0 {name=Cw10 gnd=gnd value=10f m=1}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l152 sig_type=std_logic lab=vbg}
T {50 um} 1815 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2000 670 0 0 {name=Cw11 gnd=gnd value=6f m=1}
C {devices/lab_pin.sym} 2000 660 0 0 {name=l153 sig_type=std_logic lab=o1}
T {30 um} 2015 705 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 0 790 0 0 {name=Cw12 gnd=gnd value=10f m=1}
C {devices/lab_pin.sym} 0 780 0 0 {name=l154 sig_type=std_logic lab=vr}
T {50 um} 15 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 200 790 0 0 {name=Cw13 gnd=gnd value=6f m=1}
C {devices/lab_pin.sym} 200 780 0 0 {name=l155 sig_type=std_logic lab=sn}
T {30 um} 215 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 400 790 0 0 {name=Cw14 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 400 780 0 0 {name=l156 sig_type=std_logic lab=su}
T {20 um} 415 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 600 790 0 0 {name=Cw15 gnd=gnd value=10f m=1}
C {devices/lab_pin.sym} 600 780 0 0 {name=l157 sig_type=std_logic lab=nc}
T {50 um} 615 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 800 790 0 0 {name=Cw16 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 800 780 0 0 {name=l158 sig_type=std_logic lab=t1}
T {20 um} 815 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1000 790 0 0 {name=Cw17 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l159 sig_type=std_logic lab=t2}
T {20 um} 1015 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1200 790 0 0 {name=Cw18 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l160 sig_type=std_logic lab=m1}
T {20 um} 1215 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1400 790 0 0 {name=Cw19 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 1400 780 0 0 {name=l161 sig_type=std_logic lab=m2}
T {20 um} 1415 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1600 790 0 0 {name=Cw20 gnd=gnd value=6f m=1}
C {devices/lab_pin.sym} 1600 780 0 0 {name=l162 sig_type=std_logic lab=ne2}
T {30 um} 1615 825 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1800 790 0 0 {name=Cw21 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l163 sig_type=std_logic lab=ne3}
T {20 um} 1815 825 0 0 0.15 0.15 {}
