.subckt slicer inp inn ckp ckn qp qn
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3
+ idac vtail vcc vdd gnd
xdac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 refp refn idac vcc vdd gnd thr_dac
xadder inp inn refp refn dp dn vtail vcc gnd thr_adder
xff dp dn ckp ckn qp qn vtail vcc gnd slicer_ff
.ends slicer
