v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -900 0 0 {name=p1 lab=ckp}
C {devices/lab_pin.sym} -1000 -900 2 0 {name=l2 sig_type=std_logic lab=ckp}
C {devices/ipin.sym} -1000 -860 0 0 {name=p3 lab=ckn}
C {devices/lab_pin.sym} -1000 -860 2 0 {name=l4 sig_type=std_logic lab=ckn}
C {devices/ipin.sym} -1000 -820 0 0 {name=p5 lab=ctap}
C {devices/lab_pin.sym} -1000 -820 2 0 {name=l6 sig_type=std_logic lab=ctap}
C {devices/opin.sym} -1000 -780 0 0 {name=p7 lab=ckdp}
C {devices/lab_pin.sym} -1000 -780 2 0 {name=l8 sig_type=std_logic lab=ckdp}
C {devices/opin.sym} -1000 -740 0 0 {name=p9 lab=ckdn}
C {devices/lab_pin.sym} -1000 -740 2 0 {name=l10 sig_type=std_logic lab=ckdn}
C {devices/opin.sym} -1000 -700 0 0 {name=p11 lab=cklp}
C {devices/lab_pin.sym} -1000 -700 2 0 {name=l12 sig_type=std_logic lab=cklp}
C {devices/opin.sym} -1000 -660 0 0 {name=p13 lab=ckln}
C {devices/lab_pin.sym} -1000 -660 2 0 {name=l14 sig_type=std_logic lab=ckln}
C {devices/ipin.sym} -1000 -620 0 0 {name=p15 lab=vtail}
C {devices/lab_pin.sym} -1000 -620 2 0 {name=l16 sig_type=std_logic lab=vtail}
C {devices/iopin.sym} -1000 -580 0 0 {name=p17 lab=vcc}
C {devices/lab_pin.sym} -1000 -580 2 0 {name=l18 sig_type=std_logic lab=vcc}
C {devices/iopin.sym} -1000 -540 0 0 {name=p19 lab=gnd}
C {devices/lab_pin.sym} -1000 -540 2 0 {name=l20 sig_type=std_logic lab=gnd}
T {TERMINATION} -800 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} -800 -800 0 0 {name=RT1 w=2u l=13.07u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 -830 0 0 {name=l21 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} -800 -770 0 0 {name=l22 sig_type=std_logic lab=ct}
T {50 Ω: matches the 50 Ω clock source} -740 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} -500 -800 0 0 {name=RT2 w=2u l=13.07u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 -830 0 0 {name=l23 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} -500 -770 0 0 {name=l24 sig_type=std_logic lab=ct}
T {50 Ω: as RT1} -440 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -800 -620 0 0 {name=CT model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -650 0 0 {name=l25 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} -800 -590 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {1.9 pF: 5 Ω at 16 GHz for the common mode} -740 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -500 -620 0 0 {name=RC w=1u l=1.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 -650 0 0 {name=l27 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} -500 -590 0 0 {name=l28 sig_type=std_logic lab=ct}
T {500 Ω: keeps clock ripple off the ctap line
shared with rx_term} -440 -640 0 0 0.15 0.15 {}
T {BUFFER} -100 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 -850 0 0 {name=R1 w=4u l=0.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -880 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -100 -820 0 0 {name=l30 sig_type=std_logic lab=ckdp}
T {56 Ω: 0.28 V at 5 mA into three slicer_ff clock
inputs and 60 fF} -40 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -850 0 0 {name=R2 w=4u l=0.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -880 0 0 {name=l31 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 -820 0 0 {name=l32 sig_type=std_logic lab=ckdn}
T {56 Ω: as R1} 260 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -100 -680 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} -80 -710 2 0 {name=l33 sig_type=std_logic lab=ckdn}
C {devices/lab_pin.sym} -120 -680 0 0 {name=l34 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} -80 -650 2 0 {name=l35 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -80 -680 2 0 {name=l36 sig_type=std_logic lab=gnd}
T {Nx=3: 5 mA tail} -40 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -680 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 220 -710 2 0 {name=l37 sig_type=std_logic lab=ckdp}
C {devices/lab_pin.sym} 180 -680 0 0 {name=l38 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 220 -650 2 0 {name=l39 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 220 -680 2 0 {name=l40 sig_type=std_logic lab=gnd}
T {Nx=3: as Q1} 260 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -100 -560 0 0 {name=RE w=4u l=0.96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -590 0 0 {name=l41 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -100 -530 0 0 {name=l42 sig_type=std_logic lab=et}
T {80 Ω: holds MT under 1.32 V} -40 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -440 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=50 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -80 -470 2 0 {name=l43 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} -120 -440 0 0 {name=l44 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} -80 -410 2 0 {name=l45 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -80 -440 2 0 {name=l46 sig_type=std_logic lab=gnd}
T {m=50: 5 mA} -40 -460 0 0 0.15 0.15 {}
T {CLOCK-LEVEL FOLLOWERS} 500 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 500 -850 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 520 -880 2 0 {name=l47 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 -850 0 0 {name=l48 sig_type=std_logic lab=ckdp}
C {devices/lab_pin.sym} 520 -820 2 0 {name=l49 sig_type=std_logic lab=cklp}
C {devices/lab_pin.sym} 520 -850 2 0 {name=l50 sig_type=std_logic lab=gnd}
T {Nx=2: 1.2 mA follower into two div2 clock pairs} 560 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 -850 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 820 -880 2 0 {name=l51 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 780 -850 0 0 {name=l52 sig_type=std_logic lab=ckdn}
C {devices/lab_pin.sym} 820 -820 2 0 {name=l53 sig_type=std_logic lab=ckln}
C {devices/lab_pin.sym} 820 -850 2 0 {name=l54 sig_type=std_logic lab=gnd}
T {Nx=2: as Q3} 860 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -700 0 0 {name=RF1 w=2u l=3.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -730 0 0 {name=l55 sig_type=std_logic lab=cklp}
C {devices/lab_pin.sym} 500 -670 0 0 {name=l56 sig_type=std_logic lab=f1}
T {500 Ω: holds MF1 under 1.32 V} 560 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -700 0 0 {name=RF2 w=2u l=3.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l57 sig_type=std_logic lab=ckln}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l58 sig_type=std_logic lab=f2}
T {500 Ω: as RF1} 860 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -580 0 0 {name=MF1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -610 2 0 {name=l59 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 480 -580 0 0 {name=l60 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 520 -550 2 0 {name=l61 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 520 -580 2 0 {name=l62 sig_type=std_logic lab=gnd}
T {m=12: 1.2 mA slews the div2 clock load on
falling edges} 560 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -580 0 0 {name=MF2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -610 2 0 {name=l63 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 780 -580 0 0 {name=l64 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 820 -550 2 0 {name=l65 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 -580 2 0 {name=l66 sig_type=std_logic lab=gnd}
T {m=12: as MF1} 860 -600 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} -100 -300 0 0 0.3 0.3 {}
T {Floor plan: clk_rx beside the middle slicer, an equal-length trunk and three 80 µm branches to the slicer_ff
clock inputs, div2 60 µm away; 0.2 fF per µm.} -100 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -100 -170 0 0 {name=CW1 gnd=gnd value=10f m=1}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l67 sig_type=std_logic lab=ckp}
T {50 µm from the pad} -80 -150 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 100 -170 0 0 {name=CW2 gnd=gnd value=10f m=1}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l68 sig_type=std_logic lab=ckn}
C {devices/parax_cap.sym} 300 -170 0 0 {name=CW3 gnd=gnd value=60f m=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l69 sig_type=std_logic lab=ckdp}
T {300 µm: trunk and three equal branches} 320 -150 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 500 -170 0 0 {name=CW4 gnd=gnd value=60f m=1}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l70 sig_type=std_logic lab=ckdn}
C {devices/parax_cap.sym} 700 -170 0 0 {name=CW5 gnd=gnd value=12f m=1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l71 sig_type=std_logic lab=cklp}
T {60 µm to div2} 720 -150 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 -170 0 0 {name=CW6 gnd=gnd value=12f m=1}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l72 sig_type=std_logic lab=ckln}
C {devices/parax_cap.sym} 1100 -170 0 0 {name=CW7 gnd=gnd value=3f m=1}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l73 sig_type=std_logic lab=e}
T {15 µm} 1120 -150 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1300 -170 0 0 {name=CW8 gnd=gnd value=4f m=1}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=l74 sig_type=std_logic lab=ct}
T {20 µm} 1320 -150 0 0 0.15 0.15 {}
