Middle slicer offset trim by bisection, with mismatch

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_cmos}
xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias

* STATIC CONTROLS
* top CTLE code and the trim short asserted, each behind the logic's output cell and route
vhigh ctl_high 0 {vdd_cmos}
vlow ctl_low 0 0
vtrim trim_src 0 pwl(0 {vdd_cmos})
rcode0 ctl_high ctle_code0 1k
rcode1 ctl_high ctle_code1 1k
rtrim trim_src trim_short 1k
xcode0 ctle_code0 code0_hv code0_hvb vcc vdd 0 lvl_up
xcode1 ctle_code1 code1_hv code1_hvb vcc vdd 0 lvl_up
xtrim trim_short trim_hv trim_hvb vcc vdd 0 lvl_up

* TRANSMITTER
* Idle while trimming, 50 ohm per side behind the pads and the board capacitors. The
* offset reading steps it through the trimmed threshold.
vtxp txsp 0 pwl(0 0)
vtxn txsn 0 pwl(0 0)
rtxp txsp txp 50
rtxn txsn txn 50
ctxpadp txp 0 150f
ctxpadn txn 0 150f
cbrdp txp rxp 100n
cbrdn txn rxn 100n
crxpadp rxp 0 150f
crxpadn rxn 0 150f

* FRONT END
xterm rxp rxn ctap trim_hv trim_hvb vcc 0 rx_term
xctle rxp rxn eqp eqn code1_hv code0_hv vtail vcc 0 ctle

* MIDDLE SLICER LINES
vu0 us0 0 pwl(0 {vdd_cmos})
vu1 us1 0 pwl(0 {vdd_cmos})
vu2 us2 0 pwl(0 {vdd_cmos})
vu3 us3 0 pwl(0 {vdd_cmos})
vu4 us4 0 pwl(0 {vdd_cmos})
vu5 us5 0 pwl(0 {vdd_cmos})
vu6 us6 0 pwl(0 {vdd_cmos})
vu7 us7 0 pwl(0 {vdd_cmos})
vu8 us8 0 pwl(0 0)
vu9 us9 0 pwl(0 0)
vu10 us10 0 pwl(0 0)
vu11 us11 0 pwl(0 0)
vu12 us12 0 pwl(0 0)
vu13 us13 0 pwl(0 0)
vu14 us14 0 pwl(0 0)
vb0 bs0 0 pwl(0 0)
vb1 bs1 0 pwl(0 0)
vb2 bs2 0 pwl(0 0)
vb3 bs3 0 pwl(0 0)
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

* MIDDLE SLICER
xdac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 refp refn idac1 vcc vdd 0 thr_dac
xadd eqp eqn refp refn dp dn vtail vcc 0 thr_adder
xff dp dn ckdp ckdn qp qn vtail vcc 0 slicer_ff
xl1 qp qn c8fp c8fn ap an bp bn vtail vcc 0 demux2 nt=12
* The demultiplexer's clock is held at the levels of the divider's followers, with the
* first latch of path A transparent and that of path B holding, as in half of every
* 8 GHz period. A running divider put latches on both sides of the slicer's output into
* the operating point, which then failed at some codes.
vc8p c8sp 0 {vdd - 0.95}
vc8n c8sn 0 {vdd - 1.24}
rc8p c8sp c8fp 50
rc8n c8sn c8fn 50

* CLOCK
* 16 GHz, 600 mVppd into a matched load, 50 ohm per side with 12 ps edges. It rests at zero
* for the operating point, then holds ckp high (master holding, slave transparent) and
* runs a burst of eight cycles at the end of every 32 ns slot. The slots are long because
* the DAC's reference filter settles over about 30 ns after a code change, and the held
* clock lets the time steps grow while it does.
vckp cksp 0 pwl(
+ 0 0 5e-12 0 1.7e-11 0.3 3.1394e-08 0.3 3.1406e-08 -0.3 3.142525e-08 -0.3
+ 3.143725e-08 0.3 3.14565e-08 0.3 3.14685e-08 -0.3 3.148775e-08 -0.3 3.149975e-08 0.3 3.1519e-08 0.3
+ 3.1531e-08 -0.3 3.155025e-08 -0.3 3.156225e-08 0.3 3.15815e-08 0.3 3.15935e-08 -0.3 3.161275e-08 -0.3
+ 3.162475e-08 0.3 3.1644e-08 0.3 3.1656e-08 -0.3 3.167525e-08 -0.3 3.168725e-08 0.3 3.17065e-08 0.3
+ 3.17185e-08 -0.3 3.173775e-08 -0.3 3.174975e-08 0.3 3.1769e-08 0.3 3.1781e-08 -0.3 3.180025e-08 -0.3
+ 3.181225e-08 0.3 3.18315e-08 0.3 3.18435e-08 -0.3 3.186275e-08 -0.3 3.187475e-08 0.3 3.2017e-08 0.3
+ ) r=17p
vckn cksn 0 pwl(
+ 0 0 5e-12 0 1.7e-11 -0.3 3.1394e-08 -0.3 3.1406e-08 0.3 3.142525e-08 0.3
+ 3.143725e-08 -0.3 3.14565e-08 -0.3 3.14685e-08 0.3 3.148775e-08 0.3 3.149975e-08 -0.3 3.1519e-08 -0.3
+ 3.1531e-08 0.3 3.155025e-08 0.3 3.156225e-08 -0.3 3.15815e-08 -0.3 3.15935e-08 0.3 3.161275e-08 0.3
+ 3.162475e-08 -0.3 3.1644e-08 -0.3 3.1656e-08 0.3 3.167525e-08 0.3 3.168725e-08 -0.3 3.17065e-08 -0.3
+ 3.17185e-08 0.3 3.173775e-08 0.3 3.174975e-08 -0.3 3.1769e-08 -0.3 3.1781e-08 0.3 3.180025e-08 0.3
+ 3.181225e-08 -0.3 3.18315e-08 -0.3 3.18435e-08 0.3 3.186275e-08 0.3 3.187475e-08 -0.3 3.2017e-08 -0.3
+ ) r=17p
rckp cksp ckbp 50
rckn cksn ckbn 50
cckpadp ckbp 0 150f
cckpadn ckbn 0 150f
cckp ckbp ckp 100n
cckn ckbn ckn 100n
cckrxpadp ckp 0 150f
cckrxpadn ckn 0 150f
xclk ckp ckn ctap ckdp ckdn cklp ckln vtail vcc 0 clk_rx

* SPICE LEVELS
.include $ROOT/spice/demux2.sp

* OPERATING POINT
* Gear with trtol=1, because with the trapezoidal rule the step after a held stretch
* failed at a flip-flop flip with the time step near 1e-22 s.
.options noopiter method=gear trtol=1
.include $ROOT/bench/parts/trim_thermal.sp
.ic v(xff.mp)={vdd} v(xff.mn)={vdd - 0.3}

.control
* Every vector is made here, before the first analysis, so that it lives in the constant
* plot and outlasts the transient plots of the passes.
let slot = 32n
let hold = 31.4n
let ui = 62.5p
let delay = 45p
let span = 160m
let corner = $temp
let vline = 0
let code_cold = -1
let code_corner = -1
let residual = -1
let hot = -1
let ptemp = 0
let dotrim = 0
let shift = 0
let slots = 0
let k = 0
let code = 0
let bit = 0
let target = 0
let short = 0
let x = 0
let lo = 0
let hi = 0
let vzero = 0
let vlo = 0
let vhi = 0
let ones_seen = 0
let zeros_seen = 0
let measuring = 0
let trial = 0
let kind = 0
let units = 0
let rest = 0
let half = 0
let kk = 0
let level = 0
let tstop = 0
let tnext = 0
let n = 0
let idx = 0
let next = 0
let i = 0
let ts = 0
let tnow = 0
let searching = 0
let fraction = 0
let value = 0
let ones = 0
let last = 0
let offset = 0
let preset = 0
let first = 0
let tswitch = 0
let tsettled = 0
let flip_up = 0
let flip_down = 0
let found = 0
let hysteresis = 0
let hysteresis_corner = -1
let inputmv = 0
let lines = vector(22)
let previous = vector(22)
let t0 = 0
let t1 = 0
let old = 0
let new = 0

* PASSES
* The corner's own temperature trims and reads its code. The cold code is trimmed with
* every device 0 C warm and read with every device at 100 C, on the same sample.
* ngspice keeps the corner's temperature and each device takes the difference as its own
* temperature offset, because the sample's mismatch must stay through both.
foreach pass 0 1 2
  let ptemp = corner
  let dotrim = 1
  let kind = 1
  if $pass eq 1
    let ptemp = 0
    let kind = 0
  end
  if $pass eq 2
    let ptemp = 100
    let dotrim = 0
    let kind = 2
  end
  let slots = 8 * dotrim + 19 * (kind gt 0)
  if $pass eq 1 and abs(corner) lt 0.5
    let code_cold = code_corner
    let slots = 0
  end
  if slots gt 0
    if $pass gt 0
      let shift = ptemp - corner
      alterparam npn13g2 dtemp = {0+($&shift)}
      alterparam sg13_lv_nmos trise = {0+($&shift)}
      alterparam sg13_lv_pmos trise = {0+($&shift)}
      alterparam sg13_hv_nmos trise = {0+($&shift)}
      alterparam sg13_hv_pmos trise = {0+($&shift)}
      alterparam rppd trise = {0+($&shift)}
      alterparam rsil trise = {0+($&shift)}
      alterparam rhigh trise = {0+($&shift)}
      reset
    end
    let code = 128
    let bit = 128
    let k = 0
    while k lt slots

      * LINES, SHORT AND TRANSMITTER OF THE SLOT
      * A trim step drives its code with the short asserted. A reading opens the short
      * and holds the input idle for one slot. Then it bisects the transmitter's level
      * for the flip over nine slots with the decision set to zero first, and over nine
      * with it set to one, because the flip-flop remembers its last decision.
      let measuring = k - 8 * dotrim
      let preset = 0
      if measuring lt 0
        let target = code
        let short = vline
        let x = 0
      else
        let trial = measuring
        let target = code_cold
        if kind eq 1
          let target = code
        end
        let short = 0
        let x = 0
        if trial gt 0.5
          let x = (lo + hi) / 2
          let preset = -span / 2
        end
        if trial gt 9.5
          let preset = span / 2
        end
      end
      * Each source steps from its old level at the start of the slot, over 50 ps for a
      * line and the short and 12 ps for the transmitter. In a reading the transmitter
      * holds the preset level until just after the third rising edge of the burst.
      let t0 = k * slot + 20p
      let tswitch = k * slot + hold + 3.5 * ui + 10p
      let tsettled = tswitch + 12p
      let units = floor(target / 16)
      let rest = target - 16 * units
      let kk = 0
      while kk lt 15
        let lines[kk] = vline * (units gt kk)
        let kk = kk + 1
      end
      while kk lt 19
        let half = floor(rest / 2)
        let lines[kk] = vline * (rest - 2 * half)
        let rest = half
        let kk = kk + 1
      end
      let lines[19] = x / 2
      let lines[20] = -x / 2
      let lines[21] = short
      if vline gt 0
        let kk = 0
        foreach name vu0 vu1 vu2 vu3 vu4 vu5 vu6 vu7 vu8 vu9 vu10 vu11 vu12 vu13 vu14 vb0 vb1 vb2 vb3 vtxp vtxn vtrim
          let old = previous[kk]
          let new = lines[kk]
          let t1 = t0 + 50p
          if kk gt 18.5 and kk lt 20.5
            let t1 = t0 + 12p
          end
          if k eq 0
            alter $name pwl = [ 0 $&new ]
          else
            if measuring ge 1 and kk gt 18.5 and kk lt 20.5
              let first = preset / 2 * (39 - 2 * kk)
              alter $name pwl = [ 0 $&old $&t0 $&old $&t1 $&first $&tswitch $&first $&tsettled $&new ]
            else
              alter $name pwl = [ 0 $&old $&t0 $&old $&t1 $&new ]
            end
          end
          let previous[kk] = new
          let kk = kk + 1
        end
      end

      * RUN TO THE END OF THE SLOT
      if k eq 0
        delete all
        let kk = 1
        while kk lt slots
          let tnext = kk * slot + 20p
          stop when time = $&tnext
          let kk = kk + 1
        end
        let tstop = slots * slot + 20p
        tran 5p $&tstop 0 200p
        if vline le 0
          let vline = v(vdd)[0]
          let kk = 0
          while kk lt 22
            let previous[kk] = vline * ((kk lt 8) or (kk eq 21))
            let kk = kk + 1
          end
        end
      else
        resume
      end

      * DECISIONS
      * The last four of the burst count, each read 45 ps after its rising clock edge on
      * the slicer's output pair, which carries the demultiplexer's input.
      let n = length(time)
      let idx = n - 2
      let last = v(eqp)[n - 1] - v(eqn)[n - 1]
      let ones = 0
      let i = 7
      while i gt 3
        let ts = k * slot + hold + (i + 0.5) * ui + delay
        let searching = 1
        while searching gt 0
          let tnow = time[$&idx]
          if tnow gt ts and idx gt 0
            let idx = idx - 1
          else
            let searching = 0
          end
        end
        let next = idx + 1
        let fraction = (ts - time[$&idx]) / (time[$&next] - time[$&idx])
        let value = v(qp)[$&idx] - v(qn)[$&idx]
        let value = value + fraction * (v(qp)[$&next] - v(qn)[$&next] - value)
        let ones = ones + (value gt 0)
        let i = i - 1
      end

      let inputmv = 1000 * (last - vzero * (measuring ge 1))
      echo "slot $&k at $&ptemp C: code $&target, input $&inputmv mV, ones $&ones of 4"

      * TRIM STEP
      * As the sequencer does: keep the bit while at least half of the decisions are ones,
      * then try the next lower bit.
      if measuring lt 0
        if 2 * ones lt 4
          let code = code - bit
        end
        let code = code + floor(bit / 2)
        let bit = floor(bit / 2)
        if measuring eq -1
          if $pass eq 0
            let code_corner = code
          else
            let code_cold = code
          end
          echo "trim at $&ptemp C: code $&code"
        end
      end

      * READING
      * Each flip lies between the highest level read as zeros and the lowest read as
      * ones, taken at the slicer input. The offset is the distance of their mean from
      * the idle input, and their difference is the flip-flop's hysteresis.
      if measuring ge 0
        if trial gt 0.5
          if 2 * ones ge 4
            let hi = x
            let vhi = last
            let ones_seen = 1
          else
            let lo = x
            let vlo = last
            let zeros_seen = 1
          end
        end
        if trial eq 0 or trial eq 9
          if trial eq 0
            let vzero = last
          else
            let flip_up = (vlo + vhi) / 2
            let found = ones_seen * zeros_seen
          end
          let lo = -span / 2
          let hi = span / 2
          let ones_seen = 0
          let zeros_seen = 0
        end
        if trial eq 18
          let flip_down = (vlo + vhi) / 2
          let found = found * ones_seen * zeros_seen
          if found gt 0.5
            let offset = 1000 * ((flip_up + flip_down) / 2 - vzero)
            let hysteresis = 1000 * (flip_up - flip_down)
            echo "offset at $&ptemp C, code $&target: $&offset mV, hysteresis $&hysteresis mV"
            if kind eq 1
              let residual = abs(offset)
              let hysteresis_corner = hysteresis
            else
              let hot = abs(offset)
            end
          else
            echo "trim: no flip within the transmitter's span at $&ptemp C, code $&target"
          end
        end
      end
      let k = k + 1
    end
  end
end

* FIGURES
* A reading that found no flip leaves its figure unprinted, so the run fails.
echo "trim_code = $&code_corner"
echo "cold_trim_code = $&code_cold"
if residual ge 0
  echo "residual_mv = $&residual"
  echo "hysteresis_mv = $&hysteresis_corner"
end
if hot ge 0
  echo "hot_residual_mv = $&hot"
end
rusage
.endc
.end
