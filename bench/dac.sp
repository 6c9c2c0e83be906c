Threshold DAC referred to the slicer input, all 256 codes

* SUPPLIES
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_cmos}

* BIAS
* idac1 and idac2 feed the other two slicers; a resistor holds each pin near 0.7 V.
xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias
xri1 idac1 0 0 rppd w=1u l=65u m=1 b=0
xri2 idac2 0 0 rppd w=1u l=65u m=1 b=0

* CODE
* Code slot k runs from k*tcode to (k+1)*tcode. Both the LSBs inside a block of 16 slots
* and the MSBs from block to block follow a Gray code, the LSBs reflected in odd blocks,
* so each edge moves exactly one input: two inputs moving at once sometimes stopped the
* run. The patterns repeat, so every bit is a pulse source. Slot and edge are powers of
* two seconds, so that no two edges land a rounding error apart.
.param tcode={1 / 65536} tedge={1 / 1073741824}
vd0 d0 0 pulse(0 {vdd_cmos} {1 * tcode} {tedge} {tedge} {2 * tcode - tedge} {4 * tcode})
vd1 d1 0 pulse(0 {vdd_cmos} {2 * tcode} {tedge} {tedge} {4 * tcode - tedge} {8 * tcode})
vd2 d2 0 pulse(0 {vdd_cmos} {4 * tcode} {tedge} {tedge} {8 * tcode - tedge} {16 * tcode})
vd3 d3 0 pulse(0 {vdd_cmos} {8 * tcode} {tedge} {tedge} {16 * tcode - tedge} {32 * tcode})
vd4 d4 0 pulse(0 {vdd_cmos} {16 * tcode} {tedge} {tedge} {32 * tcode - tedge} {64 * tcode})
vd5 d5 0 pulse(0 {vdd_cmos} {32 * tcode} {tedge} {tedge} {64 * tcode - tedge} {128 * tcode})
vd6 d6 0 pulse(0 {vdd_cmos} {64 * tcode} {tedge} {tedge} {128 * tcode - tedge} {256 * tcode})
vd7 d7 0 pulse(0 {vdd_cmos} {128 * tcode} {tedge} {tedge} {128 * tcode - tedge} {256 * tcode})

* THRESHOLD PATH
xdac d0 d1 d2 d3 d4 d5 d6 d7 refp refn idac0 vcc vdd 0 thr_dac
xadd inp inn refp refn outp outn vtail vcc 0 thr_adder

* SLICER
* The clock rests with ckp below ckn, so the master is transparent and its data pair
* loads the adder as it does while sampling.
xff outp outn ckp ckn qp qn vtail vcc 0 slicer_ff
vckp ckps 0 {vdd - 0.3}
vckn ckns 0 {vdd}
rckp ckps ckp 50
rckn ckns ckn 50

* SIGNAL SOURCE
* The CTLE output seen through its own 90 ohm rppd loads. The drive follows v(refp,refn),
* so the adder stays near balance through every edge, and a slow integrator trims it
* until the adder output is nulled: once a slot has settled, v(inp,inn) is the threshold
* of its code. The integrator gain ramps up over the first microsecond, so the operating
* point is solved open loop.
vcm cm 0 {vdd - 0.4}
bnull 0 null i=0.2m * min(time / 1u, 1) * (v(outn) - v(outp))
cnull null 0 1p
rnull null 0 1g
bdrive drive 0 v=v(refp) - v(refn) + 0.05 * tanh(v(null) / 0.05)
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
xrsp sp inp 0 rppd w=8u l=2.5u m=1 b=0
xrsn sn inn 0 rppd w=8u l=2.5u m=1 b=0

* Gear steps of at most tcode / 8 settle each slot to its DC solution; the slowest node is
* the current-source gate line, about 4 us. A DC sweep costs more, because almost every
* cell flip falls back to gmin stepping.
.options method=gear

.control
tran 15.2587890625u 3.90625m 0 1.9073486328125u
linearize v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vdd)

* THRESHOLD OF EACH CODE
* Sample k sits at the end of slot k - 1. A code that never got a sample keeps 1e6 mV,
* so a broken run cannot print a plausible figure.
let code = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3) + 16 * v(d4) + 32 * v(d5) + 64 * v(d6) + 128 * v(d7)) / v(vdd)
let vin = (v(inp) - v(inn)) * 1000
let vth = vector(256) * 0 + 1e6
let k = 1
while k < 257
  let c = floor(code[$&k] + 0.5)
  let vth[c] = vin[$&k]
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
.endc
.end
