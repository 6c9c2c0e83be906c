* Behavioural cells for the trim bench. The chain from the CTLE output to the decision
* has unity gain up to the flip-flop, whose input-referred offset is offset + drift *
* (device temperature - 27 C) in volts. The device temperature is the circuit's plus the dtemp of the
* npn13G2 stand-in, so a temperature offset set by alterparam reaches it as it reaches
* the kit's devices. Unused kit names are defined so that alterparam finds them.

.subckt npn13g2 c b e bn dtemp=0 Nx=1
vtemp c b {dtemp}
.ends
.subckt sg13_lv_nmos d g s b trise=0 w=1u l=1u ng=1 m=1
.ends
.subckt sg13_lv_pmos d g s b trise=0 w=1u l=1u ng=1 m=1
.ends
.subckt sg13_hv_nmos d g s b trise=0 w=1u l=1u ng=1 m=1
.ends
.subckt sg13_hv_pmos d g s b trise=0 w=1u l=1u ng=1 m=1
.ends
.subckt rppd 1 2 bn w=1u l=1u m=1 b=0 trise=0
r1 1 2 {260 * l / w}
.ends
.subckt rsil 1 2 bn w=1u l=1u m=1 b=0 trise=0
r1 1 2 {7 * l / w}
.ends
.subckt rhigh 1 2 bn w=1u l=1u m=1 b=0 trise=0
r1 1 2 {1360 * l / w}
.ends
xkit1 kit_d kit_g 0 0 sg13_lv_nmos
xkit2 kit_d kit_g 0 0 sg13_lv_pmos
xkit3 kit_d kit_g 0 0 sg13_hv_nmos
xkit4 kit_d kit_g 0 0 sg13_hv_pmos
xkit5 kit_d 0 0 rppd
xkit6 kit_d 0 0 rsil
xkit7 kit_d 0 0 rhigh
rkit kit_g 0 1k

.subckt bias vtail ctap idac0 idac1 idac2 vcc vdd gnd
vtail vtail gnd 0.56
bctap ctap gnd v = v(vcc) - 0.6
iidac0 vcc idac0 40u
iidac1 vcc idac1 40u
iidac2 vcc idac2 40u
.ends

.subckt lvl_up in out outb vcc vdd gnd
bout out gnd v = v(in) > 0.6 ? v(vcc) : 0
boutb outb gnd v = v(in) > 0.6 ? 0 : v(vcc)
.ends

* 44 ohm a side to the centre tap; the short is left out, as it only lowers the gain from
* the transmitter, which the bench measures
.subckt rx_term rxp rxn ctap trim_hv trim_hvb vcc gnd
r1 rxp ctap 44
r2 rxn ctap 44
.ends

* unity gain, with ctle_offset (V) at its output
.subckt ctle inp inn outp outn code1_hv code0_hv vtail vcc gnd
bop outp gnd v = v(vcc) - 0.4 + (v(inp) - v(inn) + {ctle_offset}) / 2
bon outn gnd v = v(vcc) - 0.4 - (v(inp) - v(inn) + {ctle_offset}) / 2
.ends

* threshold lsb * (code - 127.5), as thr_decode drives the lines
.subckt thr_dac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3
+ refp refn idac vcc vdd gnd
bunary unary gnd v = 16 * ((v(u0) > 0.6) + (v(u1) > 0.6) + (v(u2) > 0.6) + (v(u3) > 0.6)
+ + (v(u4) > 0.6) + (v(u5) > 0.6) + (v(u6) > 0.6) + (v(u7) > 0.6) + (v(u8) > 0.6)
+ + (v(u9) > 0.6) + (v(u10) > 0.6) + (v(u11) > 0.6) + (v(u12) > 0.6) + (v(u13) > 0.6)
+ + (v(u14) > 0.6))
bbinary binary gnd v = (v(b0) > 0.6) + 2 * (v(b1) > 0.6) + 4 * (v(b2) > 0.6) + 8 * (v(b3) > 0.6)
brefp refp gnd v = v(vcc) - 0.4 + (v(unary) + v(binary) - 127.5) * {lsb} / 2
brefn refn gnd v = v(vcc) - 0.4 - (v(unary) + v(binary) - 127.5) * {lsb} / 2
ridac idac gnd 15k
.ends

.subckt thr_adder inp inn refp refn outp outn vtail vcc gnd
bx x gnd v = v(inp) - v(inn) - v(refp) + v(refn)
bop outp gnd v = v(vcc) - 0.2 + v(x) / 2
bon outn gnd v = v(vcc) - 0.2 - v(x) / 2
.ends

* The master follows the decision while ckp is low and keeps it while ckp is high, and the
* slave passes it on while ckp is high, so the output read after a rising edge holds the
* input of that edge. The decision adds the hysteresis towards the slave's last output,
* so that the flip after ones lies hysteresis below the flip without it and the flip
* after zeros as far above.
.subckt slicer_ff dp dn ckp ckn qp qn vtail vcc gnd
xtemp t 0 0 0 npn13g2
bx x gnd v = 0.2 * tanh((v(dp) - v(dn) + {offset} + {drift} * (temper + v(t) - 27)
+ + {hysteresis} * v(slave) / 0.2) / 1e-5)
bmaster gnd master i = v(ckp) - v(ckn) < 0 ? (v(x) - v(master)) / 2k : 0
cmaster master gnd 1f
rmaster master gnd 1e12
bslave gnd slave i = v(ckp) - v(ckn) > 0 ? (v(master) - v(slave)) / 2k : 0
cslave slave gnd 1f
rslave slave gnd 1e12
bqp qp gnd v = v(vcc) - 0.2 + v(slave) / 2
bqn qn gnd v = v(vcc) - 0.2 - v(slave) / 2
.ends

.subckt clk_rx ckp ckn ctap ckdp ckdn cklp ckln vtail vcc gnd
r1 ckp ctap 50
r2 ckn ctap 50
bdp ckdp gnd v = v(vcc) - 0.15 + (v(ckp) - v(ckn)) / 2
bdn ckdn gnd v = v(vcc) - 0.15 - (v(ckp) - v(ckn)) / 2
rl1 cklp gnd 1k
rl2 ckln gnd 1k
.ends

.subckt demux2 dp dn ckp ckn ap an bp bn vtail vcc gnd nt=12
r1 dp vcc 10k
r2 dn vcc 10k
r3 ap vcc 1k
r4 an vcc 1k
r5 bp vcc 1k
r6 bn vcc 1k
.ends
