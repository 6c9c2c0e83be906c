Islenta CTLE: boost, DC gain and large-signal figures from the pad

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias

* STATIC CONTROLS
* trim switch open; the code is stepped below
.param code1=1 code0=1 vin=0 level=0
Vcode1 code1_in 0 {code1 * vdd_cmos}
Vcode0 code0_in 0 {code0 * vdd_cmos}
Vtrim trim_in 0 0
Xlvl1 code1_in code1 code1b vcc vdd 0 lvl_up
Xlvl0 code0_in code0 code0b vcc vdd 0 lvl_up
Xlvlt trim_in trim trimb vcc vdd 0 lvl_up

* SOURCE, 50 OHM A SIDE
* The source is DC coupled with its common mode on ctap, so that the DC levels below see
* the same pad voltages as the board-coupled transmitter does at low frequency.
Vdiff diff 0 dc {vin} ac 1 pwl(0 0 2n 0 2.1n {level})
Ecm cm 0 ctap 0 1
Esp sp cm diff 0 0.5
Esn sn cm diff 0 -0.5
Rsp sp rxp 50
Rsn sn rxn 50

* PADS
Cpadp rxp 0 150f
Cpadn rxn 0 150f

* FRONT END
Xterm rxp rxn ctap trim trimb vcc 0 rx_term
Xctle rxp rxn outp outn code1 code0 vtail vcc 0 ctle

* SLICERS
* Each slicer is its thr_adder, its slicer_ff and its thr_dac on decoded lines at a code
* near a sub-eye centre (44, 128 and 212).
Vhi hi 0 {vdd_cmos}
Vlo lo 0 0
Xdac0 hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo hi hi ref0p ref0n idac0 vcc vdd 0 thr_dac
Xdac1 hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+ lo lo lo lo ref1p ref1n idac1 vcc vdd 0 thr_dac
Xdac2 hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo
+ lo lo hi lo ref2p ref2n idac2 vcc vdd 0 thr_dac
Xadd0 outp outn ref0p ref0n sum0p sum0n vtail vcc 0 thr_adder
Xadd1 outp outn ref1p ref1n sum1p sum1n vtail vcc 0 thr_adder
Xadd2 outp outn ref2p ref2n sum2p sum2n vtail vcc 0 thr_adder
Xff0 sum0p sum0n ckdp ckdn q0p q0n vtail vcc 0 slicer_ff
Xff1 sum1p sum1n ckdp ckdn q1p q1n vtail vcc 0 slicer_ff
Xff2 sum2p sum2n ckdp ckdn q2p q2n vtail vcc 0 slicer_ff

* SLICER CLOCK
* The clock rests with ckp below ckn, so every master is transparent and its data pair
* loads the adder as it does while sampling. The slaves hold, and the nodesets keep them
* off their balance point.
Vckp ckps 0 {vdd - 0.3}
Vckn ckns 0 {vdd}
Rckp ckps ckdp 50
Rckn ckns ckdn 50
.nodeset v(q0p)={vdd} v(q0n)={vdd-0.3} v(q1p)={vdd} v(q1n)={vdd-0.3} v(q2p)={vdd} v(q2n)={vdd-0.3}

* THERMAL NODES
* Every npn13G2 starts its operating point at the die temperature, and the direct Newton
* pass is skipped. At 100 C the model's first junction guess otherwise gives a NaN in the
* self-heating network, from which ngspice does not recover.
.nodeset v(xbias.xq1[0].t)=0 v(xbias.xq1[1].t)=0 v(xbias.xq1[2].t)=0 v(xbias.xq1[3].t)=0
+ v(xbias.xq1[4].t)=0 v(xbias.xq1[5].t)=0 v(xbias.xq1[6].t)=0 v(xbias.xq1[7].t)=0
+ v(xbias.xq2[0].t)=0 v(xbias.xq2[1].t)=0 v(xbias.xq2[2].t)=0 v(xbias.xq2[3].t)=0
+ v(xbias.xq2[4].t)=0 v(xbias.xq2[5].t)=0 v(xbias.xq2[6].t)=0 v(xbias.xq2[7].t)=0
+ v(xbias.xq2[8].t)=0 v(xbias.xq2[9].t)=0 v(xbias.xq2[10].t)=0 v(xbias.xq2[11].t)=0
+ v(xbias.xq2[12].t)=0 v(xbias.xq2[13].t)=0 v(xbias.xq2[14].t)=0 v(xbias.xq2[15].t)=0
+ v(xbias.xq2[16].t)=0 v(xbias.xq2[17].t)=0 v(xbias.xq2[18].t)=0 v(xbias.xq2[19].t)=0
+ v(xbias.xq2[20].t)=0 v(xbias.xq2[21].t)=0 v(xbias.xq2[22].t)=0 v(xbias.xq2[23].t)=0
+ v(xbias.xq2[24].t)=0 v(xbias.xq2[25].t)=0 v(xbias.xq2[26].t)=0 v(xbias.xq2[27].t)=0
+ v(xbias.xq2[28].t)=0 v(xbias.xq2[29].t)=0 v(xbias.xq2[30].t)=0 v(xbias.xq2[31].t)=0
+ v(xbias.xq2[32].t)=0 v(xbias.xq2[33].t)=0 v(xbias.xq2[34].t)=0 v(xbias.xq2[35].t)=0
+ v(xbias.xq2[36].t)=0 v(xbias.xq2[37].t)=0 v(xbias.xq2[38].t)=0 v(xbias.xq2[39].t)=0
+ v(xbias.xq2[40].t)=0 v(xbias.xq2[41].t)=0 v(xbias.xq2[42].t)=0 v(xbias.xq2[43].t)=0
+ v(xbias.xq2[44].t)=0 v(xbias.xq2[45].t)=0 v(xbias.xq2[46].t)=0 v(xbias.xq2[47].t)=0
+ v(xbias.xq2[48].t)=0 v(xbias.xq2[49].t)=0 v(xbias.xq2[50].t)=0 v(xbias.xq2[51].t)=0
+ v(xbias.xq2[52].t)=0 v(xbias.xq2[53].t)=0 v(xbias.xq2[54].t)=0 v(xbias.xq2[55].t)=0
+ v(xbias.xq2[56].t)=0 v(xbias.xq2[57].t)=0 v(xbias.xq2[58].t)=0 v(xbias.xq2[59].t)=0
+ v(xbias.xq2[60].t)=0 v(xbias.xq2[61].t)=0 v(xbias.xq2[62].t)=0 v(xbias.xq2[63].t)=0
+ v(xbias.xq3[0].t)=0 v(xbias.xq3[1].t)=0 v(xbias.xq3[2].t)=0 v(xbias.xq3[3].t)=0
+ v(xbias.xq3[4].t)=0 v(xbias.xq3[5].t)=0 v(xbias.xq3[6].t)=0 v(xbias.xq3[7].t)=0
.nodeset v(xctle.xq1.t)=0 v(xctle.xq2.t)=0
.nodeset v(xadd0.xq1[0].t)=0 v(xadd0.xq1[1].t)=0 v(xadd0.xq1[2].t)=0 v(xadd0.xq1[3].t)=0
+ v(xadd0.xq1[4].t)=0 v(xadd0.xq1[5].t)=0 v(xadd0.xq1[6].t)=0 v(xadd0.xq1[7].t)=0
+ v(xadd0.xq2[0].t)=0 v(xadd0.xq2[1].t)=0 v(xadd0.xq2[2].t)=0 v(xadd0.xq2[3].t)=0
+ v(xadd0.xq2[4].t)=0 v(xadd0.xq2[5].t)=0 v(xadd0.xq2[6].t)=0 v(xadd0.xq2[7].t)=0
+ v(xadd0.xq3[0].t)=0 v(xadd0.xq3[1].t)=0 v(xadd0.xq3[2].t)=0 v(xadd0.xq3[3].t)=0
+ v(xadd0.xq3[4].t)=0 v(xadd0.xq3[5].t)=0 v(xadd0.xq3[6].t)=0 v(xadd0.xq3[7].t)=0
+ v(xadd0.xq4[0].t)=0 v(xadd0.xq4[1].t)=0 v(xadd0.xq4[2].t)=0 v(xadd0.xq4[3].t)=0
+ v(xadd0.xq4[4].t)=0 v(xadd0.xq4[5].t)=0 v(xadd0.xq4[6].t)=0 v(xadd0.xq4[7].t)=0
.nodeset v(xff0.xq1[0].t)=0 v(xff0.xq1[1].t)=0 v(xff0.xq2[0].t)=0 v(xff0.xq2[1].t)=0
+ v(xff0.xq3[0].t)=0 v(xff0.xq3[1].t)=0 v(xff0.xq3[2].t)=0 v(xff0.xq3[3].t)=0
+ v(xff0.xq4[0].t)=0 v(xff0.xq4[1].t)=0 v(xff0.xq4[2].t)=0 v(xff0.xq4[3].t)=0 v(xff0.xq5.t)=0
+ v(xff0.xq6.t)=0 v(xff0.xq7.t)=0 v(xff0.xq8.t)=0 v(xff0.xq9.t)=0 v(xff0.xq10.t)=0
+ v(xff0.xq11.t)=0 v(xff0.xq12.t)=0 v(xff0.xqb1.t)=0 v(xff0.xqb2.t)=0
.nodeset v(xadd1.xq1[0].t)=0 v(xadd1.xq1[1].t)=0 v(xadd1.xq1[2].t)=0 v(xadd1.xq1[3].t)=0
+ v(xadd1.xq1[4].t)=0 v(xadd1.xq1[5].t)=0 v(xadd1.xq1[6].t)=0 v(xadd1.xq1[7].t)=0
+ v(xadd1.xq2[0].t)=0 v(xadd1.xq2[1].t)=0 v(xadd1.xq2[2].t)=0 v(xadd1.xq2[3].t)=0
+ v(xadd1.xq2[4].t)=0 v(xadd1.xq2[5].t)=0 v(xadd1.xq2[6].t)=0 v(xadd1.xq2[7].t)=0
+ v(xadd1.xq3[0].t)=0 v(xadd1.xq3[1].t)=0 v(xadd1.xq3[2].t)=0 v(xadd1.xq3[3].t)=0
+ v(xadd1.xq3[4].t)=0 v(xadd1.xq3[5].t)=0 v(xadd1.xq3[6].t)=0 v(xadd1.xq3[7].t)=0
+ v(xadd1.xq4[0].t)=0 v(xadd1.xq4[1].t)=0 v(xadd1.xq4[2].t)=0 v(xadd1.xq4[3].t)=0
+ v(xadd1.xq4[4].t)=0 v(xadd1.xq4[5].t)=0 v(xadd1.xq4[6].t)=0 v(xadd1.xq4[7].t)=0
.nodeset v(xff1.xq1[0].t)=0 v(xff1.xq1[1].t)=0 v(xff1.xq2[0].t)=0 v(xff1.xq2[1].t)=0
+ v(xff1.xq3[0].t)=0 v(xff1.xq3[1].t)=0 v(xff1.xq3[2].t)=0 v(xff1.xq3[3].t)=0
+ v(xff1.xq4[0].t)=0 v(xff1.xq4[1].t)=0 v(xff1.xq4[2].t)=0 v(xff1.xq4[3].t)=0 v(xff1.xq5.t)=0
+ v(xff1.xq6.t)=0 v(xff1.xq7.t)=0 v(xff1.xq8.t)=0 v(xff1.xq9.t)=0 v(xff1.xq10.t)=0
+ v(xff1.xq11.t)=0 v(xff1.xq12.t)=0 v(xff1.xqb1.t)=0 v(xff1.xqb2.t)=0
.nodeset v(xadd2.xq1[0].t)=0 v(xadd2.xq1[1].t)=0 v(xadd2.xq1[2].t)=0 v(xadd2.xq1[3].t)=0
+ v(xadd2.xq1[4].t)=0 v(xadd2.xq1[5].t)=0 v(xadd2.xq1[6].t)=0 v(xadd2.xq1[7].t)=0
+ v(xadd2.xq2[0].t)=0 v(xadd2.xq2[1].t)=0 v(xadd2.xq2[2].t)=0 v(xadd2.xq2[3].t)=0
+ v(xadd2.xq2[4].t)=0 v(xadd2.xq2[5].t)=0 v(xadd2.xq2[6].t)=0 v(xadd2.xq2[7].t)=0
+ v(xadd2.xq3[0].t)=0 v(xadd2.xq3[1].t)=0 v(xadd2.xq3[2].t)=0 v(xadd2.xq3[3].t)=0
+ v(xadd2.xq3[4].t)=0 v(xadd2.xq3[5].t)=0 v(xadd2.xq3[6].t)=0 v(xadd2.xq3[7].t)=0
+ v(xadd2.xq4[0].t)=0 v(xadd2.xq4[1].t)=0 v(xadd2.xq4[2].t)=0 v(xadd2.xq4[3].t)=0
+ v(xadd2.xq4[4].t)=0 v(xadd2.xq4[5].t)=0 v(xadd2.xq4[6].t)=0 v(xadd2.xq4[7].t)=0
.nodeset v(xff2.xq1[0].t)=0 v(xff2.xq1[1].t)=0 v(xff2.xq2[0].t)=0 v(xff2.xq2[1].t)=0
+ v(xff2.xq3[0].t)=0 v(xff2.xq3[1].t)=0 v(xff2.xq3[2].t)=0 v(xff2.xq3[3].t)=0
+ v(xff2.xq4[0].t)=0 v(xff2.xq4[1].t)=0 v(xff2.xq4[2].t)=0 v(xff2.xq4[3].t)=0 v(xff2.xq5.t)=0
+ v(xff2.xq6.t)=0 v(xff2.xq7.t)=0 v(xff2.xq8.t)=0 v(xff2.xq9.t)=0 v(xff2.xq10.t)=0
+ v(xff2.xq11.t)=0 v(xff2.xq12.t)=0 v(xff2.xqb1.t)=0 v(xff2.xqb2.t)=0
.options noopiter

* SETTLED START
* Above room temperature, every operating point after the first starts from the nodesets
* of the first, with every npn13G2 flagged off and source stepping alone, because at
* 100 C the plain start converged or failed on the order of the matrix alone. At 27 C and
* below the plain start converges, and source stepping from the nodesets failed there,
* so it is kept. Options set in .control and the off flags are lost at every reset, so
* each reset is followed by both.
.param settled=0
.include $ROOT/bench/parts/ctle_start.sp

.control
* Every analysis starts from a reset circuit, with its inputs set by alterparam. With the
* slicers in place, an operating point that starts from the one before it fails in
* ngspice 45, while one from scratch converges.

* FIRST OPERATING POINT
* Above room temperature the first operating point is solved at 27 C, and the corner's
* own starts from its nodesets. ngspice starts each npn13G2 junction at a critical voltage
* taken from the 27 C saturation current, which at 100 C is thousands of times too large.
let corner = $temp
let warm = corner gt 27
if warm
  option temp=27
  op
  let k = 0
  foreach net $start_nets
    let k = k + 1
    let value = v($net)
    alterparam start$&k = $&value
  end
  alterparam settled=1
  reset
  option gminsteps=0
  foreach device $start_devices
    alter $device off=1
  end
end
op
let drop = v(vcc) - (v(outp) + v(outn)) / 2
echo "collector_drop_v = $&drop"
if warm
  let k = 0
  foreach net $start_nets
    let k = k + 1
    let value = v($net)
    alterparam start$&k = $&value
  end
end

* DC GAIN AT THE TOP CODE
* Taken from a DC sweep, not from ac: the HBT self-heating lifts the static gain by about
* 2% over the gain at 1 MHz.
reset
if warm
  option gminsteps=0
  foreach device $start_devices
    alter $device off=1
  end
end
dc vdiff -0.01 0.01 0.02
let out = v(outp) - v(outn)
let pad = v(rxp) - v(rxn)
let dc_gain = (out[1] - out[0]) / (pad[1] - pad[0])
set dc_gain = "$&dc_gain"
let drive = 0.4 * 0.02 / (pad[1] - pad[0])
set drive = "$&drive"
echo "dc_gain = $dc_gain"

* BOOST FOR EVERY CODE
foreach code 0 1 2 3
  if $code = 0
    alterparam code1=0
    alterparam code0=0
  end
  if $code = 1
    alterparam code1=0
    alterparam code0=1
  end
  if $code = 2
    alterparam code1=1
    alterparam code0=0
  end
  if $code = 3
    alterparam code1=1
    alterparam code0=1
  end
  reset
  if warm
    option gminsteps=0
    foreach device $start_devices
      alter $device off=1
    end
  end
  ac lin 1 8e9 8e9
  let gain = mag((v(outp) - v(outn)) / (v(rxp) - v(rxn)))
  let boost = db(gain / $dc_gain)
  if $code < 3
    echo "boost_db_code$code = $&boost"
  end
end
echo "boost_db = $&boost"

* LARGE SIGNAL
* Each input level is a short transient of its own from a reset circuit: a 100 ps step
* from zero and 46 ns of hold, nine times the npn13G2 thermal time constant, so every
* reading at the end is static. At slow, operating points at these inputs failed in every
* stepping method. Transients with longer time steps ended with the step too small in
* one HBT or another, so the step is held to 20 ps as in the drift bench.
* Levels 1 and 2 are ±400 mV at the pad, levels 3 and 4 the outer level.
foreach k 1 2 3 4
  if $k = 1
    alterparam level = $drive
  end
  if $k = 2
    alterparam level = -$drive
  end
  if $k = 3
    alterparam level = 0.8
  end
  if $k = 4
    alterparam level = -0.8
  end
  reset
  if warm
    option gminsteps=0
    foreach device $start_devices
      alter $device off=1
    end
  end
  tran 20p 48n 0 20p
  let out = v(outp) - v(outn)
  let pad = v(rxp) - v(rxn)
  let share = abs(out) / (2 * v(vcc) - v(outp) - v(outn))
  meas tran out_end find out at=47n
  meas tran pad_end find pad at=47n
  meas tran share_end find share at=47n
  set out_$k = "$&out_end"
  set pad_$k = "$&pad_end"
  set share_$k = "$&share_end"
  let vce1 = v(outn) - v(xctle.ea)
  let vce2 = v(outp) - v(xctle.eb)
  meas tran vce1_end find vce1 at=47n
  meas tran vce2_end find vce2 at=47n
  let vce = (vce1_end + vce2_end + abs(vce1_end - vce2_end)) / 2
  set vce_$k = "$&vce"
  let vbc1 = v(rxp) - v(outn)
  let vbc2 = v(rxn) - v(outp)
  meas tran vbc1_end find vbc1 at=47n
  meas tran vbc2_end find vbc2 at=47n
  let vbc = (vbc1_end + vbc2_end + abs(vbc1_end - vbc2_end)) / 2
  set vbc_$k = "$&vbc"
end

* ±400 MV AT THE PAD
let compression_pct = 100 * (1 - ($out_1 - ($out_2)) / ($pad_1 - ($pad_2)) / $dc_gain)
echo "compression_pct = $&compression_pct"
let vce_peak_v = ($vce_1 + $vce_2 + abs($vce_1 - $vce_2)) / 2
echo "vce_peak_v = $&vce_peak_v"
let vbc_peak_v = ($vbc_1 + $vbc_2 + abs($vbc_1 - $vbc_2)) / 2
echo "vbc_peak_v = $&vbc_peak_v"

* OUTER LEVEL
* The transmitter launches ±400 mV into a matched 100 ohm, so ±800 mV open circuit behind
* 2 x 50 ohm. Each collector carries its transistor's current on an equal load, so the
* steered share of a tail follows from the two collector drops.
let steer_pct = 50 * ($share_3 + $share_4 + abs($share_3 - $share_4))
echo "steer_pct = $&steer_pct"
let outer_level_mv = 1000 * $pad_3
echo "outer_level_mv = $&outer_level_mv"
let slicer_level_mv = 1000 * $out_3
echo "slicer_level_mv = $&slicer_level_mv"
.endc

.end
