v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -1000 0 0 {name=p1 lab=u0}
C {devices/ipin.sym} -900 -970 0 0 {name=p2 lab=u1}
C {devices/ipin.sym} -900 -940 0 0 {name=p3 lab=u2}
C {devices/ipin.sym} -900 -910 0 0 {name=p4 lab=u3}
C {devices/ipin.sym} -900 -880 0 0 {name=p5 lab=u4}
C {devices/ipin.sym} -900 -850 0 0 {name=p6 lab=u5}
C {devices/ipin.sym} -900 -820 0 0 {name=p7 lab=u6}
C {devices/ipin.sym} -900 -790 0 0 {name=p8 lab=u7}
C {devices/ipin.sym} -900 -760 0 0 {name=p9 lab=u8}
C {devices/ipin.sym} -900 -730 0 0 {name=p10 lab=u9}
C {devices/ipin.sym} -900 -700 0 0 {name=p11 lab=u10}
C {devices/ipin.sym} -900 -670 0 0 {name=p12 lab=u11}
C {devices/ipin.sym} -900 -640 0 0 {name=p13 lab=u12}
C {devices/ipin.sym} -900 -610 0 0 {name=p14 lab=u13}
C {devices/ipin.sym} -900 -580 0 0 {name=p15 lab=u14}
C {devices/ipin.sym} -900 -550 0 0 {name=p16 lab=b0}
C {devices/ipin.sym} -900 -520 0 0 {name=p17 lab=b1}
C {devices/ipin.sym} -900 -490 0 0 {name=p18 lab=b2}
C {devices/ipin.sym} -900 -460 0 0 {name=p19 lab=b3}
C {devices/opin.sym} -900 -430 0 0 {name=p20 lab=refp}
C {devices/opin.sym} -900 -400 0 0 {name=p21 lab=refn}
C {devices/ipin.sym} -900 -370 0 0 {name=p22 lab=idac}
C {devices/iopin.sym} -900 -340 0 0 {name=p23 lab=vcc}
C {devices/iopin.sym} -900 -310 0 0 {name=p24 lab=vdd}
C {devices/iopin.sym} -900 -280 0 0 {name=p25 lab=gnd}
T {REFERENCE AND CASCODE BIAS} -100 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -680 0 0 {name=MR0 model=sg13_lv_nmos spiceprefix=X w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -710 0 0 {name=l1 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} -20 -680 2 0 {name=l2 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l3 sig_type=std_logic lab=mr_1}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MR1 model=sg13_lv_nmos spiceprefix=X w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=mr_1}
C {devices/lab_pin.sym} -20 -600 2 0 {name=l6 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l7 sig_type=std_logic lab=mr_2}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=MR2 model=sg13_lv_nmos spiceprefix=X w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l9 sig_type=std_logic lab=mr_2}
C {devices/lab_pin.sym} -20 -520 2 0 {name=l10 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l11 sig_type=std_logic lab=mr_3}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=MR3 model=sg13_lv_nmos spiceprefix=X w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l13 sig_type=std_logic lab=mr_3}
C {devices/lab_pin.sym} -20 -440 2 0 {name=l14 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {40 units of 8 um: 320 uA of idac at 8 uA a unit; idac sits at 0.61 to 0.78 V over the corners} 45 -690 0 0 0.15 0.15 {}
T {The 84,000 um2 of thin-oxide gate on idac leaks about 1.4 uA at typical and 4.6 uA at ff and 100 C (twice the 0.7 and 2.3 uA read on half this gate), all taken from the diode: by scaling, 1.6% of the LSB at ff and 100 C, as at half the gate and current.} 45 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 900 -680 0 0 {name=RB w=1u l=45u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -710 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 900 -650 0 0 {name=l18 sig_type=std_logic lab=vcas}
T {rhigh 60 kohm: about 16 uA, two units, from vcc} 945 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -580 0 0 {name=MB model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -610 0 0 {name=l19 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 880 -580 2 0 {name=l20 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l21 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {two cascode units, so each cascode source sits one stack Vgs above gnd} 945 -590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -480 0 0 {name=MX0 model=sg13_lv_nmos spiceprefix=X w=16u l=10u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l23 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 880 -480 2 0 {name=l24 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l25 sig_type=std_logic lab=mx_1}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MX1 model=sg13_lv_nmos spiceprefix=X w=16u l=10u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l27 sig_type=std_logic lab=mx_1}
C {devices/lab_pin.sym} 880 -400 2 0 {name=l28 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l29 sig_type=std_logic lab=mx_2}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -320 0 0 {name=MX2 model=sg13_lv_nmos spiceprefix=X w=16u l=10u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l31 sig_type=std_logic lab=mx_2}
C {devices/lab_pin.sym} 880 -320 2 0 {name=l32 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l33 sig_type=std_logic lab=mx_3}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -240 0 0 {name=MX3 model=sg13_lv_nmos spiceprefix=X w=16u l=10u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l35 sig_type=std_logic lab=mx_3}
C {devices/lab_pin.sym} 880 -240 2 0 {name=l36 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l37 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {two units of the current source: vcas = Vgs(hv) + Vgs(stack), about 1.5 V} 945 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -680 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -710 0 0 {name=l39 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1500 -650 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {150 fF holds vcas against the cascode gate charge} 1545 -690 0 0 0.15 0.15 {}
T {CURRENT CELLS} -100 -100 0 0 0.3 0.3 {}
T {A high line steers its cell to refn and raises the threshold. Unary cells carry 16 units, binary cells 8, 4, 2 and 1.} -100 -60 0 0 0.2 0.2 {}
C {cells/thr_dac_cell.sym} 100 100 0 0 {name=XU[14:0] units=16}
C {devices/lab_pin.sym} 20 60 2 0 {name=l41 sig_type=std_logic lab=u14,u13,u12,u11,u10,u9,u8,u7,u6,u5,u4,u3,u2,u1,u0}
C {devices/lab_pin.sym} 20 100 2 0 {name=l42 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 120 2 0 {name=l43 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 180 60 0 0 {name=l44 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 180 80 0 0 {name=l45 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 100 20 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 180 0 0 {name=l47 sig_type=std_logic lab=gnd}
T {one cell for each line of the decoder} 200 160 0 0 0.15 0.15 {}
C {cells/thr_dac_cell.sym} 500 100 0 0 {name=XB3 units=8}
C {devices/lab_pin.sym} 420 60 2 0 {name=l48 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 420 100 2 0 {name=l49 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 420 120 2 0 {name=l50 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 580 60 0 0 {name=l51 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 580 80 0 0 {name=l52 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 500 20 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 180 0 0 {name=l54 sig_type=std_logic lab=gnd}
C {cells/thr_dac_cell.sym} 800 100 0 0 {name=XB2 units=4}
C {devices/lab_pin.sym} 720 60 2 0 {name=l55 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 720 100 2 0 {name=l56 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 720 120 2 0 {name=l57 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 880 60 0 0 {name=l58 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 880 80 0 0 {name=l59 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 800 20 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 180 0 0 {name=l61 sig_type=std_logic lab=gnd}
C {cells/thr_dac_cell.sym} 1100 100 0 0 {name=XB1 units=2}
C {devices/lab_pin.sym} 1020 60 2 0 {name=l62 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l63 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l64 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l65 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l66 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {cells/thr_dac_cell.sym} 1400 100 0 0 {name=XB0 units=1}
C {devices/lab_pin.sym} 1320 60 2 0 {name=l69 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1320 100 2 0 {name=l70 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1320 120 2 0 {name=l71 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l72 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l73 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l75 sig_type=std_logic lab=gnd}
T {OUTPUT RESISTORS AND FILTER} 3600 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3700 -680 0 0 {name=RC w=28u l=12.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3700 -710 0 0 {name=l76 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3700 -650 0 0 {name=l77 sig_type=std_logic lab=top}
T {rppd 120 ohm: the constant 2.03 mA puts refp and refn near vcc - 0.4 V, the CTLE output level} 3745 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3700 -540 0 0 {name=RP w=28u l=16.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3700 -570 0 0 {name=l78 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3700 -510 0 0 {name=l79 sig_type=std_logic lab=refp}
T {rppd 152 ohm: LSB = 2 x 152 ohm x 7.94 uA = 2.41 mV. The reference pair's base currents flow through RP and RN and take a share of the span that grows as beta falls, 0.6% at slow and 0.2% at typical; at 304 ohm and half the current it was 1.2% and 0.5%, and cost the range at slow.} 3745 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4300 -540 0 0 {name=RN w=28u l=16.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4300 -570 0 0 {name=l80 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 4300 -510 0 0 {name=l81 sig_type=std_logic lab=refn}
T {same as RP} 4345 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -400 0 0 {name=CF model=cap_cmim w=20u l=20u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -430 0 0 {name=l82 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 3700 -370 0 0 {name=l83 sig_type=std_logic lab=refn}
T {2.4 pF across the outputs: tau = 2 x 152 ohm x 2.4 pF = 0.73 ns, but a code step settles more slowly, because the switching cells kick the idac line (at 304 ohm a 64-LSB step settled to 0.07 LSB after about 27 ns); and the reference pair's 8 fF of Cbc a side moves the threshold by about 0.3 mV} 3745 -410 0 0 0.15 0.15 {}
T {WIRE} 6000 -760 0 0 0.3 0.3 {}
T {Floor plan: 4 x 5 cell array 340 um x 340 um with the line pins on its left edge, resistors and filter on its right.} 6000 -720 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 6000 -640 0 0 {name=Cw1 gnd=gnd value=70f m=1}
C {devices/lab_pin.sym} 6000 -650 0 0 {name=l84 sig_type=std_logic lab=refp}
T {over the array, 350 um} 6015 -635 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 6000 -580 0 0 {name=Cw2 gnd=gnd value=70f m=1}
C {devices/lab_pin.sym} 6000 -590 0 0 {name=l85 sig_type=std_logic lab=refn}
T {over the array, 350 um} 6015 -575 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 6000 -520 0 0 {name=Cw3 gnd=gnd value=84f m=1}
C {devices/lab_pin.sym} 6000 -530 0 0 {name=l86 sig_type=std_logic lab=idac}
T {gate line through the array, 420 um} 6015 -515 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 6000 -460 0 0 {name=Cw4 gnd=gnd value=70f m=1}
C {devices/lab_pin.sym} 6000 -470 0 0 {name=l87 sig_type=std_logic lab=vcas}
T {cascode gate line, 350 um} 6015 -455 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 6000 -400 0 0 {name=Cw5 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 6000 -410 0 0 {name=l88 sig_type=std_logic lab=vb}
T {5 um} 6015 -395 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 6000 -340 0 0 {name=Cw6 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 6000 -350 0 0 {name=l89 sig_type=std_logic lab=top}
T {10 um} 6015 -335 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 6000 -280 0 0 {name=CWU[14:0] gnd=gnd value=34f m=1}
C {devices/lab_pin.sym} 6000 -290 0 0 {name=l90 sig_type=std_logic lab=u14,u13,u12,u11,u10,u9,u8,u7,u6,u5,u4,u3,u2,u1,u0}
T {pin to cell over the array, 170 um} 6015 -275 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 6000 -220 0 0 {name=CWB[3:0] gnd=gnd value=34f m=1}
C {devices/lab_pin.sym} 6000 -230 0 0 {name=l91 sig_type=std_logic lab=b3,b2,b1,b0}
T {pin to cell over the array, 170 um} 6015 -215 0 0 0.15 0.15 {}
T {MATCHING} 3600 -200 0 0 0.3 0.3 {}
T {Kit mismatch (mos_tt_mismatch): 3.9 mV um for Vt, 0.5% um for beta, plus 4 nm of w and 2 nm of l an instance.} 3600 -150 0 0 0.2 0.2 {}
T {The unit runs at Vgs 0.67 V, gm/I near 4 /V, so sigma(I)/I = 1.6% um / sqrt(320 um2) = 0.09% from Vt and beta, plus the w and l draws.} 3600 -125 0 0 0.2 0.2 {}
T {The worst step is a major carry, 16 units on and 15 off: sigma about sqrt(31) x 0.11% = 0.6% of an LSB.} 3600 -100 0 0 0.2 0.2 {}
T {Each cell is one instance with units fingers, so its w and l draws act on the whole cell, not each unit.} 3600 -75 0 0 0.2 0.2 {}
T {RP and RN (res_typ_mismatch, 1.5% um): 0.07% sigma, 0.2 mV at the range ends.} 3600 -50 0 0 0.2 0.2 {}
