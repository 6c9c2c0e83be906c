* rx_slice: the receiver slice

.subckt rx_slice rxp rxn ckp ckn
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 ck4
+ dac0_u0 dac0_u1 dac0_u2 dac0_u3 dac0_u4 dac0_u5 dac0_u6 dac0_u7 dac0_u8 dac0_u9 dac0_u10 dac0_u11 dac0_u12 dac0_u13 dac0_u14
+ dac0_b0 dac0_b1 dac0_b2 dac0_b3
+ dac1_u0 dac1_u1 dac1_u2 dac1_u3 dac1_u4 dac1_u5 dac1_u6 dac1_u7 dac1_u8 dac1_u9 dac1_u10 dac1_u11 dac1_u12 dac1_u13 dac1_u14
+ dac1_b0 dac1_b1 dac1_b2 dac1_b3
+ dac2_u0 dac2_u1 dac2_u2 dac2_u3 dac2_u4 dac2_u5 dac2_u6 dac2_u7 dac2_u8 dac2_u9 dac2_u10 dac2_u11 dac2_u12 dac2_u13 dac2_u14
+ dac2_b0 dac2_b1 dac2_b2 dac2_b3
+ ctle_code0 ctle_code1 trim_short vcc vdd gnd

* BIAS AND CONTROLS
xbias vtail ctap idac0 idac1 idac2 vcc vdd gnd bias
xcode0 ctle_code0 code0_hv code0_hvb vcc vdd gnd lvl_up
xcode1 ctle_code1 code1_hv code1_hvb vcc vdd gnd lvl_up
xtrim trim_short trim_hv trim_hvb vcc vdd gnd lvl_up

* FRONT END
xterm rxp rxn ctap trim_hv trim_hvb vcc gnd rx_term
xctle rxp rxn eqp eqn code1_hv code0_hv vtail vcc gnd ctle

* SLICERS
xs0 eqp eqn ckdp ckdn s0p s0n
+ dac0_u0 dac0_u1 dac0_u2 dac0_u3 dac0_u4 dac0_u5 dac0_u6 dac0_u7 dac0_u8 dac0_u9 dac0_u10 dac0_u11 dac0_u12 dac0_u13 dac0_u14
+ dac0_b0 dac0_b1 dac0_b2 dac0_b3
+ idac0 vtail vcc vdd gnd slicer
xs1 eqp eqn ckdp ckdn s1p s1n
+ dac1_u0 dac1_u1 dac1_u2 dac1_u3 dac1_u4 dac1_u5 dac1_u6 dac1_u7 dac1_u8 dac1_u9 dac1_u10 dac1_u11 dac1_u12 dac1_u13 dac1_u14
+ dac1_b0 dac1_b1 dac1_b2 dac1_b3
+ idac1 vtail vcc vdd gnd slicer
xs2 eqp eqn ckdp ckdn s2p s2n
+ dac2_u0 dac2_u1 dac2_u2 dac2_u3 dac2_u4 dac2_u5 dac2_u6 dac2_u7 dac2_u8 dac2_u9 dac2_u10 dac2_u11 dac2_u12 dac2_u13 dac2_u14
+ dac2_b0 dac2_b1 dac2_b2 dac2_b3
+ idac2 vtail vcc vdd gnd slicer

* CLOCKS
* The first divider runs on the falling 16 GHz edge and the second on the falling
* 8 GHz edge, so each level samples its data mid-bit.
xclk ckp ckn ctap ckdp ckdn cklp ckln vtail vcc gnd clk_rx
xdiv8 ckln cklp c8p c8n c8fp c8fn vtail vcc gnd div2 nt=25 nef=20 wire_q=0 wire_qf=250
xdiv4 c8fn c8fp c4p c4n c4fp c4fn vtail vcc gnd div2 nt=15 nef=20 wire_q=60 wire_qf=300

* LEVEL ONE
xl1_0 s0p s0n c8fp c8fn a0p a0n b0p b0n vtail vcc gnd demux2 nt=12
xl1_1 s1p s1n c8fp c8fn a1p a1n b1p b1n vtail vcc gnd demux2 nt=12
xl1_2 s2p s2n c8fp c8fn a2p a2n b2p b2n vtail vcc gnd demux2 nt=12

* LEVEL TWO
xl2a_0 a0p a0n c4fp c4fn aa0p aa0n ab0p ab0n vtail vcc gnd demux2 nt=6
xl2b_0 b0p b0n c4fp c4fn ba0p ba0n bb0p bb0n vtail vcc gnd demux2 nt=6
xl2a_1 a1p a1n c4fp c4fn aa1p aa1n ab1p ab1n vtail vcc gnd demux2 nt=6
xl2b_1 b1p b1n c4fp c4fn ba1p ba1n bb1p bb1n vtail vcc gnd demux2 nt=6
xl2a_2 a2p a2n c4fp c4fn aa2p aa2n ab2p ab2n vtail vcc gnd demux2 nt=6
xl2b_2 b2p b2n c4fp c4fn ba2p ba2n bb2p bb2n vtail vcc gnd demux2 nt=6

* OUTPUT LINES
* In time order: L2 of A master-slave-master, L2 of B master-slave-master, then the
* two master-slave outputs.
xo0 aa0p aa0n out0 vtail vcc vdd gnd cml2cmos
xo1 ba0p ba0n out1 vtail vcc vdd gnd cml2cmos
xo2 ab0p ab0n out2 vtail vcc vdd gnd cml2cmos
xo3 bb0p bb0n out3 vtail vcc vdd gnd cml2cmos
xo4 aa1p aa1n out4 vtail vcc vdd gnd cml2cmos
xo5 ba1p ba1n out5 vtail vcc vdd gnd cml2cmos
xo6 ab1p ab1n out6 vtail vcc vdd gnd cml2cmos
xo7 bb1p bb1n out7 vtail vcc vdd gnd cml2cmos
xo8 aa2p aa2n out8 vtail vcc vdd gnd cml2cmos
xo9 ba2p ba2n out9 vtail vcc vdd gnd cml2cmos
xo10 ab2p ab2n out10 vtail vcc vdd gnd cml2cmos
xo11 bb2p bb2n out11 vtail vcc vdd gnd cml2cmos
* The level-two outputs change as c4f rises. The divider's q output leads c4f by a
* quarter period, which covers the longer delay of ck4_drv, so ck4 rises just after
* the lines change.
xck4 c4p c4n ck4 vtail vcc vdd gnd ck4_drv

.ends rx_slice
