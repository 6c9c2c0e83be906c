v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -700 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -700 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -700 -280 0 0 {name=p5 lab=code1_hv}
C {devices/ipin.sym} -700 -250 0 0 {name=p6 lab=code0_hv}
C {devices/ipin.sym} -700 -220 0 0 {name=p7 lab=vtail}
C {devices/iopin.sym} -700 -190 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -700 -160 0 0 {name=p9 lab=gnd}
T {LOADS} -100 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=RP1 w=8u l=5.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -590 0 0 {name=l10 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l11 sig_type=std_logic lab=outn}
T {rppd 197 ohm: with RH1, 91 ohm and the collectors at vcc - 0.4 V at 4.4 mA and 27 C} 20 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 -440 0 0 {name=RH1 w=10u l=1.12u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l12 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l13 sig_type=std_logic lab=outn}
T {rhigh 170 ohm beside RP1, 54% of the load conductance: at -2300 ppm/K the gain falls as the rsil termination lifts the pad level, equally at every frequency. The share is above what the termination alone needs, to take back what the slice loses hot above the zero. In parallel, the rhigh share grows at the low-resistance corner, where the termination's drift is largest. w=10u for 0.24 mA/um} 20 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 -560 0 0 {name=RP2 w=8u l=5.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -590 0 0 {name=l100 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l101 sig_type=std_logic lab=outp}
T {same as RP1} 1420 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 -440 0 0 {name=RH2 w=10u l=1.12u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l102 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1400 -410 0 0 {name=l103 sig_type=std_logic lab=outp}
T {same as RH1} 1420 -450 0 0 0.15 0.15 {}
T {INPUT PAIR} -100 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -300 2 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l16 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {Nx=2: 4.4 mA, 2.2 mA an emitter, near peak fT} 40 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 -300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 -300 2 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l20 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l21 sig_type=std_logic lab=gnd}
T {Nx=2, same as Q1} 1440 -310 0 0 0.15 0.15 {}
T {DEGENERATION} -100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=RD1 w=4u l=1.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l22 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l23 sig_type=std_logic lab=x1}
T {rppd 120 ohm, 240 ohm in all: the outer level steers at most 37% of a tail at the slow corner, where the pad level is highest. rppd only, so the zero stays put over temperature} 20 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 -140 0 0 {name=RD2 w=4u l=1.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1400 -110 0 0 {name=l27 sig_type=std_logic lab=eb}
T {same as RD1} 1420 -150 0 0 0.15 0.15 {}
T {TAILS} -100 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=T1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=40 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l28 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} -20 0 2 0 {name=l29 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {m=40: 4 mA tail at 100 uA a unit} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=T2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=40 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l32 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l33 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l35 sig_type=std_logic lab=gnd}
T {m=40, same as T1} 1440 -10 0 0 0.15 0.15 {}
T {RC BANK} -100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C0A model=cap_cmim w=10.8u l=10.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 150 0 0 {name=l36 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 0 210 0 0 {name=l37 sig_type=std_logic lab=m0a}
T {10.8u x 10.8u, 177 fF: code0 step, half of it across the emitters. At code 1 the off capacitance of the wide S1 adds to it, so it is smaller than the 232 fF used with narrower switches} 20 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 180 0 0 {name=C0B model=cap_cmim w=10.8u l=10.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 150 0 0 {name=l38 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l39 sig_type=std_logic lab=m0b}
T {same as C0A} 1420 170 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RS0A w=84u l=0.96u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l80 sig_type=std_logic lab=m0a}
C {devices/lab_pin.sym} 400 330 0 0 {name=l81 sig_type=std_logic lab=s0a}
T {rhigh 17.5 ohm a side, 35 ohm beside the 19 ohm switch: its -2300 ppm/K takes back the switch's +4400 ppm/K, so the branch stays near 54 ohm from 0 to 100 C at typical and the top code keeps its boost hot. Wide, so its contacts stay a small part} 420 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=RS0B w=84u l=0.96u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l82 sig_type=std_logic lab=m0b}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l83 sig_type=std_logic lab=s0b}
T {same as RS0A} 1020 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=S0 model=sg13_hv_nmos spiceprefix=X w=90u l=0.45u ng=15 m=1 as=17.6p ad=17.6p ps=102u pd=102u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 270 0 0 {name=l40 sig_type=std_logic lab=s0a}
C {devices/lab_pin.sym} 680 300 2 0 {name=l41 sig_type=std_logic lab=code0_hv}
C {devices/lab_pin.sym} 720 330 0 0 {name=l42 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 720 300 0 0 {name=l43 sig_type=std_logic lab=gnd}
T {hv for the 0/vcc gate. Channel held at 0 V, 19 ohm at typical and 27 C. ng=15 keeps both sides equal} 740 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 380 0 0 {name=RB0A w=0.5u l=10u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l44 sig_type=std_logic lab=s0a}
C {devices/lab_pin.sym} 0 410 0 0 {name=l45 sig_type=std_logic lab=gnd}
T {30 kohm: holds the switch channel at 0 V} 20 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 380 0 0 {name=RB0B w=0.5u l=10u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l46 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 1400 410 0 0 {name=l47 sig_type=std_logic lab=gnd}
T {same as RB0A} 1420 370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C1A model=cap_cmim w=12.0u l=12.0u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l48 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 0 530 0 0 {name=l49 sig_type=std_logic lab=m1a}
T {12.0u x 12.0u, m=2, 436 fF: code1 step, with the off capacitance of S0 beside it at code 2} 20 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=C1B model=cap_cmim w=12.0u l=12.0u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l50 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l51 sig_type=std_logic lab=m1b}
T {m=2 of C0B} 1420 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 620 0 0 {name=RS1A w=84u l=0.96u model=rhigh body=gnd spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 400 590 0 0 {name=l84 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 400 650 0 0 {name=l85 sig_type=std_logic lab=s1a}
T {m=2 of RS0A} 420 610 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 620 0 0 {name=RS1B w=84u l=0.96u model=rhigh body=gnd spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 1000 590 0 0 {name=l86 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l87 sig_type=std_logic lab=s1b}
T {m=2 of RS0B} 1020 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 620 0 0 {name=S1 model=sg13_hv_nmos spiceprefix=X w=90u l=0.45u ng=15 m=2 as=17.6p ad=17.6p ps=102u pd=102u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 590 0 0 {name=l52 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 680 620 2 0 {name=l53 sig_type=std_logic lab=code1_hv}
C {devices/lab_pin.sym} 720 650 0 0 {name=l54 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 720 620 0 0 {name=l55 sig_type=std_logic lab=gnd}
T {m=2 of S0} 740 610 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=RB1A w=0.5u l=10u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l56 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 0 730 0 0 {name=l57 sig_type=std_logic lab=gnd}
T {same as RB0A} 20 690 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 700 0 0 {name=RB1B w=0.5u l=10u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l58 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l59 sig_type=std_logic lab=gnd}
T {same as RB0A} 1420 690 0 0 0.15 0.15 {}
T {WIRE} 2100 -520 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 2100 -440 0 0 {name=Cw1 gnd=gnd value=5f m=1}
C {devices/lab_pin.sym} 2100 -450 0 0 {name=l60 sig_type=std_logic lab=inp}
T {from rx_term, 25 um} 2115 -435 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 -380 0 0 {name=Cw2 gnd=gnd value=5f m=1}
C {devices/lab_pin.sym} 2100 -390 0 0 {name=l61 sig_type=std_logic lab=inn}
T {from rx_term, 25 um} 2115 -375 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 -320 0 0 {name=Cw3 gnd=gnd value=30f m=1}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l62 sig_type=std_logic lab=outp}
T {to three slicers, 150 um} 2115 -315 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 -260 0 0 {name=Cw4 gnd=gnd value=30f m=1}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l63 sig_type=std_logic lab=outn}
T {to three slicers, 150 um} 2115 -255 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 -200 0 0 {name=Cw5 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 2100 -210 0 0 {name=l64 sig_type=std_logic lab=ea}
T {emitter, 15 um} 2115 -195 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 -140 0 0 {name=Cw6 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 2100 -150 0 0 {name=l65 sig_type=std_logic lab=eb}
T {emitter, 15 um} 2115 -135 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 -80 0 0 {name=Cw7 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 2100 -90 0 0 {name=l66 sig_type=std_logic lab=x1}
T {5 um} 2115 -75 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 40 0 0 {name=Cw9 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l68 sig_type=std_logic lab=m0a}
T {10 um} 2115 45 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 100 0 0 {name=Cw10 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 2100 90 0 0 {name=l69 sig_type=std_logic lab=m0b}
T {10 um} 2115 105 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 160 0 0 {name=Cw11 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 2100 150 0 0 {name=l70 sig_type=std_logic lab=m1a}
T {10 um} 2115 165 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 220 0 0 {name=Cw12 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 2100 210 0 0 {name=l71 sig_type=std_logic lab=m1b}
T {10 um} 2115 225 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2300 40 0 0 {name=Cw16 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l88 sig_type=std_logic lab=s0a}
T {10 um} 2315 45 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2300 100 0 0 {name=Cw17 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 2300 90 0 0 {name=l89 sig_type=std_logic lab=s0b}
T {10 um} 2315 105 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2300 160 0 0 {name=Cw18 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 2300 150 0 0 {name=l90 sig_type=std_logic lab=s1a}
T {10 um} 2315 165 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2300 220 0 0 {name=Cw19 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 2300 210 0 0 {name=l91 sig_type=std_logic lab=s1b}
T {10 um} 2315 225 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 280 0 0 {name=Cw13 gnd=gnd value=20f m=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l72 sig_type=std_logic lab=code0_hv}
T {from lvl_up, 100 um} 2115 285 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 340 0 0 {name=Cw14 gnd=gnd value=20f m=1}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l73 sig_type=std_logic lab=code1_hv}
T {from lvl_up, 100 um} 2115 345 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2100 400 0 0 {name=Cw15 gnd=gnd value=20f m=1}
C {devices/lab_pin.sym} 2100 390 0 0 {name=l74 sig_type=std_logic lab=vtail}
T {tail gates, 100 um} 2115 405 0 0 0.15 0.15 {}
