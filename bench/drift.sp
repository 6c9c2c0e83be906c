Islenta front-end drift: pulse main cursor at the slicer input at 0 and 100 C

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias

* STATIC CONTROLS
* CTLE code from bit1 and bit0, which the control section steps; trim switch open
.param bit1=1 bit0=1
Vcode1 code1_in 0 {vdd_cmos * bit1}
Vcode0 code0_in 0 {vdd_cmos * bit0}
Vtrim trim_in 0 0
Xlvl1 code1_in code1 code1b vcc vdd 0 lvl_up
Xlvl0 code0_in code0 code0b vcc vdd 0 lvl_up
Xlvlt trim_in trim trimb vcc vdd 0 lvl_up

* TRANSMITTER AND CHANNEL
* One outer symbol after idle, 400 mV into a matched load: 50 ohm a side, 12 ps edges,
* 150 fF pads and 100 nF board capacitors at the receiver end.
.param tpulse=100p
Vtxp txsp 0 pwl(0 0 {tpulse} 0 {tpulse + 12p} 0.4 {tpulse + 62.5p} 0.4 {tpulse + 74.5p} 0)
Vtxn txsn 0 pwl(0 0 {tpulse} 0 {tpulse + 12p} -0.4 {tpulse + 62.5p} -0.4 {tpulse + 74.5p} 0)
Rtxp txsp txp 50
Rtxn txsn txn 50
Ctxpadp txp 0 150f
Ctxpadn txn 0 150f
.include $ROOT/bench/parts/channel.sp
Xchannel txp txn chp chn channel
Cbrdp chp rxp 100n
Cbrdn chn rxn 100n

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
* loads the adder as it does while sampling. The slaves hold a state set by .ic, because
* source stepping applies a .nodeset only at zero supply, and from there a slave settled
* at its balance point at typical and 100 C.
Vckp ckps 0 {vdd - 0.3}
Vckn ckns 0 {vdd}
Rckp ckps ckdp 50
Rckn ckns ckdn 50
.ic v(q0p)={vdd} v(q0n)={vdd-0.13} v(q1p)={vdd} v(q1n)={vdd-0.13} v(q2p)={vdd} v(q2n)={vdd-0.13}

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

* OPERATING POINTS
* At each temperature a plain start is solved first, with the slaves free and the
* direct Newton pass skipped, by source stepping alone. At 100 C every npn13G2 is flagged
* off: the zero-supply solution is then exact, and each step starts from the one before,
* so no junction starts from the critical voltage that ngspice takes from the 27 C
* saturation current. Source stepping and gmin stepping each converged or failed on the
* order of the matrix alone, so a plain start that leaves the CTLE off is solved again by
* dynamic gmin stepping. At 0 C the flags are left out, because with them source stepping
* found no solution at typical.
* Every pulse then starts from the nodesets of that point (bench/parts/drift_start.sp,
* make drift-start) by the direct Newton pass alone, with the slaves held by .ic. With the
* .ic in place, source stepping failed at slow and 0 C once the DAC currents were
* doubled, and the transient op that took over left the 100 nF couplings charging and the
* CTLE off (failure note on the drift bench's operating points). A start with the CTLE off
* is reported and gives no figure.
.param settled=0
.include $ROOT/bench/parts/drift_start.sp

.control
* Every analysis starts from a reset circuit, and options and off flags are lost at every
* reset. Steps are held to 2 ps. Against 1 ps, the main cursor at slow and code 1 moved
* by 0.06 mV and its drift by 0.014 points, while longer steps near the peak put the
* cursors off by millivolts. At each code the drift is the larger of two changes, signed:
* the main cursor at its own peak, and the hot pulse read at the cold peak time, where a
* slicer trained cold keeps sampling. drift_pct is the largest over codes 1 to 3, any of
* which the training may choose; code 0 gives no phase window. The cold figures of each
* code wait in vectors made before the first analysis, which outlast its plots.
let worst = 0
let started = 1
let tries = 0
let drop = 0
let main_cold = vector(4)
let pre_cold = vector(4)
let post_cold = vector(4)
let peak_cold = vector(4)
foreach celsius 0 100
  * PLAIN START
  * Source stepping alone first, then, if it leaves the CTLE off, dynamic gmin stepping.
  alterparam settled=0
  let tries = 0
  let drop = 0
  while drop < 0.1 and tries < 2
    reset
    option temp=$celsius
    option noopiter
    if tries = 0
      option gminsteps=0
    end
    if $celsius = 100
      foreach device $start_devices
        alter $device off=1
      end
    end
    op
    let drop = v(vcc) - (v(outp) + v(outn)) / 2
    let tries = tries + 1
  end
  if drop < 0.1
    echo "drift: the plain start at $celsius C left the CTLE off"
    let started = 0
  end
  let k = 0
  foreach net $start_nets
    let k = k + 1
    let value = "$net"
    alterparam start$&k = $&value
  end
  alterparam settled=1

  * PULSES
  foreach code 1 2 3
    if $code = 1
      alterparam bit1 = 0
      alterparam bit0 = 1
    end
    if $code = 2
      alterparam bit1 = 1
      alterparam bit0 = 0
    end
    if $code = 3
      alterparam bit1 = 1
      alterparam bit0 = 1
    end
    reset
    option temp=$celsius
    option gminsteps=0 srcsteps=0
    if $celsius = 100
      foreach device $start_devices
        alter $device off=1
      end
    end
    tran 1p 1.3n 0 2p
    let drop = v(vcc)[0] - (v(outp)[0] + v(outn)[0]) / 2
    if drop < 0.1
      echo "drift: the pulse at $celsius C and code $code started with the CTLE off"
      let started = 0
    end
    let out = v(outp) - v(outn)
    meas tran base find out at=0.1n
    meas tran peak max out from=0.7n to=1.3n
    meas tran peak_at max_at out from=0.7n to=1.3n
    let before = peak_at - 62.5p
    let after = peak_at + 62.5p
    meas tran pre find out at=$&before
    meas tran post find out at=$&after
    let main = 1000 * (peak - base)
    let pre_mv = 1000 * (pre - base)
    let post_mv = 1000 * (post - base)
    if $celsius = 0
      echo "main_cold_mv_code$code = $&main"
      let main_cold[$code] = main
      let pre_cold[$code] = pre_mv
      let post_cold[$code] = post_mv
      let peak_cold[$code] = peak_at
    else
      echo "main_hot_mv_code$code = $&main"
      let cold_at = peak_cold[$code]
      meas tran held find out at=$&cold_at
      let cold = main_cold[$code]
      let held_mv = 1000 * (held - base)
      let own_pct = 100 * (main / cold - 1)
      let held_pct = 100 * (held_mv / cold - 1)
      let drift = own_pct
      if abs(held_pct) > abs(own_pct)
        let drift = held_pct
      end
      if abs(drift) > abs(worst)
        let worst = drift
      end
      let pre_change_pct = 100 * (pre_mv - pre_cold[$code]) / cold
      let post_change_pct = 100 * (post_mv - post_cold[$code]) / cold
      let shift_ps = 1e12 * (peak_at - cold_at)
      echo "own_peak_pct_code$code = $&own_pct"
      echo "held_phase_pct_code$code = $&held_pct"
      echo "drift_pct_code$code = $&drift"
      echo "pre_change_pct_code$code = $&pre_change_pct"
      echo "post_change_pct_code$code = $&post_change_pct"
      echo "peak_shift_ps_code$code = $&shift_ps"
    end
  end
end
* A start with the CTLE off gives no figure, so the row fails. Its collector drop is then
* near zero against about 0.4 V when it conducts.
if started
  echo "drift_pct = $&worst"
end
.endc

.end
