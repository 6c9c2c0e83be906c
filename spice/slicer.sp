.subckt slicer inp inn ckp ckn qp qn
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3
+ idac vtail vcc vdd gnd
xdac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 refp refn idac vcc vdd gnd thr_dac
xadder inp inn refp refn dp dn vtail vcc gnd thr_adder
xff dp dn ckp ckn qp qn vtail vcc gnd slicer_ff
xroutes dp dn ckp ckn qp qn gnd slicer_ff_routes
.ends slicer

* Routes between slicer_ff and its neighbours, at 0.2 fF per um. They stay out of the
* cell, so that its extraction replaces only its own wiring. A bench that places
* slicer_ff alone places these beside it, and the level-one demux2 on qp and qn.
.subckt slicer_ff_routes dp dn ckp ckn qp qn gnd
* 20 um from thr_adder
cwdp dp gnd 4f
cwdn dn gnd 4f
* 20 um stub from the clock trunk
cwckp ckp gnd 4f
cwckn ckn gnd 4f
* 95 um to the level-one demux2
cwqp qp gnd 19f
cwqn qn gnd 19f
.ends slicer_ff_routes
