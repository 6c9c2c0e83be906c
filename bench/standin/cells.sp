* Behavioural stand-ins for the leaf cells, for bringing up the lane bench only.
* Same names and ports as the cells; never included in a sign-off deck.

.subckt bias vtail ctap idac0 idac1 idac2 vcc vdd gnd
vtail vtail gnd 0.56
bctap ctap gnd v = v(vcc) - 0.6
iidac0 vcc idac0 40u
iidac1 vcc idac1 40u
iidac2 vcc idac2 40u
.ends

.subckt lvl_up in out outb vcc vdd gnd
bout out gnd v = v(vcc) * (0.5 + 0.5 * tanh((v(in) - 0.6) / 0.05))
boutb outb gnd v = v(vcc) - v(out)
.ends

.subckt rx_term rxp rxn ctap trim_hv trim_hvb vcc gnd
rp rxp mid 44
rn rxn mid 44
rmid mid ctap 100
cmid mid gnd 2p
.ends

* shelf from a divider with its zero near 2 GHz, then a gm stage into 100 ohm and 120 fF
.subckt ctle inp inn outp outn code1_hv code0_hv vtail vcc gnd
r1p inp xp 200
c1p inp xp 0.5p
r2p xp cmp 200
r1n inn xn 200
c1n inn xn 0.5p
r2n xn cmp 200
rcm cmp gnd 1meg
bdiff d gnd v = 2.1 * (v(xp) - v(xn))
rd d dl 100
cd dl gnd 120f
bop outp gnd v = v(vcc) - 0.4 + 0.4 * tanh(v(dl) / 0.8)
bon outn gnd v = v(vcc) - 0.4 - 0.4 * tanh(v(dl) / 0.8)
.ends

.subckt thr_adder inp inn refp refn outp outn vtail vcc gnd
bx x gnd v = 0.3 * tanh((v(inp) - v(inn) - v(refp) + v(refn)) / 0.15)
rx x xl 100
cx xl gnd 50f
bop outp gnd v = v(vcc) - 0.2 + v(xl) / 2
bon outn gnd v = v(vcc) - 0.2 - v(xl) / 2
.ends

.subckt thr_dac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 refp refn idac vcc vdd gnd
bunary unary gnd v = (v(u0) > 0.6) + (v(u1) > 0.6) + (v(u2) > 0.6) + (v(u3) > 0.6) + (v(u4) > 0.6)
+ + (v(u5) > 0.6) + (v(u6) > 0.6) + (v(u7) > 0.6) + (v(u8) > 0.6) + (v(u9) > 0.6)
+ + (v(u10) > 0.6) + (v(u11) > 0.6) + (v(u12) > 0.6) + (v(u13) > 0.6) + (v(u14) > 0.6)
bcode code gnd v = 16 * v(unary) + (v(b0) > 0.6) + 2 * (v(b1) > 0.6) + 4 * (v(b2) > 0.6) + 8 * (v(b3) > 0.6)
brefp refp gnd v = v(vcc) - 0.4 + (v(code) - 127.5) * 1.2m
brefn refn gnd v = v(vcc) - 0.4 - (v(code) - 127.5) * 1.2m
ridac idac gnd 15k
.ends

* latch: transparent while sel is high, regenerates while it is low
.subckt latch_core dp dn sel x gnd
bx gnd x i = (v(sel) * 0.3 * tanh((v(dp) - v(dn)) / 0.03)
+ + (1 - v(sel)) * 0.3 * tanh((v(x) + 1m) / 0.02) - v(x)) / 1k
cx x gnd 4f
.ends

.subckt slicer_ff dp dn ckp ckn qp qn vtail vcc gnd
bsm sm gnd v = 0.5 - 0.5 * tanh((v(ckp) - v(ckn)) / 0.03)
bss ss gnd v = 1 - v(sm)
xm dp dn sm m gnd latch_core
bmp mp gnd v = v(m) / 2
bmn mn gnd v = -v(m) / 2
xs mp mn ss s gnd latch_core
bqp qp gnd v = v(vcc) - 0.15 + v(s) / 2
bqn qn gnd v = v(vcc) - 0.15 - v(s) / 2
.ends

.subckt cml_latch dp dn ckp ckn qp qn qfp qfn vtail vcc gnd nt=12 nef=1
bsel sel gnd v = 0.5 + 0.5 * tanh((v(ckp) - v(ckn)) / 0.03)
xl dp dn sel x gnd latch_core
bqp qp gnd v = v(vcc) - 0.15 + v(x) / 2
bqn qn gnd v = v(vcc) - 0.15 - v(x) / 2
bqfp qfp gnd v = v(qp) - 0.9
bqfn qfn gnd v = v(qn) - 0.9
.ends

.subckt cml_latch_bare dp dn ckp ckn qp qn vtail vcc gnd nt=12
bsel sel gnd v = 0.5 + 0.5 * tanh((v(ckp) - v(ckn)) / 0.03)
xl dp dn sel x gnd latch_core
bqp qp gnd v = v(vcc) - 0.15 + v(x) / 2
bqn qn gnd v = v(vcc) - 0.15 - v(x) / 2
.ends

.subckt clk_rx ckp ckn ctap ckdp ckdn cklp ckln vtail vcc gnd
rp ckp mid 50
rn ckn mid 50
rmid mid ctap 100
cmid mid gnd 2p
bx x gnd v = 0.3 * tanh((v(ckp) - v(ckn)) / 0.1)
rx x xl 100
cx xl gnd 30f
bdp ckdp gnd v = v(vcc) - 0.15 + v(xl) / 2
bdn ckdn gnd v = v(vcc) - 0.15 - v(xl) / 2
blp cklp gnd v = v(ckdp) - 0.9
bln ckln gnd v = v(ckdn) - 0.9
.ends

.subckt cml2cmos inp inn out vtail vcc vdd gnd
bx x gnd v = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn)) / 0.03))
rx x out 1k
cx out gnd 20f
.ends

.subckt ck4_drv inp inn ck4 vtail vcc vdd gnd
bx x gnd v = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn)) / 0.03))
rx x ck4 100
.ends
