* The CTLE is a transconductance gm0 * (1 + tc * temper / 100) into 91 ohm, followed by a
* low-pass whose series resistor rises by load_tc per kelvin, so the hot pulse widens and
* arrives later. The gain coefficient follows the code on the bank pins, tc = gain_tc +
* code_tc * (code - 2), so code 2 drifts by gain_tc and codes 1 and 3 lie either side.
* With load_tc = 0 the pulse only scales, and the drift from 0 to 100 C at each code is
* exactly its tc. ibias is the standing current of each side.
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
bcode code gnd v = 2 * (v(code1_hv) > v(vcc) / 2) + (v(code0_hv) > v(vcc) / 2)
rcode code gnd 1meg
bp ip gnd i = {ibias} - {gm0} * (1 + ({gain_tc} + {code_tc} * (v(code) - 2)) * temper / 100) * (v(inp) - v(inn)) / 2
bn in gnd i = {ibias} + {gm0} * (1 + ({gain_tc} + {code_tc} * (v(code) - 2)) * temper / 100) * (v(inp) - v(inn)) / 2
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
