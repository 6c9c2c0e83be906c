v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -900 0 0 {name=p1 lab=dp}
C {devices/lab_pin.sym} -1400 -900 2 0 {name=l2 sig_type=std_logic lab=dp}
C {devices/ipin.sym} -1400 -860 0 0 {name=p3 lab=dn}
C {devices/lab_pin.sym} -1400 -860 2 0 {name=l4 sig_type=std_logic lab=dn}
C {devices/ipin.sym} -1400 -820 0 0 {name=p5 lab=ckp}
C {devices/lab_pin.sym} -1400 -820 2 0 {name=l6 sig_type=std_logic lab=ckp}
C {devices/ipin.sym} -1400 -780 0 0 {name=p7 lab=ckn}
C {devices/lab_pin.sym} -1400 -780 2 0 {name=l8 sig_type=std_logic lab=ckn}
C {devices/opin.sym} -1400 -740 0 0 {name=p9 lab=qp}
C {devices/lab_pin.sym} -1400 -740 2 0 {name=l10 sig_type=std_logic lab=qp}
C {devices/opin.sym} -1400 -700 0 0 {name=p11 lab=qn}
C {devices/lab_pin.sym} -1400 -700 2 0 {name=l12 sig_type=std_logic lab=qn}
C {devices/ipin.sym} -1400 -660 0 0 {name=p13 lab=vtail}
C {devices/lab_pin.sym} -1400 -660 2 0 {name=l14 sig_type=std_logic lab=vtail}
C {devices/iopin.sym} -1400 -620 0 0 {name=p15 lab=vcc}
C {devices/lab_pin.sym} -1400 -620 2 0 {name=l16 sig_type=std_logic lab=vcc}
C {devices/iopin.sym} -1400 -580 0 0 {name=p17 lab=gnd}
C {devices/lab_pin.sym} -1400 -580 2 0 {name=l18 sig_type=std_logic lab=gnd}
T {CLOCK BUFFER} -1200 -1110 0 0 0.3 0.3 {}
T {ckp/ckn arrive at data level. RS moves the buffer output down to the clock pairs and CS carries the 16 GHz
clock across it.} -1200 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1200 -700 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -1180 -730 2 0 {name=l19 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -1220 -700 0 0 {name=l20 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} -1180 -670 2 0 {name=l21 sig_type=std_logic lab=be}
C {devices/lab_pin.sym} -1180 -700 2 0 {name=l22 sig_type=std_logic lab=gnd}
T {Nx=2: 4 mA buffer tail} -1140 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -900 -700 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -880 -730 2 0 {name=l23 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -920 -700 0 0 {name=l24 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} -880 -670 2 0 {name=l25 sig_type=std_logic lab=be}
C {devices/lab_pin.sym} -880 -700 2 0 {name=l26 sig_type=std_logic lab=gnd}
T {Nx=2: as QB1} -840 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1200 -850 0 0 {name=RB1 w=4u l=0.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1200 -880 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -1200 -820 0 0 {name=l28 sig_type=std_logic lab=bp}
T {55 Ω: 0.24 V keeps QB1/QB2 under 0.3 V forward
base-collector} -1140 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -900 -850 0 0 {name=RB2 w=4u l=0.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -900 -880 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -900 -820 0 0 {name=l30 sig_type=std_logic lab=bn}
T {55 Ω: as RB1} -840 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1200 -580 0 0 {name=RBT w=4u l=2.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1200 -610 0 0 {name=l31 sig_type=std_logic lab=be}
C {devices/lab_pin.sym} -1200 -550 0 0 {name=l32 sig_type=std_logic lab=bt}
T {150 Ω: holds MB under 1.32 V} -1140 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -460 0 0 {name=MB model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=40 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1180 -490 2 0 {name=l33 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} -1220 -460 0 0 {name=l34 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} -1180 -430 2 0 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1180 -460 2 0 {name=l36 sig_type=std_logic lab=gnd}
T {m=40: 4 mA} -1140 -480 0 0 0.15 0.15 {}
T {LEVEL SHIFT} -1200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1200 -250 0 0 {name=RS1 w=1u l=10.95u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1200 -280 0 0 {name=l37 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -1200 -220 0 0 {name=l38 sig_type=std_logic lab=kp}
T {2.9 kΩ at 0.3 mA: 0.87 V shift to the clock
pairs; 1 µm wide because a mismatch between RS1
and RS2 moves the clock edge} -1140 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -250 0 0 {name=CS1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -280 0 0 {name=l39 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -1000 -220 0 0 {name=l40 sig_type=std_logic lab=kp}
T {216 fF: about 5x the clock pair input} -940 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1200 -100 0 0 {name=RT1 w=1u l=9.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1200 -130 0 0 {name=l41 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} -1200 -70 0 0 {name=l42 sig_type=std_logic lab=k1}
T {2.5 kΩ: holds MS1 under 1.32 V} -1140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 30 0 0 {name=MS1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1180 0 2 0 {name=l43 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} -1220 30 0 0 {name=l44 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} -1180 60 2 0 {name=l45 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1180 30 2 0 {name=l46 sig_type=std_logic lab=gnd}
T {m=3: 0.3 mA} -1140 10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -700 -250 0 0 {name=RS2 w=1u l=10.95u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 -280 0 0 {name=l47 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -700 -220 0 0 {name=l48 sig_type=std_logic lab=kn}
T {as RS1} -640 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -500 -250 0 0 {name=CS2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -280 0 0 {name=l49 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -500 -220 0 0 {name=l50 sig_type=std_logic lab=kn}
T {as CS1} -440 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -700 -100 0 0 {name=RT2 w=1u l=9.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 -130 0 0 {name=l51 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} -700 -70 0 0 {name=l52 sig_type=std_logic lab=k2}
T {as RT1} -640 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 30 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -680 0 2 0 {name=l53 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} -720 30 0 0 {name=l54 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} -680 60 2 0 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -680 30 2 0 {name=l56 sig_type=std_logic lab=gnd}
T {as MS1} -640 10 0 0 0.15 0.15 {}
T {MASTER-SLAVE FLIP-FLOP} -200 -1110 0 0 0.3 0.3 {}
T {The sample pairs of master and slave share I1 (Q9/Q10) and the hold pairs share I2 (Q11/Q12). I2 = 0.5 I1
shortens the charge and discharge of the output nodes, as in 12 Gb/s Data Decision and 1:2 Demultiplexer in
0.25 µm CMOS, section 2.} -200 -1070 0 0 0.2 0.2 {}
T {The master holds and the slave passes while ckp > ckn, so qp/qn change just after the rising edge. The output
swings about 0.23 V while the slave passes and 0.13 V while it holds.} -200 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -850 0 0 {name=RM1 w=4u l=0.75u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -880 0 0 {name=l57 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -200 -820 0 0 {name=l58 sig_type=std_logic lab=mp}
T {66 Ω: 0.28 V at I1 keeps the pairs under 0.3 V
forward base-collector, 0.14 V at I2} -140 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -850 0 0 {name=RM2 w=4u l=0.75u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -880 0 0 {name=l59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 100 -820 0 0 {name=l60 sig_type=std_logic lab=mn}
T {66 Ω: as RM1} 160 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -850 0 0 {name=RQ1 w=4u l=0.75u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -880 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l62 sig_type=std_logic lab=qp}
T {66 Ω: as RM1} 560 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -850 0 0 {name=RQ2 w=4u l=0.75u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -880 0 0 {name=l63 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l64 sig_type=std_logic lab=qn}
T {66 Ω: as RM1} 860 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -200 -600 0 0 {name=Q1[9:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 -630 2 0 {name=l65 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l66 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -180 -570 2 0 {name=l67 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} -180 -600 2 0 {name=l68 sig_type=std_logic lab=gnd}
T {10 x Nx=1: master sample pair on I1; each
instance is its own area draw, so the offset falls
as 1/sqrt(10), near 1.2 mV} -140 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 -600 0 0 {name=Q2[9:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -630 2 0 {name=l69 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l70 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 -570 2 0 {name=l71 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 120 -600 2 0 {name=l72 sig_type=std_logic lab=gnd}
T {10 x Nx=1: as Q1} 160 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -200 -420 0 0 {name=Q3[9:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 -450 2 0 {name=l73 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l74 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} -180 -390 2 0 {name=l75 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} -180 -420 2 0 {name=l76 sig_type=std_logic lab=gnd}
T {10 x Nx=1: master hold pair on I2; its offset
reaches the input almost 1:1, so it is sized as
the sample pair, and the low current density
keeps the loop gain near 2} -140 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 -420 0 0 {name=Q4[9:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -450 2 0 {name=l77 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l78 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 120 -390 2 0 {name=l79 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 120 -420 2 0 {name=l80 sig_type=std_logic lab=gnd}
T {10 x Nx=1: as Q3} 160 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 520 -630 2 0 {name=l81 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l82 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 520 -570 2 0 {name=l83 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 520 -600 2 0 {name=l84 sig_type=std_logic lab=gnd}
T {Nx=2: slave sample pair on I1} 560 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 820 -630 2 0 {name=l85 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l86 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 820 -570 2 0 {name=l87 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 820 -600 2 0 {name=l88 sig_type=std_logic lab=gnd}
T {Nx=2: as Q5} 860 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 -420 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 520 -450 2 0 {name=l89 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l90 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 520 -390 2 0 {name=l91 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 520 -420 2 0 {name=l92 sig_type=std_logic lab=gnd}
T {Nx=4: slave hold pair on I2} 560 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 -420 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 820 -450 2 0 {name=l93 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l94 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 820 -390 2 0 {name=l95 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 820 -420 2 0 {name=l96 sig_type=std_logic lab=gnd}
T {Nx=4: as Q7} 860 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -200 -200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -180 -230 2 0 {name=l97 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l98 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} -180 -170 2 0 {name=l99 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -180 -200 2 0 {name=l100 sig_type=std_logic lab=gnd}
T {Nx=2: I1 to the master while ckp < ckn} -140 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 520 -230 2 0 {name=l101 sig_type=std_logic lab=ss}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l102 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 520 -170 2 0 {name=l103 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 520 -200 2 0 {name=l104 sig_type=std_logic lab=gnd}
T {Nx=2: I1 to the slave while ckp > ckn} 560 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -230 2 0 {name=l105 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l106 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 120 -170 2 0 {name=l107 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l108 sig_type=std_logic lab=gnd}
T {Nx=1: I2 to the master hold while ckp > ckn} 160 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -230 2 0 {name=l109 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l110 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 820 -170 2 0 {name=l111 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l112 sig_type=std_logic lab=gnd}
T {Nx=1: I2 to the slave hold while ckp < ckn} 860 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=40 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -30 2 0 {name=l113 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l114 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 120 30 2 0 {name=l115 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 120 0 2 0 {name=l116 sig_type=std_logic lab=gnd}
T {m=40: I1 = 4 mA} 160 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l117 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l118 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 520 30 2 0 {name=l119 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 520 0 2 0 {name=l120 sig_type=std_logic lab=gnd}
T {m=20: I2 = 0.5 I1} 560 -20 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} -200 150 0 0 0.3 0.3 {}
T {Floor plan: clock buffer and shift at the left of a 90 x 50 µm cell, flip-flop at the right; 0.2 fF per µm.
The routes to thr_adder, the clock trunk and the level-one demux2 belong to spice/slicer.sp.} -200 190 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 700 280 0 0 {name=CW7 gnd=gnd value=9f m=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l127 sig_type=std_logic lab=mp}
T {45 µm over both master pairs} 720 300 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 850 280 0 0 {name=CW8 gnd=gnd value=9f m=1}
C {devices/lab_pin.sym} 850 270 0 0 {name=l128 sig_type=std_logic lab=mn}
C {devices/parax_cap.sym} 1000 280 0 0 {name=CW9 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l129 sig_type=std_logic lab=bp}
T {15 µm} 1020 300 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1150 280 0 0 {name=CW10 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 1150 270 0 0 {name=l130 sig_type=std_logic lab=bn}
C {devices/parax_cap.sym} -200 400 0 0 {name=CW11 gnd=gnd value=8f m=1}
C {devices/lab_pin.sym} -200 390 0 0 {name=l131 sig_type=std_logic lab=kp}
T {40 µm to both clock pairs} -180 420 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} -50 400 0 0 {name=CW12 gnd=gnd value=8f m=1}
C {devices/lab_pin.sym} -50 390 0 0 {name=l132 sig_type=std_logic lab=kn}
C {devices/parax_cap.sym} 100 400 0 0 {name=CW13 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 100 390 0 0 {name=l133 sig_type=std_logic lab=ms}
T {ms and mh: 20 µm along the master pairs; ss and sh: 10 µm} 120 420 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 250 400 0 0 {name=CW14 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 250 390 0 0 {name=l134 sig_type=std_logic lab=ss}
C {devices/parax_cap.sym} 400 400 0 0 {name=CW15 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 400 390 0 0 {name=l135 sig_type=std_logic lab=mh}
C {devices/parax_cap.sym} 550 400 0 0 {name=CW16 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 550 390 0 0 {name=l136 sig_type=std_logic lab=sh}
C {devices/parax_cap.sym} 700 400 0 0 {name=CW17 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 700 390 0 0 {name=l137 sig_type=std_logic lab=t1}
T {20 µm along the tail array} 720 420 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 850 400 0 0 {name=CW18 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 850 390 0 0 {name=l138 sig_type=std_logic lab=t2}
C {devices/parax_cap.sym} 1000 400 0 0 {name=CW19 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 1000 390 0 0 {name=l139 sig_type=std_logic lab=be}
T {10 µm} 1020 420 0 0 0.15 0.15 {}
