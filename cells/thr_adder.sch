v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -370 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -700 -340 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -700 -310 0 0 {name=p4 lab=refn}
C {devices/opin.sym} -700 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -700 -250 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -700 -220 0 0 {name=p7 lab=vtail}
C {devices/iopin.sym} -700 -190 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -700 -160 0 0 {name=p9 lab=gnd}
T {LOADS} -100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=RL1 w=45.25u l=7.53u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l2 sig_type=std_logic lab=outn}
T {rppd 45 ohm: 0.2 V at the 4.5 mA that each load carries, both pairs summed} 45 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -480 0 0 {name=RL2 w=45.25u l=7.53u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l4 sig_type=std_logic lab=outp}
T {same as RL1; 340 um2 keeps the load mismatch near 0.5 mV at the input} 945 -490 0 0 0.15 0.15 {}
T {SIGNAL PAIR} -100 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -320 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -320 2 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l7 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {8 x Nx=1: sigma(Vbe) falls as 1/sqrt(8) over separate instances} 45 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 -320 0 0 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 -320 2 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l11 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {same as Q1} 945 -330 0 0 0.15 0.15 {}
T {REFERENCE PAIR} 1700 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1800 -320 0 0 {name=Q3[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -350 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 -320 2 0 {name=l14 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1820 -290 0 0 {name=l15 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1820 -320 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {copy of Q1, collector crossed} 1845 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2700 -320 0 0 {name=Q4[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 -350 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2680 -320 2 0 {name=l18 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 2720 -290 0 0 {name=l19 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 2720 -320 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {copy of Q2, collector crossed} 2745 -330 0 0 0.15 0.15 {}
T {DEGENERATION} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RE1 w=17u l=4.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l21 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l22 sig_type=std_logic lab=ts}
T {rppd 72 ohm: I_T R_E = 0.29 V, so at +-300 mV the pairs stay below y = 0.8 and tail mismatch moves the end steps by about 1%} 45 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -150 0 0 {name=RE2 w=17u l=4.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l23 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l24 sig_type=std_logic lab=ts}
T {same as RE1: the pairs must stay identical} 945 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 -150 0 0 {name=RE3 w=17u l=4.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=l25 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1800 -120 0 0 {name=l26 sig_type=std_logic lab=tr}
T {same as RE1: the pairs must stay identical} 1845 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 -150 0 0 {name=RE4 w=17u l=4.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 -180 0 0 {name=l27 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 2700 -120 0 0 {name=l28 sig_type=std_logic lab=tr}
T {same as RE1: the pairs must stay identical} 2745 -160 0 0 0.15 0.15 {}
T {TAILS} -100 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=TS[3:0] model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l29 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} -20 0 2 0 {name=l30 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {4 x m=10: 40 units, 4 mA. Four instances average the per-instance dL draw} 45 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=TR[3:0] model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l33 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l34 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {same as TS} 1845 -10 0 0 0.15 0.15 {}
T {WIRE} 3400 -560 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 3400 -480 0 0 {name=Cw1 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 3400 -490 0 0 {name=l37 sig_type=std_logic lab=inp}
T {CTLE bus tap, 20 um} 3415 -475 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 -420 0 0 {name=Cw2 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 3400 -430 0 0 {name=l38 sig_type=std_logic lab=inn}
T {CTLE bus tap, 20 um} 3415 -415 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 -360 0 0 {name=Cw3 gnd=gnd value=8f m=1}
C {devices/lab_pin.sym} 3400 -370 0 0 {name=l39 sig_type=std_logic lab=refp}
T {from thr_dac, 40 um} 3415 -355 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 -300 0 0 {name=Cw4 gnd=gnd value=8f m=1}
C {devices/lab_pin.sym} 3400 -310 0 0 {name=l40 sig_type=std_logic lab=refn}
T {from thr_dac, 40 um} 3415 -295 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 -240 0 0 {name=Cw5 gnd=gnd value=6f m=1}
C {devices/lab_pin.sym} 3400 -250 0 0 {name=l41 sig_type=std_logic lab=outp}
T {to slicer_ff, 30 um} 3415 -235 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 -180 0 0 {name=Cw6 gnd=gnd value=6f m=1}
C {devices/lab_pin.sym} 3400 -190 0 0 {name=l42 sig_type=std_logic lab=outn}
T {to slicer_ff, 30 um} 3415 -175 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 -120 0 0 {name=Cw7 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 3400 -130 0 0 {name=l43 sig_type=std_logic lab=e1}
T {10 um} 3415 -115 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 -60 0 0 {name=Cw8 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 3400 -70 0 0 {name=l44 sig_type=std_logic lab=e2}
T {10 um} 3415 -55 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 0 0 0 {name=Cw9 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 3400 -10 0 0 {name=l45 sig_type=std_logic lab=e3}
T {10 um} 3415 5 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 60 0 0 {name=Cw10 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 3400 50 0 0 {name=l46 sig_type=std_logic lab=e4}
T {10 um} 3415 65 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 120 0 0 {name=Cw11 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 3400 110 0 0 {name=l47 sig_type=std_logic lab=ts}
T {10 um} 3415 125 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 180 0 0 {name=Cw12 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 3400 170 0 0 {name=l48 sig_type=std_logic lab=tr}
T {10 um} 3415 185 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 3400 240 0 0 {name=Cw13 gnd=gnd value=8f m=1}
C {devices/lab_pin.sym} 3400 230 0 0 {name=l49 sig_type=std_logic lab=vtail}
T {40 um} 3415 245 0 0 0.15 0.15 {}
T {NOTES} -100 120 0 0 0.3 0.3 {}
T {The output crosses zero where V(inp,inn) = V(refp,refn) because both pairs are the same circuit at the same common mode.} -100 170 0 0 0.2 0.2 {}
T {With the load drop fixed at 0.2 V the gain is R_L I_T / (2 V_T / (1 - y^2) + I_T R_E): 0.52 at zero threshold and 0.44 at +-300 mV.} -100 195 0 0 0.2 0.2 {}
T {98 ohm gave 0.67 and 0.37, but tail mismatch then moved the end steps of the DAC by up to 8%.} -100 220 0 0 0.2 0.2 {}
T {Into slicer_ff: about 45 ohm x 0.2 pF (16 collectors, the loads and the flip-flop's 10-instance data pair), 9 ps, so a full-swing step settles within a unit interval at 100 C.} -100 245 0 0 0.2 0.2 {}
T {Mismatch: about 2 mV sigma of offset, mostly the 10% npn13G2 area draw of each instance, hence 8 instances a device.} -100 270 0 0 0.2 0.2 {}
