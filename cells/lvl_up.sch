v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -400 20 0 0 {name=p1 lab=out}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=outb}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -400 80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=gnd}
T {PORTS} -420 -60 0 0 0.3 0.3 {}
T {INPUT INVERTER (vdd)} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpi model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {drives one hv gate} -30 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mni model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {drives one hv gate} -30 245 0 0 0.15 0.15 {}
T {LATCH (vcc)} 310 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 0 0 0 {name=Mp1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 370 -30 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 330 0 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 370 30 0 1 {name=l11 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 370 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {long: Mn1 wins at vdd = 1.14 V} 320 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 0 0 0 {name=Mp2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 530 0 0 0 {name=l14 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 570 30 0 1 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 570 0 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {matches Mp1} 520 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 200 0 0 {name=Mn1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 370 170 0 1 {name=l17 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 330 200 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 370 230 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 370 200 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {wide: gate sees only vdd} 320 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 200 0 0 {name=Mn2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 170 0 1 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 530 200 0 0 {name=l22 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 570 230 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 570 200 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {matches Mn1} 520 245 0 0 0.15 0.15 {}
T {OUTPUT BUFFERS (vcc)} 810 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 0 0 0 {name=Mpo model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l25 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 830 0 0 0 {name=l26 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 870 30 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 870 0 0 1 {name=l28 sig_type=std_logic lab=vcc}
T {out = vcc while in is high} 820 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 200 0 0 {name=Mno model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 870 170 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 830 200 0 0 {name=l30 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 870 230 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 870 200 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {edges of a few ns into 30 fF} 820 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 0 0 0 {name=Mpob model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l34 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l35 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l36 sig_type=std_logic lab=vcc}
T {complement} 1020 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 200 0 0 {name=Mnob model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1070 170 0 1 {name=l37 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l38 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1070 230 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1070 200 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {complement} 1020 245 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 400 0 0 0.3 0.3 {}
T {Floor plan guess: lvl_up takes 15 x 10 um beside the switch it drives, wires at 0.2 fF per um.} -40 430 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 0 510 0 0 {name=Cw1 gnd=gnd value=10f m=1}
C {devices/lab_pin.sym} 0 500 0 0 {name=l41 sig_type=std_logic lab=in}
T {from the pin row, 50 um} 15 545 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 200 510 0 0 {name=Cw2 gnd=gnd value=20f m=1}
C {devices/lab_pin.sym} 200 500 0 0 {name=l42 sig_type=std_logic lab=out}
T {to the switch gate, 100 um} 215 545 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 400 510 0 0 {name=Cw3 gnd=gnd value=20f m=1}
C {devices/lab_pin.sym} 400 500 0 0 {name=l43 sig_type=std_logic lab=outb}
T {to the switch gate, 100 um} 415 545 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 600 510 0 0 {name=Cw4 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 600 500 0 0 {name=l44 sig_type=std_logic lab=inb}
T {5 um} 615 545 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 800 510 0 0 {name=Cw5 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 800 500 0 0 {name=l45 sig_type=std_logic lab=x}
T {5 um} 815 545 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1000 510 0 0 {name=Cw6 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l46 sig_type=std_logic lab=xb}
T {5 um} 1015 545 0 0 0.15 0.15 {}
