v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=line}
C {devices/opin.sym} -600 -570 0 0 {name=p2 lab=refp}
C {devices/opin.sym} -600 -540 0 0 {name=p3 lab=refn}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=vcas}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=idac}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=gnd}
T {SWITCH DRIVERS} -100 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -660 2 0 {name=l3 sig_type=std_logic lab=line}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 um long: the line is static, and picosecond edges of minimum-length gates stalled the code-stepping transient} 45 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l5 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -20 -540 2 0 {name=l7 sig_type=std_logic lab=line}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -660 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l9 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -660 2 0 {name=l11 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 320 -660 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {both switch gates swing from the local vdd} 345 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -540 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l13 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 280 -540 2 0 {name=l15 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 320 -540 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {STEERING PAIR AND SOURCE} -100 -400 0 0 0.3 0.3 {}
T {Every device has two fingers of its finger width a unit, so all cells run at one current density, and the fingers of the reference stack in thr_dac match.} -100 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=MCN model=sg13_hv_nmos spiceprefix=X w='2e-6*units' l=0.45u ng='2*units' m=1 as='1e-12*(0.30+0.38*units)' ad='0.38e-12*units' ps='1e-6*(2.6+2.76*units)' pd='2.76e-6*units'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l17 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l18 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -20 -260 2 0 {name=l19 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {hv cascode, 2 x 1u a unit: no lv device sees the 1.8 to 2.4 V output} 45 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -260 0 0 {name=MCP model=sg13_hv_nmos spiceprefix=X w='2e-6*units' l=0.45u ng='2*units' m=1 as='1e-12*(0.30+0.38*units)' ad='0.38e-12*units' ps='1e-6*(2.6+2.76*units)' pd='2.76e-6*units'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l21 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l22 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 -260 2 0 {name=l23 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MSN model=sg13_lv_nmos spiceprefix=X w='4e-6*units' l=0.13u ng='2*units' m=1 as='2e-12*(0.30+0.38*units)' ad='0.76e-12*units' ps='1e-6*(4.6+4.76*units)' pd='4.76e-6*units'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l25 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l26 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -20 -140 2 0 {name=l27 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {lv switch in triode, 2 x 2u a unit} 45 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=MSP model=sg13_lv_nmos spiceprefix=X w='4e-6*units' l=0.13u ng='2*units' m=1 as='2e-12*(0.30+0.38*units)' ad='0.76e-12*units' ps='1e-6*(4.6+4.76*units)' pd='4.76e-6*units'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l29 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l30 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 280 -140 2 0 {name=l31 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MI0 model=sg13_lv_nmos spiceprefix=X w='8e-6*units' l=10u ng='2*units' m=1 as='4e-12*(0.30+0.38*units)' ad='1.52e-12*units' ps='1e-6*(8.6+8.76*units)' pd='8.76e-6*units'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l33 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 20 10 0 0 {name=l34 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} -20 -20 2 0 {name=l35 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI1 model=sg13_lv_nmos spiceprefix=X w='8e-6*units' l=10u ng='2*units' m=1 as='4e-12*(0.30+0.38*units)' ad='1.52e-12*units' ps='1e-6*(8.6+8.76*units)' pd='8.76e-6*units'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 70 0 0 {name=l37 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l38 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} -20 100 2 0 {name=l39 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 100 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MI2 model=sg13_lv_nmos spiceprefix=X w='8e-6*units' l=10u ng='2*units' m=1 as='4e-12*(0.30+0.38*units)' ad='1.52e-12*units' ps='1e-6*(8.6+8.76*units)' pd='8.76e-6*units'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 190 0 0 {name=l41 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 20 250 0 0 {name=l42 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} -20 220 2 0 {name=l43 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 220 0 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MI3 model=sg13_lv_nmos spiceprefix=X w='8e-6*units' l=10u ng='2*units' m=1 as='4e-12*(0.30+0.38*units)' ad='1.52e-12*units' ps='1e-6*(8.6+8.76*units)' pd='8.76e-6*units'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 310 0 0 {name=l45 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 20 370 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -20 340 2 0 {name=l47 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 340 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {unit 8u x 4 x 10u = 320 um2 of gate at 7.94 uA, sigma(I)/I = 0.09% from Vt and beta} 45 -30 0 0 0.15 0.15 {}
T {four sections in series keep each at the 10 um length limit of the model} 45 90 0 0 0.15 0.15 {}
T {WIRE} 900 -760 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 900 -640 0 0 {name=CW1 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 900 -650 0 0 {name=l49 sig_type=std_logic lab=on}
T {in cell, 14 um} 915 -635 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 -580 0 0 {name=CW2 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 900 -590 0 0 {name=l50 sig_type=std_logic lab=off}
T {in cell, 14 um} 915 -575 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 -520 0 0 {name=CW3 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l51 sig_type=std_logic lab=src}
T {in cell, 5 um} 915 -515 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 -460 0 0 {name=CW4 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l52 sig_type=std_logic lab=dn}
T {in cell, 5 um} 915 -455 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 -400 0 0 {name=CW5 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 900 -410 0 0 {name=l53 sig_type=std_logic lab=dp}
T {in cell, 5 um} 915 -395 0 0 0.15 0.15 {}
