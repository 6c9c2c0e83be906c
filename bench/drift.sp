Islenta front-end drift: pulse main cursor at the slicer input at 0 and 100 C

* SUPPLIES AND BIAS
* Each run starts from zero with uic while the supplies ramp up over 100 ns, because at
* 100 C ngspice finds no operating point for the slicers. The pulse leaves the
* transmitter at 300 ns, when the bias has settled.
.param tramp=100n tpulse=300n
Vcc vcc 0 pwl(0 0 {tramp} {vdd})
Vdd vdd 0 pwl(0 0 {tramp} {vdd_cmos})
Xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias

* STATIC CONTROLS
* top code, trim switch open
Vcode1 code1_in 0 pwl(0 0 {tramp} {vdd_cmos})
Vcode0 code0_in 0 pwl(0 0 {tramp} {vdd_cmos})
Vtrim trim_in 0 0
Xlvl1 code1_in code1 code1b vcc vdd 0 lvl_up
Xlvl0 code0_in code0 code0b vcc vdd 0 lvl_up
Xlvlt trim_in trim trimb vcc vdd 0 lvl_up

* TRANSMITTER AND CHANNEL
* One outer symbol after idle, 400 mV into a matched load: 50 ohm a side, 12 ps edges,
* 150 fF pads and 100 nF board capacitors.
* The board capacitors sit at the receiver end of the channel, so every channel node starts
* at its DC value of zero, and they start charged to the pads' common mode near
* vcc - 0.6 V because they would take 300 us to charge. At the signal frequencies their
* place makes no difference.
Vtxp txsp 0 pwl(0 0 {tpulse} 0 {tpulse + 12p} 0.4 {tpulse + 62.5p} 0.4 {tpulse + 74.5p} 0)
Vtxn txsn 0 pwl(0 0 {tpulse} 0 {tpulse + 12p} -0.4 {tpulse + 62.5p} -0.4 {tpulse + 74.5p} 0)
Rtxp txsp txp 50
Rtxn txsn txn 50
Ctxpadp txp 0 150f
Ctxpadn txn 0 150f
.include $ROOT/bench/parts/channel.sp
Xchannel txp txn chp chn channel
Cbrdp chp rxp 100n ic={0.6 - vdd}
Cbrdn chn rxn 100n ic={0.6 - vdd}

* PADS
Cpadp rxp 0 150f
Cpadn rxn 0 150f

* FRONT END
Xterm rxp rxn ctap trim trimb vcc 0 rx_term
Xctle rxp rxn outp outn code1 code0 vtail vcc 0 ctle

* SLICERS
* Each slicer is its thr_adder with its thr_dac near a sub-eye centre (codes 64, 128 and
* 192) and its slicer_ff.
Vhi hi 0 pwl(0 0 {tramp} {vdd_cmos})
Vlo lo 0 0
Xdac0 lo lo lo lo lo lo hi lo ref0p ref0n idac0 vcc vdd 0 thr_dac
Xdac1 lo lo lo lo lo lo lo hi ref1p ref1n idac1 vcc vdd 0 thr_dac
Xdac2 lo lo lo lo lo lo hi hi ref2p ref2n idac2 vcc vdd 0 thr_dac
Xadd0 outp outn ref0p ref0n sum0p sum0n vtail vcc 0 thr_adder
Xadd1 outp outn ref1p ref1n sum1p sum1n vtail vcc 0 thr_adder
Xadd2 outp outn ref2p ref2n sum2p sum2n vtail vcc 0 thr_adder
Xff0 sum0p sum0n ckdp ckdn q0p q0n vtail vcc 0 slicer_ff
Xff1 sum1p sum1n ckdp ckdn q1p q1n vtail vcc 0 slicer_ff
Xff2 sum2p sum2n ckdp ckdn q2p q2n vtail vcc 0 slicer_ff

* SLICER CLOCK
* The clock rests with ckp below ckn, so every master is transparent and its data pair
* loads the adder as it does while sampling.
Vckp ckps 0 pwl(0 0 {tramp} {vdd - 0.3})
Vckn ckns 0 pwl(0 0 {tramp} {vdd})
Rckp ckps ckdp 50
Rckn ckns ckdn 50

* TIME GRID
* Breakpoints every picosecond from just before the pulse arrives, so the cursors are read
* from computed points and not from interpolation between long steps.
Vgrid grid 0 pulse(0 1 {tpulse + 0.6n} 1p 1p 1p 4p)
Rgrid grid 0 1k

.control
* The times below are tpulse, tpulse + 0.1 ns for the baseline and tpulse + 0.6 to 1.3 ns
* for the peak.
foreach celsius 0 100
  reset
  option temp=$celsius
  tran 20n 301.4n 300n 100p uic
  let out = v(outp) - v(outn)
  meas tran base find out at=300.1n
  meas tran arrival find out at=300.6n
  meas tran peak max out from=300.6n to=301.3n
  meas tran peak_at max_at out from=300.6n to=301.3n
  let before = peak_at - 62.5p
  let after = peak_at + 62.5p
  meas tran pre find out at=$&before
  meas tran post find out at=$&after
  let main = 1000 * (peak - base)
  let pre_mv = 1000 * (pre - base)
  let post_mv = 1000 * (post - base)
  let settle_mv = 1000 * (arrival - base)
  if $celsius = 0
    echo "main_cold_mv = $&main"
    echo "pre_cold_mv = $&pre_mv"
    echo "post_cold_mv = $&post_mv"
    echo "baseline_cold_mv = $&settle_mv"
    set main_cold = "$&main"
    set pre_cold = "$&pre_mv"
    set post_cold = "$&post_mv"
    set peak_cold = "$&peak_at"
  else
    echo "main_hot_mv = $&main"
    echo "pre_hot_mv = $&pre_mv"
    echo "post_hot_mv = $&post_mv"
    echo "baseline_hot_mv = $&settle_mv"
    meas tran held find out at=$peak_cold
    let held_mv = 1000 * (held - base)
    let drift_pct = 100 * (main / $main_cold - 1)
    let drift_held_phase_pct = 100 * (held_mv / $main_cold - 1)
    let pre_change_pct = 100 * (pre_mv - $pre_cold) / $main_cold
    let post_change_pct = 100 * (post_mv - $post_cold) / $main_cold
    let shift_ps = 1e12 * (peak_at - $peak_cold)
    echo "drift_pct = $&drift_pct"
    echo "drift_held_phase_pct = $&drift_held_phase_pct"
    echo "pre_change_pct = $&pre_change_pct"
    echo "post_change_pct = $&post_change_pct"
    echo "peak_shift_ps = $&shift_ps"
  end
end
.endc

.end
