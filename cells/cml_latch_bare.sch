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
C {devices/ipin.sym} -700 -360 0 0 {name=p6 lab=vtail}
C {devices/iopin.sym} -700 -330 0 0 {name=p7 lab=vcc}
C {devices/iopin.sym} -700 -300 0 0 {name=p8 lab=gnd}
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
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l86 lab=qp}
C {devices/parax_cap.sym} 1400 -410 0 0 {name=Cw1 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l88 lab=qn}
C {devices/parax_cap.sym} 1480 -410 0 0 {name=Cw2 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l94 lab=e1}
C {devices/parax_cap.sym} 1720 -410 0 0 {name=Cw5 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1800 -420 0 0 {name=l96 lab=e2}
C {devices/parax_cap.sym} 1800 -410 0 0 {name=Cw6 gnd=gnd value=1f m=1}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l98 lab=t}
C {devices/parax_cap.sym} 1880 -410 0 0 {name=Cw7 gnd=gnd value=1f m=1}
T {Wire estimate at 0.2 fF/um: q 15 um to the next latch, internal nets 5 um} 1400 -480 0 0 0.15 0.15 {}
