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
.options noopiter

* OPERATING POINTS
* Every operating point is found by source stepping alone, and at 100 C every npn13G2 is
* flagged off. The zero-supply solution is then exact, and each step starts from the one
* before, so no junction starts from the critical voltage that ngspice takes from the 27 C
* saturation current. Dynamic and true gmin stepping from the plain start converged or
* failed on the order of the matrix alone, at both temperatures (slow at 100 C, fast and
* typical at 0 C). At 0 C the flags are left out, because with them source stepping found
* no solution at typical and the transient op that took over settled in a false state
* (CTLE off, ctap near 1.05 V).
.include $ROOT/bench/parts/drift_npn.sp

.control
* Each code and temperature gets its own operating point from a reset circuit, and options
* and off flags are lost at every reset. Steps are held to 2 ps. Against 1 ps, the main
* cursor at slow and code 1 moved by 0.06 mV and its drift by 0.014 points, while longer
* steps near the peak put the cursors off by millivolts. At each code the drift is the
* larger of two changes, signed: the main cursor at its own peak, and the hot pulse read
* at the cold peak time, where a slicer trained cold keeps sampling. drift_pct is the
* largest over codes 1 to 3, any of which the training may choose; code 0 gives no phase
* window.
let worst = 0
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
  foreach celsius 0 100
    reset
    option temp=$celsius
    option gminsteps=0
    if $celsius = 100
      foreach device $npn_devices
        alter $device off=1
      end
    end
    tran 1p 1.3n 0 2p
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
      set main_cold = "$&main"
      set pre_cold = "$&pre_mv"
      set post_cold = "$&post_mv"
      set peak_cold = "$&peak_at"
    else
      echo "main_hot_mv_code$code = $&main"
      meas tran held find out at=$peak_cold
      let held_mv = 1000 * (held - base)
      let own_pct = 100 * (main / $main_cold - 1)
      let held_pct = 100 * (held_mv / $main_cold - 1)
      let drift = own_pct
      if abs(held_pct) > abs(own_pct)
        let drift = held_pct
      end
      if abs(drift) > abs(worst)
        let worst = drift
      end
      let pre_change_pct = 100 * (pre_mv - $pre_cold) / $main_cold
      let post_change_pct = 100 * (post_mv - $post_cold) / $main_cold
      let shift_ps = 1e12 * (peak_at - $peak_cold)
      echo "own_peak_pct_code$code = $&own_pct"
      echo "held_phase_pct_code$code = $&held_pct"
      echo "drift_pct_code$code = $&drift"
      echo "pre_change_pct_code$code = $&pre_change_pct"
      echo "post_change_pct_code$code = $&post_change_pct"
      echo "peak_shift_ps_code$code = $&shift_ps"
    end
  end
end
echo "drift_pct = $&worst"
.endc

.end
