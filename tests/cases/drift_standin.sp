* The CTLE is a transconductance gm0 * (1 + gain_tc * temper / 100) into 91 ohm, followed
* by a low-pass whose series resistor rises by load_tc per kelvin, so the hot pulse widens
* and arrives later. With load_tc = 0 the pulse only scales, and the drift from 0 to
* 100 C is exactly gain_tc.
.subckt bias vtail ctap idac0 idac1 idac2 vcc vdd gnd
vtail vtail gnd 0.56
bctap ctap gnd v = v(vcc) - 0.6
iidac0 vcc idac0 40u
iidac1 vcc idac1 40u
iidac2 vcc idac2 40u
.ends

.subckt lvl_up in out outb vcc vdd gnd
bout out gnd v = v(vcc) * (v(in) > 0.6)
boutb outb gnd v = v(vcc) * (v(in) <= 0.6)
.ends

.subckt rx_term rxp rxn ctap trim_hv trim_hvb vcc gnd
rp rxp ctap 50
rn rxn ctap 50
.ends

.subckt ctle inp inn outp outn code1_hv code0_hv vtail vcc gnd
bp ip gnd i = 4.4m - {gm0} * (1 + {gain_tc} * temper / 100) * (v(inp) - v(inn)) / 2
bn in gnd i = 4.4m + {gm0} * (1 + {gain_tc} * temper / 100) * (v(inp) - v(inn)) / 2
rlp vcc ip 91
rln vcc in 91
rsp ip outp 20 tc1={load_tc}
rsn in outn 20 tc1={load_tc}
cp outp gnd 300f
cn outn gnd 300f
.ends

.subckt thr_dac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3
+ refp refn idac vcc vdd gnd
rp refp vcc 10k
rn refn vcc 10k
ridac idac gnd 15k
.ends

.subckt thr_adder inp inn refp refn outp outn vtail vcc gnd
rp outp vcc 1k
rn outn vcc 1k
.ends

.subckt slicer_ff dp dn ckp ckn qp qn vtail vcc gnd
rp dp vcc 1k
rn dn vcc 1k
rqp qp vcc 1k
rqn qn vcc 1k
rck ckp ckn 1k
.ends
