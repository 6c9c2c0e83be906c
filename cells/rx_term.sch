v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=rxp}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=rxn}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=ctap}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=trim_hv}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=trim_hvb}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=gnd}
T {TERMINATION} -100 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=R1 w=4u l=23.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l8 sig_type=std_logic lab=rxp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l9 sig_type=std_logic lab=mid}
T {44 ohm, w=4u: keeps the return loss at +40% rsil with the 150 fF pad. About 5 fF to substrate} 20 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 -60 0 0 {name=R2 w=4u l=23.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l10 sig_type=std_logic lab=rxn}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l11 sig_type=std_logic lab=mid}
T {44 ohm, same as R1} 20 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=R3 w=1u l=1.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 110 0 0 {name=l13 sig_type=std_logic lab=ctap}
T {500 ohm: keeps clk_rx common mode off the shared ctap line} 20 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 250 0 0 {name=l15 sig_type=std_logic lab=gnd}
T {1.35 pF: centre tap decoupling, 240 MHz corner with R3} 20 210 0 0 0.15 0.15 {}
T {OFFSET TRIM SHORT} 700 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=28u l=0.4u ng=7 m=1 as=5.92p ad=5.92p ps=34.96u pd=34.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l16 sig_type=std_logic lab=rxn}
C {devices/lab_pin.sym} 680 -200 2 0 {name=l17 sig_type=std_logic lab=trim_hvb}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l18 sig_type=std_logic lab=rxp}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l19 sig_type=std_logic lab=vcc}
T {hv: pads at vcc - 0.6 V. w=28u l=0.4u: 320 ohm typical, 10 fF a pad node when off. ng=7 keeps both sides equal} 740 -210 0 0 0.15 0.15 {}
T {WIRE} 1100 0 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1100 80 0 0 {name=Cw1 gnd=gnd value=5f m=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l20 sig_type=std_logic lab=rxp}
T {pad to termination, 25 um} 1115 85 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1100 140 0 0 {name=Cw2 gnd=gnd value=5f m=1}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l21 sig_type=std_logic lab=rxn}
T {pad to termination, 25 um} 1115 145 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1100 200 0 0 {name=Cw3 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l22 sig_type=std_logic lab=mid}
T {centre node, 20 um} 1115 205 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1100 260 0 0 {name=Cw4 gnd=gnd value=40f m=1}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l23 sig_type=std_logic lab=ctap}
T {ctap from bias, 200 um} 1115 265 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1500 80 0 0 {name=Cw5 gnd=gnd value=20f m=1}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l24 sig_type=std_logic lab=trim_hv}
T {from lvl_up, 100 um} 1515 85 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1500 140 0 0 {name=Cw6 gnd=gnd value=20f m=1}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l25 sig_type=std_logic lab=trim_hvb}
T {from lvl_up, 100 um} 1515 145 0 0 0.15 0.15 {}
