v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -600 0 0 {name=p0 lab=dp}
C {devices/ipin.sym} -700 -570 0 0 {name=p1 lab=dn}
C {devices/ipin.sym} -700 -540 0 0 {name=p2 lab=ckp}
C {devices/ipin.sym} -700 -510 0 0 {name=p3 lab=ckn}
C {devices/opin.sym} -700 -480 0 0 {name=p4 lab=qp}
C {devices/opin.sym} -700 -450 0 0 {name=p5 lab=qn}
C {devices/opin.sym} -700 -420 0 0 {name=p6 lab=qfp}
C {devices/opin.sym} -700 -390 0 0 {name=p7 lab=qfn}
C {devices/ipin.sym} -700 -360 0 0 {name=p8 lab=vtail}
C {devices/iopin.sym} -700 -330 0 0 {name=p9 lab=vcc}
C {devices/iopin.sym} -700 -300 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R1 w=5e-6 l='(2600/nt-14)/52.0*1e-6' model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l12 lab=vcc}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l13 lab=qp}
T {R1, R2: 2600/nt Ohm, 270 mV at nt x 100 uA} 40 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -420 0 0 {name=R2 w=5e-6 l='(2600/nt-14)/52.0*1e-6' model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l16 lab=vcc}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l17 lab=qn}
C {sg13g2_pr/npn13G2.sym} 0 -240 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l19 lab=qn}
C {devices/lab_pin.sym} -20 -240 2 0 {name=l20 lab=dp}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l21 lab=e1}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l22 lab=gnd}
T {Q1, Q2: data pair, Nx=1 is near peak fT up to 2.5 mA} 40 -285 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -240 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l25 lab=qp}
C {devices/lab_pin.sym} 180 -240 2 0 {name=l26 lab=dn}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l27 lab=e1}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 -240 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 -270 0 0 {name=l30 lab=qn}
C {devices/lab_pin.sym} 400 -240 2 0 {name=l31 lab=qp}
C {devices/lab_pin.sym} 440 -210 0 0 {name=l32 lab=e2}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l33 lab=gnd}
T {Q3, Q4: hold pair, same size as the data pair} 460 -285 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 620 -240 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l36 lab=qp}
C {devices/lab_pin.sym} 600 -240 2 0 {name=l37 lab=qn}
C {devices/lab_pin.sym} 640 -210 0 0 {name=l38 lab=e2}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l39 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -60 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l41 lab=e1}
C {devices/lab_pin.sym} 80 -60 2 0 {name=l42 lab=ckp}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l43 lab=t}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l44 lab=gnd}
T {Q5, Q6: clock pair, bases at CL} 140 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 -60 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 540 -90 0 0 {name=l47 lab=e2}
C {devices/lab_pin.sym} 500 -60 2 0 {name=l48 lab=ckn}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l49 lab=t}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=nt as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 90 0 0 {name=l52 lab=t}
C {devices/lab_pin.sym} 280 120 2 0 {name=l53 lab=vtail}
C {devices/lab_pin.sym} 320 150 0 0 {name=l54 lab=gnd}
C {devices/lab_pin.sym} 320 120 0 0 {name=l55 lab=gnd}
T {M1: nt unit tails of 100 uA} 340 75 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 -240 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx='1+floor(nef/25)'}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l58 lab=vcc}
C {devices/lab_pin.sym} 880 -240 2 0 {name=l59 lab=qp}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l60 lab=qfp}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l61 lab=gnd}
T {Q7, Q8: CL followers, Nx grows past 2.5 mA} 940 -285 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 -240 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx='1+floor(nef/25)'}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l64 lab=vcc}
C {devices/lab_pin.sym} 1080 -240 2 0 {name=l65 lab=qn}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l66 lab=qfn}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l67 lab=gnd}
C {sg13g2_pr/rppd.sym} 900 -60 0 0 {name=R3 w='0.5e-6*nef' l=12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l69 lab=qfp}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l70 lab=sp}
T {R3, R4: 0.62 V drop keeps M2, M3 below 1.32 V at fast} 940 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 -60 0 0 {name=R4 w='0.5e-6*nef' l=12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l73 lab=qfn}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l74 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=nef as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 90 0 0 {name=l76 lab=sp}
C {devices/lab_pin.sym} 880 120 2 0 {name=l77 lab=vtail}
C {devices/lab_pin.sym} 920 150 0 0 {name=l78 lab=gnd}
C {devices/lab_pin.sym} 920 120 0 0 {name=l79 lab=gnd}
T {M2, M3: nef unit tails per follower} 940 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=nef as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l82 lab=sn}
C {devices/lab_pin.sym} 1080 120 2 0 {name=l83 lab=vtail}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l84 lab=gnd}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l85 lab=gnd}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l86 lab=qp}
C {devices/parax_cap.sym} 1400 -410 0 0 {name=Cw1 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l88 lab=qn}
C {devices/parax_cap.sym} 1480 -410 0 0 {name=Cw2 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 1560 -420 0 0 {name=l90 lab=qfp}
C {devices/parax_cap.sym} 1560 -410 0 0 {name=Cw3 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l92 lab=qfn}
C {devices/parax_cap.sym} 1640 -410 0 0 {name=Cw4 gnd=gnd value=2f m=1}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l94 lab=e1}
C {devices/parax_cap.sym} 1720 -410 0 0 {name=Cw5 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1800 -420 0 0 {name=l96 lab=e2}
C {devices/parax_cap.sym} 1800 -410 0 0 {name=Cw6 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l98 lab=t}
C {devices/parax_cap.sym} 1880 -410 0 0 {name=Cw7 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1960 -420 0 0 {name=l100 lab=sp}
C {devices/parax_cap.sym} 1960 -410 0 0 {name=Cw8 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 2040 -420 0 0 {name=l102 lab=sn}
C {devices/parax_cap.sym} 2040 -410 0 0 {name=Cw9 gnd=gnd value=1f m=1}
T {Wire estimate at 0.2 fF/um: q 15 um to the next latch, qf 10 um, internal nets 5 um} 1400 -480 0 0 0.15 0.15 {}
