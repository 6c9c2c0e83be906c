.subckt bias vtail ctap idac0 idac1 idac2 vcc vdd gnd
vtail vtail gnd 0.56
bctap ctap gnd v = v(vcc) - 0.6
iidac0 vcc idac0 40u
iidac1 vcc idac1 40u
iidac2 vcc idac2 40u
.ends

* The threshold is polarity * lsb * (sum of the weights of the high lines - 127.5), and
* the test sets every weight as a global parameter, so each case has a known answer.
.subckt thr_dac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3
+ refp refn idac vcc vdd gnd
bunary unary gnd v = {unary0} * (v(u0) > 0.6) + {unary1} * (v(u1) > 0.6)
+ + {unary2} * (v(u2) > 0.6) + {unary3} * (v(u3) > 0.6) + {unary4} * (v(u4) > 0.6)
+ + {unary5} * (v(u5) > 0.6) + {unary6} * (v(u6) > 0.6) + {unary7} * (v(u7) > 0.6)
+ + {unary8} * (v(u8) > 0.6) + {unary9} * (v(u9) > 0.6) + {unary10} * (v(u10) > 0.6)
+ + {unary11} * (v(u11) > 0.6) + {unary12} * (v(u12) > 0.6) + {unary13} * (v(u13) > 0.6)
+ + {unary14} * (v(u14) > 0.6)
bbinary binary gnd v = (v(b0) > 0.6) + 2 * (v(b1) > 0.6) + 4 * (v(b2) > 0.6) + 8 * (v(b3) > 0.6)
brefp refp gnd v = v(vcc) - 0.4 + {polarity} * (v(unary) + v(binary) - 127.5) * {lsb} / 2
brefn refn gnd v = v(vcc) - 0.4 - {polarity} * (v(unary) + v(binary) - 127.5) * {lsb} / 2
ridac idac gnd 15k
.ends

.subckt thr_adder inp inn refp refn outp outn vtail vcc gnd
bx x gnd v = 0.3 * tanh((v(inp) - v(inn) - v(refp) + v(refn)) / 0.15)
bop outp gnd v = v(vcc) - 0.2 + v(x) / 2
bon outn gnd v = v(vcc) - 0.2 - v(x) / 2
.ends

.subckt slicer_ff dp dn ckp ckn qp qn vtail vcc gnd
rqp qp vcc 1k
rqn qn vcc 1k
.ends

.subckt rppd 1 2 bn w=1u l=1u m=1 b=0
r1 1 2 {260 * l / w}
.ends

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0
r1 d s 10k
.ends
