.subckt slicer inp inn ckp ckn qp qn d0 d1 d2 d3 d4 d5 d6 d7 idac vtail vcc vdd gnd
xdac d0 d1 d2 d3 d4 d5 d6 d7 refp refn idac vcc vdd gnd thr_dac
xadder inp inn refp refn dp dn vtail vcc gnd thr_adder
xff dp dn ckp ckn qp qn vtail vcc gnd slicer_ff
.ends slicer
