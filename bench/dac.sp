Threshold DAC referred to the slicer input, all 256 codes and every line alone

* SUPPLIES
* The run starts from zero with uic and the supplies ramp up in a microsecond, because at
* 100 C no operating point is found for some mismatch samples. A ramp over two slots
* stopped at 5 us with the time step too small in the slicer.
vcc vcc 0 pwl(0 0 {tramp} {vdd})
vdd vdd 0 pwl(0 0 {tramp} {vdd_cmos})

* BIAS AND THE OTHER TWO DACS
* idac1 and idac2 feed the DACs of the other two slicers. Each is loaded by the only DC
* path of a thr_dac input, its reference stack, as in cells/thr_dac.sch. The rest of
* those DACs carries no signal here, and it took half the CPU time of every Newton
* iteration. The bias cell's three outputs share only their PMOS gate line, so the
* threshold moved by at most 0.013 uV without them.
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
* Slot k runs from k*tcode to (k+1)*tcode. Slot and edge are powers of two seconds, so
* that no two edges land a rounding error apart. Slots 0 to 15 power up and settle. In
* slots 17, 19, .. 45 one unary line is high alone, and every other slot up to 46 has all
* lines low. From slot 46 the 256 codes follow, 16 for each unary count: u[k] is high
* from count k + 1 on, as thr_decode drives it, and the binary lines follow a Gray code
* that is reflected in odd counts, so that each edge moves exactly one line.
.param tcode={1 / 131072} tedge={1 / 1073741824} tramp=1u tstart={16 / 131072} tsweep={46 / 131072}
vu0 us0 0 pwl(0 0 {tstart + 1 * tcode} 0 {tstart + 1 * tcode + tedge} {vdd_cmos} {tstart + 2 * tcode} {vdd_cmos} {tstart + 2 * tcode + tedge} 0
+ {tsweep + 16 * tcode} 0 {tsweep + 16 * tcode + tedge} {vdd_cmos})
vu1 us1 0 pwl(0 0 {tstart + 3 * tcode} 0 {tstart + 3 * tcode + tedge} {vdd_cmos} {tstart + 4 * tcode} {vdd_cmos} {tstart + 4 * tcode + tedge} 0
+ {tsweep + 32 * tcode} 0 {tsweep + 32 * tcode + tedge} {vdd_cmos})
vu2 us2 0 pwl(0 0 {tstart + 5 * tcode} 0 {tstart + 5 * tcode + tedge} {vdd_cmos} {tstart + 6 * tcode} {vdd_cmos} {tstart + 6 * tcode + tedge} 0
+ {tsweep + 48 * tcode} 0 {tsweep + 48 * tcode + tedge} {vdd_cmos})
vu3 us3 0 pwl(0 0 {tstart + 7 * tcode} 0 {tstart + 7 * tcode + tedge} {vdd_cmos} {tstart + 8 * tcode} {vdd_cmos} {tstart + 8 * tcode + tedge} 0
+ {tsweep + 64 * tcode} 0 {tsweep + 64 * tcode + tedge} {vdd_cmos})
vu4 us4 0 pwl(0 0 {tstart + 9 * tcode} 0 {tstart + 9 * tcode + tedge} {vdd_cmos} {tstart + 10 * tcode} {vdd_cmos} {tstart + 10 * tcode + tedge} 0
+ {tsweep + 80 * tcode} 0 {tsweep + 80 * tcode + tedge} {vdd_cmos})
vu5 us5 0 pwl(0 0 {tstart + 11 * tcode} 0 {tstart + 11 * tcode + tedge} {vdd_cmos} {tstart + 12 * tcode} {vdd_cmos} {tstart + 12 * tcode + tedge} 0
+ {tsweep + 96 * tcode} 0 {tsweep + 96 * tcode + tedge} {vdd_cmos})
vu6 us6 0 pwl(0 0 {tstart + 13 * tcode} 0 {tstart + 13 * tcode + tedge} {vdd_cmos} {tstart + 14 * tcode} {vdd_cmos} {tstart + 14 * tcode + tedge} 0
+ {tsweep + 112 * tcode} 0 {tsweep + 112 * tcode + tedge} {vdd_cmos})
vu7 us7 0 pwl(0 0 {tstart + 15 * tcode} 0 {tstart + 15 * tcode + tedge} {vdd_cmos} {tstart + 16 * tcode} {vdd_cmos} {tstart + 16 * tcode + tedge} 0
+ {tsweep + 128 * tcode} 0 {tsweep + 128 * tcode + tedge} {vdd_cmos})
vu8 us8 0 pwl(0 0 {tstart + 17 * tcode} 0 {tstart + 17 * tcode + tedge} {vdd_cmos} {tstart + 18 * tcode} {vdd_cmos} {tstart + 18 * tcode + tedge} 0
+ {tsweep + 144 * tcode} 0 {tsweep + 144 * tcode + tedge} {vdd_cmos})
vu9 us9 0 pwl(0 0 {tstart + 19 * tcode} 0 {tstart + 19 * tcode + tedge} {vdd_cmos} {tstart + 20 * tcode} {vdd_cmos} {tstart + 20 * tcode + tedge} 0
+ {tsweep + 160 * tcode} 0 {tsweep + 160 * tcode + tedge} {vdd_cmos})
vu10 us10 0 pwl(0 0 {tstart + 21 * tcode} 0 {tstart + 21 * tcode + tedge} {vdd_cmos} {tstart + 22 * tcode} {vdd_cmos} {tstart + 22 * tcode + tedge} 0
+ {tsweep + 176 * tcode} 0 {tsweep + 176 * tcode + tedge} {vdd_cmos})
vu11 us11 0 pwl(0 0 {tstart + 23 * tcode} 0 {tstart + 23 * tcode + tedge} {vdd_cmos} {tstart + 24 * tcode} {vdd_cmos} {tstart + 24 * tcode + tedge} 0
+ {tsweep + 192 * tcode} 0 {tsweep + 192 * tcode + tedge} {vdd_cmos})
vu12 us12 0 pwl(0 0 {tstart + 25 * tcode} 0 {tstart + 25 * tcode + tedge} {vdd_cmos} {tstart + 26 * tcode} {vdd_cmos} {tstart + 26 * tcode + tedge} 0
+ {tsweep + 208 * tcode} 0 {tsweep + 208 * tcode + tedge} {vdd_cmos})
vu13 us13 0 pwl(0 0 {tstart + 27 * tcode} 0 {tstart + 27 * tcode + tedge} {vdd_cmos} {tstart + 28 * tcode} {vdd_cmos} {tstart + 28 * tcode + tedge} 0
+ {tsweep + 224 * tcode} 0 {tsweep + 224 * tcode + tedge} {vdd_cmos})
vu14 us14 0 pwl(0 0 {tstart + 29 * tcode} 0 {tstart + 29 * tcode + tedge} {vdd_cmos} {tstart + 30 * tcode} {vdd_cmos} {tstart + 30 * tcode + tedge} 0
+ {tsweep + 240 * tcode} 0 {tsweep + 240 * tcode + tedge} {vdd_cmos})
vb0 bs0 0 pulse(0 {vdd_cmos} {tsweep + 1 * tcode} {tedge} {tedge} {2 * tcode - tedge} {4 * tcode})
vb1 bs1 0 pulse(0 {vdd_cmos} {tsweep + 2 * tcode} {tedge} {tedge} {4 * tcode - tedge} {8 * tcode})
vb2 bs2 0 pulse(0 {vdd_cmos} {tsweep + 4 * tcode} {tedge} {tedge} {8 * tcode - tedge} {16 * tcode})
vb3 bs3 0 pulse(0 {vdd_cmos} {tsweep + 8 * tcode} {tedge} {tedge} {16 * tcode - tedge} {32 * tcode})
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

* SLICER
* The clock rests with ckp below ckn, so the master is transparent and its data pair
* loads the adder as it does while sampling.
xff outp outn ckp ckn qp qn vtail vcc 0 slicer_ff
vckp ckps 0 pwl(0 0 {tramp} {vdd - 0.3})
vckn ckns 0 pwl(0 0 {tramp} {vdd})
rckp ckps ckp 50
rckn ckns ckn 50

* SIGNAL SOURCE
* The CTLE output seen through its own 90 ohm rppd loads. The drive follows v(refp,refn),
* so the adder stays near balance through every edge, and a slow integrator trims it
* until the adder output is nulled: once a slot has settled, v(inp,inn) is the threshold
* of its code. The integrator comes in over a microsecond from slot 4, once the supplies
* have settled. It starts at 20 mV, so the adder and the flip-flop are off balance when
* their tails turn on in the supply ramp. Started exactly balanced, the flip-flop had to
* resolve from rounding noise as the bias came up, and at fast the run stopped there.
vcm cm 0 pwl(0 0 {tramp} {vdd - 0.4})
bnull 0 null i=0.2m * min(max(time - 4 * tcode, 0) / 1u, 1) * (v(outn) - v(outp))
cnull null 0 1p ic=20m
rnull null 0 1g
bdrive drive 0 v=v(refp) - v(refn) + 0.05 * tanh(v(null) / 0.05)
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
xrsp sp inp 0 rppd w=8u l=2.5u m=1 b=0
xrsn sn inn 0 rppd w=8u l=2.5u m=1 b=0

* STEP CONTROL
* After a unary edge the threshold is within 1 uV of its final value at 1 us and within
* 0.1 uV at 2 us. The reference filter and the nulling loop settle within 0.3 us, and the
* tail is the current-source gate line (idac) recovering from the switching cell's kick,
* with a time constant near 0.4 us. Most time steps go into the doubling back up
* from the breakpoint at the end of each edge, so the slot length hardly sets the cost: a
* slot of 1.9 us took 5% fewer iterations than this 7.6 us one. trtol=20 keeps the
* doubling from stalling on the first nanoseconds of settling. Edges of 60 ns stopped at
* the first line edge and trtol=100 stopped in the supply ramp, both on "timestep too
* small". A DC sweep costs more, because almost every cell flip falls back to gmin
* stepping. rshunt=1e12 works round the solver, not the circuit. Without it some starts
* (fast, mismatch sample 1) stopped in the supply ramp with the HBT self-heating reading NaN,
* at fast after a singular matrix at the inner node of an adder emitter resistor. The 1 Tohm
* shunts raise the range by 0.4 uV at typical and move the step by 0.01 uV.
.options method=gear trtol=20 klu rshunt=1e12

.control
tran 7.62939453125u 2.3040771484375m 0 1.9073486328125u uic
linearize v(inp) v(inn) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11) v(u12) v(u13) v(u14) v(b0) v(b1) v(b2) v(b3) v(vdd)

* LINES AND CODE OF EACH SAMPLE
* Sample k sits at the end of slot k - 1.
let vin = (v(inp) - v(inn)) * 1000
let half = v(vdd) / 2
let count = (v(u0) gt half) + (v(u1) gt half) + (v(u2) gt half) + (v(u3) gt half) + (v(u4) gt half) + (v(u5) gt half) + (v(u6) gt half) + (v(u7) gt half) + (v(u8) gt half) + (v(u9) gt half) + (v(u10) gt half) + (v(u11) gt half) + (v(u12) gt half) + (v(u13) gt half) + (v(u14) gt half)
let code = 16 * count + (v(b0) gt half) + 2 * (v(b1) gt half) + 4 * (v(b2) gt half) + 8 * (v(b3) gt half)

* THRESHOLD OF EACH CODE
* A code or line that never got its sample keeps 1e6 mV, so a broken run cannot print a
* plausible figure.
let vth = vector(256) * 0 + 1e6
let k = 47
while k < 303
  let c = floor(code[$&k] + 0.5)
  let vth[c] = vin[$&k]
  let k = k + 1
end

* WEIGHT OF EACH UNARY LINE
* The threshold with the line alone high, less that of the all-low slot just before.
let weight = vector(15) * 0 + 1e6
let k = 0
while k < 15
  let high = 2 * k + 18
  let low = high - 1
  let alone = v(u$&k) gt half
  if alone[$&high] > 0.5 and abs(count[$&high] - 1) < 0.1 and abs(code[$&high] - 16) < 0.1 and abs(code[$&low]) < 0.1
    let weight[k] = vin[$&high] - vin[$&low]
  end
  let k = k + 1
end

* FIGURES
let step = vth[1,255] - vth[0,254]
let ends = vector(2)
let ends[0] = -vth[0]
let ends[1] = vth[255]
let range_mv = minimum(ends)
let step_mv = maximum(step)
let lsb_mv = (vth[255] - vth[0]) / 255
let dnl_lsb = maximum(abs(step / lsb_mv - 1))
print range_mv step_mv lsb_mv dnl_lsb
let off_mv = vth[0]
let weight_u0_mv = weight[0]
let weight_u1_mv = weight[1]
let weight_u2_mv = weight[2]
let weight_u3_mv = weight[3]
let weight_u4_mv = weight[4]
let weight_u5_mv = weight[5]
let weight_u6_mv = weight[6]
let weight_u7_mv = weight[7]
let weight_u8_mv = weight[8]
let weight_u9_mv = weight[9]
let weight_u10_mv = weight[10]
let weight_u11_mv = weight[11]
let weight_u12_mv = weight[12]
let weight_u13_mv = weight[13]
let weight_u14_mv = weight[14]
let weight_b0_mv = vth[1] - vth[0]
let weight_b1_mv = vth[2] - vth[0]
let weight_b2_mv = vth[4] - vth[0]
let weight_b3_mv = vth[8] - vth[0]
print off_mv weight_u0_mv weight_u1_mv weight_u2_mv weight_u3_mv weight_u4_mv weight_u5_mv weight_u6_mv weight_u7_mv weight_u8_mv weight_u9_mv weight_u10_mv weight_u11_mv weight_u12_mv weight_u13_mv weight_u14_mv
print weight_b0_mv weight_b1_mv weight_b2_mv weight_b3_mv
.endc
.end
