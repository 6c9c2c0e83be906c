* Stand-in SPICE levels for bringing up the lane bench before the real levels exist.

.subckt slicer inp inn ckp ckn qp qn d0 d1 d2 d3 d4 d5 d6 d7 idac vtail vcc vdd gnd
xdac d0 d1 d2 d3 d4 d5 d6 d7 refp refn idac vcc vdd gnd thr_dac
xadd inp inn refp refn dp dn vtail vcc gnd thr_adder
xff dp dn ckp ckn qp qn vtail vcc gnd slicer_ff
.ends

* a: master-slave-master, b: master-slave
.subckt demux2 dp dn ckp ckn ap an bp bn vtail vcc gnd nt=12
xa1 dp dn ckn ckp a1p a1n a1fp a1fn vtail vcc gnd cml_latch nt=nt nef=1
xa2 a1p a1n ckp ckn a2p a2n a2fp a2fn vtail vcc gnd cml_latch nt=nt nef=1
xa3 a2p a2n ckn ckp ap an a3fp a3fn vtail vcc gnd cml_latch nt=nt nef=1
xb1 dp dn ckp ckn b1p b1n b1fp b1fn vtail vcc gnd cml_latch nt=nt nef=1
xb2 b1p b1n ckn ckp bp bn b2fp b2fn vtail vcc gnd cml_latch nt=nt nef=1
.ends

.subckt div2 ckp ckn qp qn qfp qfn vtail vcc gnd nt=25 nef=10
x1 qn qp ckn ckp mp mn mfp mfn vtail vcc gnd cml_latch nt=nt nef=1
x2 mp mn ckp ckn qp qn qfp qfn vtail vcc gnd cml_latch nt=nt nef=nef
.ends

.subckt div2_first ckp ckn qp qn qfp qfn vtail vcc gnd
x ckp ckn qp qn qfp qfn vtail vcc gnd div2 nt=25 nef=20
.ends
.subckt div2_second ckp ckn qp qn qfp qfn vtail vcc gnd
x ckp ckn qp qn qfp qfn vtail vcc gnd div2 nt=15 nef=20
.ends
.subckt demux2_first dp dn ckp ckn ap an bp bn vtail vcc gnd
x dp dn ckp ckn ap an bp bn vtail vcc gnd demux2 nt=12
.ends
.subckt demux2_second dp dn ckp ckn ap an bp bn vtail vcc gnd
x dp dn ckp ckn ap an bp bn vtail vcc gnd demux2 nt=6
.ends
