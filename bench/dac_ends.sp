Threshold DAC range at the slicer input, codes 0, 128 and 255

* The dac bench steps all 256 codes and every line alone, about 300 CPU s a run. This
* deck gives its range row from the two end codes alone, about 3 CPU s a run, so that it
* can run on every mismatch sample at slow, where the range is binding. Circuit, source
* and nulling loop are the dac bench's: the bias cell with the other two DACs' reference
* stacks, one slicer's thr_dac and thr_adder, the lines behind the logic's output cell.
*
* The adder's load, slicer_ff, is left out. Its latches rest at their balance in this
* static test, and with them 1 or 2 of the 20 samples at slow found no operating point or
* stopped at a code edge (failure note on the DAC range at slow). At the adder's null the
* flip-flop draws only the master data pair's base currents: on the 20 samples at slow
* of commit 1c9d8c9 the range with and without it differed by at most 0.05 mV. The dac
* bench keeps it.

* SUPPLIES
* The run starts from an operating point. A supply ramp with uic, as in the dac bench,
* stopped on some samples at slow in the ramp.
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_cmos}

* BIAS AND THE OTHER TWO DACS
xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias
xmr1a idac1 idac1 mr1a 0 sg13_lv_nmos w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
xmr1b mr1a idac1 mr1b 0 sg13_lv_nmos w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
xmr1c mr1b idac1 mr1c 0 sg13_lv_nmos w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
xmr1d mr1c idac1 0 0 sg13_lv_nmos w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
xmr2a idac2 idac2 mr2a 0 sg13_lv_nmos w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
xmr2b mr2a idac2 mr2b 0 sg13_lv_nmos w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
xmr2c mr2b idac2 mr2c 0 sg13_lv_nmos w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u
xmr2d mr2c idac2 0 0 sg13_lv_nmos w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u

* LINES
* Code 0 until tmid, code 128 (the eight lower unary lines high) until tend, then code
* 255. Each line has its own source and edge, as in the dac bench.
.param tmid=40u tend=50u tedge={1 / 1073741824}
vu0 us0 0 pwl(0 0 {tmid} 0 {tmid + tedge} {vdd_cmos})
vu1 us1 0 pwl(0 0 {tmid} 0 {tmid + tedge} {vdd_cmos})
vu2 us2 0 pwl(0 0 {tmid} 0 {tmid + tedge} {vdd_cmos})
vu3 us3 0 pwl(0 0 {tmid} 0 {tmid + tedge} {vdd_cmos})
vu4 us4 0 pwl(0 0 {tmid} 0 {tmid + tedge} {vdd_cmos})
vu5 us5 0 pwl(0 0 {tmid} 0 {tmid + tedge} {vdd_cmos})
vu6 us6 0 pwl(0 0 {tmid} 0 {tmid + tedge} {vdd_cmos})
vu7 us7 0 pwl(0 0 {tmid} 0 {tmid + tedge} {vdd_cmos})
vu8 us8 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vu9 us9 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vu10 us10 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vu11 us11 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vu12 us12 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vu13 us13 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vu14 us14 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vb0 bs0 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vb1 bs1 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vb2 bs2 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
vb3 bs3 0 pwl(0 0 {tend} 0 {tend + tedge} {vdd_cmos})
* the logic's output cell and route
rlu0 us0 u0 1k
rlu1 us1 u1 1k
rlu2 us2 u2 1k
rlu3 us3 u3 1k
rlu4 us4 u4 1k
rlu5 us5 u5 1k
rlu6 us6 u6 1k
rlu7 us7 u7 1k
rlu8 us8 u8 1k
rlu9 us9 u9 1k
rlu10 us10 u10 1k
rlu11 us11 u11 1k
rlu12 us12 u12 1k
rlu13 us13 u13 1k
rlu14 us14 u14 1k
rlb0 bs0 b0 1k
rlb1 bs1 b1 1k
rlb2 bs2 b2 1k
rlb3 bs3 b3 1k

* THRESHOLD PATH
xdac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 refp refn idac0 vcc vdd 0 thr_dac
xadd inp inn refp refn outp outn vtail vcc 0 thr_adder

* SIGNAL SOURCE
* As in the dac bench: the CTLE output through its own 90 ohm rppd loads, the drive
* following v(refp,refn), and a slow integrator that nulls the adder output from 4 us on,
* so that once a code has settled v(inp,inn) is its threshold.
vcm cm 0 {vdd - 0.4}
bnull 0 null i=0.2m * min(max(time - 4u, 0) / 1u, 1) * (v(outn) - v(outp))
cnull null 0 1p
rnull null 0 1g
bdrive drive 0 v=v(refp) - v(refn) + 0.05 * tanh(v(null) / 0.05)
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
xrsp sp inp 0 rppd w=8u l=2.5u m=1 b=0
xrsn sn inn 0 rppd w=8u l=2.5u m=1 b=0

* as in the dac bench (failure note on the DAC bench's start at fast); KLU stopped some
* samples that the default solver runs
.options method=gear trtol=20 rshunt=1e12

.control
tran 7.62939453125u 60u 0 1.9073486328125u
let vin = (v(inp) - v(inn)) * 1000
let span = (v(refp) - v(refn)) * 1000
* Each code is read 0.1 us before the next edge. The readings 5 us earlier show that the
* nulling loop has settled (settle_uv, the larger change of the two end codes).
meas tran th0 find vin at=39.9u
meas tran th0_early find vin at=35u
meas tran th128 find vin at=49.9u
meas tran th255 find vin at=59.9u
meas tran th255_early find vin at=55u
meas tran span0 find span at=39.9u
meas tran span255 find span at=59.9u
* the bandgap and the V_BG/R converter, which set the LSB
meas tran vbg_v find v(xbias.vbg) at=39.9u
meas tran vr_v find v(xbias.vr) at=39.9u
let ends = vector(2)
let ends[0] = -th0
let ends[1] = th255
let range_mv = minimum(ends)
let lsb_mv = (th255 - th0) / 255
let mid_mv = (th0 + th255) / 2
let settle_uv = max(abs(th0 - th0_early), abs(th255 - th255_early)) * 1000
print range_mv lsb_mv mid_mv settle_uv
.endc
.end
