Middle slicer offset trim from both edges of the flip, with mismatch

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
* Idle at the operating point, 50 ohm per side behind the pads and the board capacitors.
* The readings ramp it through the slicer's flip. The short stays asserted throughout, as
* in the sequencer's trim. It holds both inputs at one DC level but leaves about 87% of a
* signal at the slicer, which is why a trim needs an idle partner and why the transmitter
* can still move the input here.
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
* The slicer level joins DAC, adder and flip-flop with the routes between them.
xs1 eqp eqn ckdp ckdn qp qn u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 idac1 vtail vcc vdd 0 slicer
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
* for the operating point, because the couplings keep the level that they see there and a
* clock held low at the start never crossed zero at the flip-flop. It then runs through
* every reading and otherwise holds ckp low (master transparent, slave holding).
vckp cksp 0 pwl(0 0)
vckn cksn 0 pwl(0 0)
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
.include $ROOT/spice/slicer.sp
.include $ROOT/spice/demux2.sp

* OPERATING POINT
* Every pass starts at code 128 with the short asserted and the transmitter idle, from
* the nodesets of that state at typical, because a start from them at another code
* fails. They are the bench's own operating point (make trim-nodesets), and direct
* iteration converges from them at 0 and 27 C. Above 50 C the control section flags
* every npn13G2 off first, because ngspice otherwise starts each junction at a voltage
* set by the 27 C saturation current, and from there every method failed on two of the
* 20 mismatch samples. Gear with trtol=1, because with the default tolerance the first
* clock edge after the start or a held stretch stopped some samples with the time step
* near 1e-21 s.
.options method=gear trtol=1
.include $ROOT/bench/parts/trim_nodesets.sp
.ic v(xs1.xff.mp)={vdd} v(xs1.xff.mn)={vdd - 0.3}

.control
* Every vector is made here, before the first analysis, so that it lives in the constant
* plot and outlasts the transient plots of the passes.
let ui = 62.5p
let delay = 45p
let lsb = 2.4m
let coarse_span = 30m
let coarse_step = 12m
let fine_step = 2m
let margin = 1.5m
let presets = 2
let tops = 1
let corner = $temp
let vline = @vdd[dc]
let gain = 0.3
let ptemp = 0
let largest = 200p
let shift = 0
let run = 0
let state = 0
let guard = 0
let tries = 0
let rereads = 0
let code = 128
let target = 128
let code_corner = -1
let code_cold = -1
let step = lsb
let band = -1
let hot_band = -1
let offset = 0
let offset_found = 0
let offset_cold = 0
let middle_128 = 0
let middle_cold = 0
let residual = -1
let hot = -1
let cold_predicted = 0
let centre = 0
let half = 0
let delta = 0
let ramp = 0
let cycles = 0
let last = 0
let vzero = 0
let idle = 0
let probe = 10m
let adder = 0
let moved = 0
let probes = vector(6)
let t0 = 0
let t1 = 0
let tend = 0
let tr = 0
let ta = 0
let ts = 0
let n = 0
let idx = 0
let next = 0
let fraction = 0
let value = 0
let k = 0
let kk = 0
let i = 0
let units = 0
let rest = 0
let bits = 0
let old = 0
let new = 0
let low = 0
let high = 0
let up = 0
let down = 0
let up_found = 0
let down_found = 0
let found = 0
let middle = 0
let width = 0
let settle = 0
let clock_level = 0
let tx_level = 0
let lines = vector(19)
let previous = vector(19)
let decisions = vector(500)
let inputs = vector(500)
let clock = vector(4000)
let tx = vector(20)

* PASSES
* The corner's own temperature trims and reads its code. The cold code is found with
* every device 0 C warm and read with every device at 100 C, on the same sample.
* ngspice keeps the corner's temperature and each device takes the difference as its own
* temperature offset, because the sample's mismatch must stay through both.
foreach pass 0 1 2
  let ptemp = corner
  let run = 1
  if $pass eq 1
    let ptemp = 0
    if abs(corner) lt 0.5
      let run = 0
      let code_cold = code_corner
      let middle_cold = middle_128
      let offset_cold = offset
    end
  end
  if $pass eq 2
    let ptemp = 100
  end
  if $pass gt 0 and code_corner lt 0
    let run = 0
  end
  if $pass eq 2 and code_cold lt 0
    let run = 0
  end
  if run gt 0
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
    * Above 50 C a time step is at most 20 ps. With 50 ps or more, mismatch sample 4
    * stopped 1.9 ns into the held clock of its hot pass, with the time step too small in
    * the clock receiver's follower xclk.xq4 after a NaN in its temperature limiting,
    * although no node moved there. The held stretches then take about 500 steps.
    let largest = 200p
    if ptemp gt 50
      let largest = 20p
.include $ROOT/bench/parts/trim_off.sp
    end

    * OPERATING POINT OF THE PASS
    * Code 128, the transmitter idle and the clock at rest. The run stops at the end of
    * every segment, where the sources of the next one are written.
    let kk = 0
    while kk lt 19
      let previous[kk] = vline * (kk lt 8)
      let kk = kk + 1
    end
    let code = 128
    let clock_level = 0
    let tx_level = 0
    delete all
    save eqp eqn qp qn xs1.dp xs1.dn ctap vtail idac1 rxp rxn ckp ckn xctle.ea
    let tend = 20p
    stop when time = $&tend
    tran 2p 10u 0 $&largest
    let n = 0
    let n = length(time)

    * When direct iteration, gmin and source stepping all fail, ngspice ends in its
    * transient op, whose 10 us leave the 100 nF couplings charging and the CTLE off
    * (sample 17 at 0 C). Such a start is repeated once with every npn13G2 flagged off,
    * from where source stepping converged there.
    if n gt 1 and abs(ptemp - corner) gt 0.5
      if v(xctle.ea)[0] lt 0.3
        echo "trim: the start at $&ptemp C left the CTLE off, so it is repeated with every npn13G2 flagged off"
        reset
.include $ROOT/bench/parts/trim_off.sp
        delete all
        save eqp eqn qp qn xs1.dp xs1.dn ctap vtail idac1 rxp rxn ckp ckn xctle.ea
        stop when time = $&tend
        tran 2p 10u 0 $&largest
        let n = 0
        let n = length(time)
      end
    end
    if n gt 1
      if v(xctle.ea)[0] lt 0.3
        echo "trim: no operating point at $&ptemp C with the CTLE on"
        let n = 0
      end
    end
    if n lt 2
      echo "trim: no operating point at $&ptemp C"
      let run = 0
    else
      let last = n - 1
      let vzero = v(eqp)[$&last] - v(eqn)[$&last]
      if $pass eq 0
        let idle = vzero
      end
    end

    * START CHECK
    * Nodesets made from other netlists can still converge, to a start that the first
    * clock edge then cannot leave, so the typical corner's start is compared with them.
    if $pass eq 0 and n gt 1 and abs(corner - 27) lt 0.5 and abs(vline - 1.2) lt 0.001
.include $ROOT/bench/parts/trim_start_check.sp
      if start_stale gt 0
        echo "trim: the start parts do not match the netlists; run make trim-nodesets"
      end
    end

    * SEGMENTS
    * 1 coarse reading at code 128, 2 fine reading at code 128, 3 settle at a new code,
    * 4 fine reading at the trimmed code. The corner's pass runs 1, 2, 3, 4; the cold
    * pass only 2, centred on the corner's reading; the hot pass 3 to the cold code,
    * then 4 centred on the cold middle moved by the expected drift.
    * The coarse reading is centred where the idle input alone would put the flip, because
    * the front end's offset (up to 19 mV) is most of the correction and the slicer's own
    * spreads by under 5 mV sigma. A span that misses an edge is moved and widened below.
    let state = 0
    if run gt 0
      let state = 1
      let centre = -idle
      let half = coarse_span
      let delta = coarse_step
      if $pass eq 1
        let state = 2
        let centre = middle_128
        let half = band / 2 + 0.004 * abs(ptemp - corner) * abs(offset) + margin
        let delta = fine_step
      end
      if $pass eq 2
        let state = 3
        let target = code_cold
      end
    end
    let tries = 0
    let rereads = 0
    let guard = 0
    while state gt 0 and guard lt 12
      let guard = guard + 1
      let t0 = tend

      * SETTLE
      * The clock is held and the transmitter returns to idle. It then steps the input by
      * the probe for 0.4 ns, which gives the adder's gain from its signal input. The lines
      * then step to the target code, and the adder's output at the end, less that gain
      * times any change of the input, gives the threshold's move at the slicer input. The
      * DAC's reference filter settles with a time constant near 1.5 ns, so we wait 2 ns
      * for every factor of e in the change down to 0.05 LSB, plus 1 ns.
      if state eq 3
        let units = floor(target / 16)
        let rest = target - 16 * units
        let kk = 0
        while kk lt 15
          let lines[kk] = vline * (units gt kk)
          let kk = kk + 1
        end
        while kk lt 19
          let bits = floor(rest / 2)
          let lines[kk] = vline * (rest - 2 * bits)
          let rest = bits
          let kk = kk + 1
        end
        let ta = t0 + 850p
        let t1 = ta + 50p
        let kk = 0
        foreach name vu0 vu1 vu2 vu3 vu4 vu5 vu6 vu7 vu8 vu9 vu10 vu11 vu12 vu13 vu14 vb0 vb1 vb2 vb3
          let old = previous[kk]
          let new = lines[kk]
          alter $name pwl = [ 0 $&old $&ta $&old $&t1 $&new ]
          let previous[kk] = new
          let kk = kk + 1
        end
        let t1 = t0 + 12p
        alter vckp pwl = [ 0 $&clock_level $&t0 $&clock_level $&t1 -0.3 ]
        let old = -clock_level
        alter vckn pwl = [ 0 $&old $&t0 $&old $&t1 0.3 ]
        let clock_level = -0.3
        let high = probe / gain
        let tx[0] = 0
        let tx[1] = tx_level
        let tx[2] = t0
        let tx[3] = tx_level
        let tx[4] = t0 + 25p
        let tx[5] = 0
        let tx[6] = t0 + 400p
        let tx[7] = 0
        let tx[8] = t0 + 425p
        let tx[9] = high
        let tx[10] = t0 + 800p
        let tx[11] = high
        let tx[12] = t0 + 825p
        let tx[13] = 0
        let txp = vector(14)
        let txn = vector(14)
        let kk = 0
        while kk lt 14
          let txp[kk] = tx[kk]
          let txn[kk] = tx[kk]
          if kk - 2 * floor(kk / 2) gt 0.5
            let txp[kk] = tx[kk] / 2
            let txn[kk] = -tx[kk] / 2
          end
          let kk = kk + 1
        end
        alter vtxp pwl = txp
        alter vtxn pwl = txn
        let tx_level = 0
        let settle = 2n * ln((abs(target - code) + (target eq code)) / 0.05) + 1n
        let tend = ta + settle
        stop when time = $&tend
        resume
        let n = 0
        let n = length(time)
        let last = n - 1
        let state = 4
        if time[$&last] lt tend - 1p
          echo "trim: the transient stopped at $&ptemp C while settling at code $&target"
          let state = 0
        else
          foreach moment 1 2 3
            let ts = t0 + 375p
            if $moment eq 2
              let ts = t0 + 775p
            end
            if $moment eq 3
              let ts = tend - 1p
            end
            let idx = floor(mean(time lt ts) * n + 0.5) - 1
            let next = idx + 1
            let fraction = (ts - time[$&idx]) / (time[$&next] - time[$&idx])
            let kk = 2 * $moment - 2
            let value = v(eqp)[$&idx] - v(eqn)[$&idx]
            let probes[kk] = value + fraction * (v(eqp)[$&next] - v(eqn)[$&next] - value)
            let kk = kk + 1
            let value = v(xs1.dp)[$&idx] - v(xs1.dn)[$&idx]
            let probes[kk] = value + fraction * (v(xs1.dp)[$&next] - v(xs1.dn)[$&next] - value)
          end
          let adder = (probes[3] - probes[1]) / (probes[2] - probes[0])
          let moved = -(probes[5] - probes[1] - adder * (probes[4] - probes[0])) / adder
        end

        * THE LOGIC'S CODE
        * The sequencer keeps the highest code at which at least half the decisions are
        * ones, which is the highest code whose middle lies at or below the idle input.
        * The first change uses the nominal step and always leaves code 128, so that it
        * gives the sample's own step at the slicer input. The code is taken again with
        * that step, and a second change moves there.
        if state eq 4 and $pass eq 0 and tries lt 1
          let step = moved / (target - code)
        end
        let code = target
        if state eq 4 and $pass eq 0 and tries lt 1
          let target = 128 + floor(-middle_128 / step)
          let target = target * (target gt 0) - (target - 255) * (target gt 255)
          let tries = 1
          if abs(target - code) gt 0.5
            let state = 3
          end
        end
        if state eq 4
          let tries = 0
          let centre = middle_128 + step * (code - 128)
          let half = band / 2 + margin
          let delta = fine_step
          if $pass eq 2
            let centre = cold_predicted + 0.2 * offset_cold
            let half = band / 2 + 0.2 * abs(offset_cold) + margin
          end
        end
      else

        * READING
        * The transmitter sits below the span for two decisions, ramps up through it in
        * steps of delta a decision, sits above it for one and ramps down again, while the
        * clock runs. Each edge lies between the inputs of the decisions on either side of
        * its first change, read at the rising clock edge, which ends the master's tracking.
        * A lag of the input or of the decision moves both edges the same way along the
        * ramp, so it drops out of their middle.
        let ramp = ceil(2 * half / delta)
        let cycles = presets + 2 * ramp + tops
        let low = (centre - half) / gain
        let high = (centre + half) / gain
        let clock[0] = 0
        let clock[1] = clock_level
        let clock[2] = t0
        let clock[3] = clock_level
        let clock[4] = t0 + 12p
        let clock[5] = -0.3
        let i = 6
        let k = 0
        while k lt cycles
          let tr = t0 + 60p + k * ui
          let clock[i] = tr - 6p
          let clock[i + 1] = -0.3
          let clock[i + 2] = tr + 6p
          let clock[i + 3] = 0.3
          let clock[i + 4] = tr + 25.25p
          let clock[i + 5] = 0.3
          let clock[i + 6] = tr + 37.25p
          let clock[i + 7] = -0.3
          let i = i + 8
          let k = k + 1
        end
        let clockp = vector(i)
        let clockn = vector(i)
        let kk = 0
        while kk lt i
          let clockp[kk] = clock[kk]
          let clockn[kk] = clock[kk]
          let clockp[kk + 1] = clock[kk + 1]
          let clockn[kk + 1] = -clock[kk + 1]
          let kk = kk + 2
        end
        alter vckp pwl = clockp
        alter vckn pwl = clockn
        let clock_level = -0.3
        let ta = t0 + 60p + (presets - 0.5) * ui
        let tx[0] = 0
        let tx[1] = tx_level
        let tx[2] = t0
        let tx[3] = tx_level
        let tx[4] = t0 + 25p
        let tx[5] = low
        let tx[6] = ta
        let tx[7] = low
        let tx[8] = ta + ramp * ui
        let tx[9] = high
        let tx[10] = ta + (ramp + tops) * ui
        let tx[11] = high
        let tx[12] = ta + (2 * ramp + tops) * ui
        let tx[13] = low
        let txp = vector(14)
        let txn = vector(14)
        let kk = 0
        while kk lt 14
          let txp[kk] = tx[kk]
          let txn[kk] = tx[kk]
          if kk - 2 * floor(kk / 2) gt 0.5
            let txp[kk] = tx[kk] / 2
            let txn[kk] = -tx[kk] / 2
          end
          let kk = kk + 1
        end
        alter vtxp pwl = txp
        alter vtxn pwl = txn
        let tx_level = low
        let tend = t0 + 60p + cycles * ui
        stop when time = $&tend
        resume
        let n = 0
        let n = length(time)
        let last = n - 1
        if time[$&last] lt tend - 1p
          echo "trim: the transient stopped at $&ptemp C in a reading at code $&code"
          let state = 0
        else

          * DECISIONS
          let k = 0
          while k lt cycles
            foreach lag 0 1
              let ts = t0 + 60p + k * ui + $lag * delay
              let idx = floor(mean(time lt ts) * n + 0.5) - 1
              let next = idx + 1
              let fraction = (ts - time[$&idx]) / (time[$&next] - time[$&idx])
              if $lag eq 0
                let value = v(eqp)[$&idx] - v(eqn)[$&idx]
                let inputs[k] = value + fraction * (v(eqp)[$&next] - v(eqn)[$&next] - value) - vzero
              else
                let value = v(qp)[$&idx] - v(qn)[$&idx]
                let decisions[k] = (value + fraction * (v(qp)[$&next] - v(qn)[$&next] - value)) gt 0
              end
            end
            let k = k + 1
          end

          * EDGES
          let up_found = 0
          let down_found = 0
          let k = presets
          while k lt presets + ramp + tops
            if up_found lt 0.5 and decisions[k] gt 0.5
              let i = k - 1
              let up = (inputs[k] + inputs[$&i]) / 2
              let up_found = 1
            end
            let k = k + 1
          end
          while k lt cycles
            if down_found lt 0.5 and decisions[k] lt 0.5
              let i = k - 1
              let down = (inputs[k] + inputs[$&i]) / 2
              let down_found = 1
            end
            let k = k + 1
          end
          let i = presets - 1
          let k = presets + ramp + tops - 1
          if abs(high - low) gt 0
            let gain = (inputs[k] - inputs[$&i]) / (high - low)
          end
          let found = up_found * down_found * (decisions[$&i] lt 0.5) * (decisions[$&k] gt 0.5)
          let middle = (up + down) / 2
          let width = up - down
          let value = 1000 * middle
          let old = 1000 * width
          echo "reading at $&ptemp C, code $&code, span $&half V: found $&found, middle $&value mV, band $&old mV"

          * A reading whose span missed an edge is repeated once or twice, moved towards
          * the missing edge and widened.
          if found lt 0.5
            let tries = tries + 1
            if tries gt 2
              echo "trim: no flip within the reading's span at $&ptemp C, code $&code"
              let state = 0
            end
            if decisions[$&i] gt 0.5 or (up_found gt 0.5 and down_found lt 0.5)
              let centre = centre - half
            else
              let centre = centre + half
            end
            let half = 1.5 * half
          else
            let tries = 0

            * NEXT SEGMENT
            if state eq 1
              let state = 2
              let centre = middle
              let half = width / 2 + delta / 2 + margin / 2
              let delta = fine_step
            else
              if state eq 2
                if $pass eq 0
                  let middle_128 = middle
                  let offset = middle - step / 2
                  let band = width
                  let offset_found = 1
                  let state = 3
                  let target = 128 + floor(-middle / lsb)
                  let target = target + (target eq 128)
                  let target = target * (target gt 0) - (target - 255) * (target gt 255)
                else
                  let middle_cold = middle
                  let offset_cold = middle - step / 2
                  let code_cold = 128 + floor(-middle / step)
                  let code_cold = code_cold * (code_cold gt 0) - (code_cold - 255) * (code_cold gt 255)
                  let cold_predicted = middle + step * (code_cold - 128)
                  let state = 0
                end
              else
                * The sequencer would move on from a code whose middle lies above the idle
                * input, or more than a step below it, so the corner's pass moves one code
                * and reads once more.
                let target = code - (middle gt 0) + (middle lt -step)
                let target = target * (target gt 0) - (target - 255) * (target gt 255)
                if $pass eq 0 and rereads lt 1 and abs(target - code) gt 0.5
                  let rereads = 1
                  let tries = 1
                  let state = 3
                else
                  if $pass eq 0
                    let code_corner = code
                    let residual = abs(middle)
                    if abs(corner) lt 0.5
                      let code_cold = code
                      let middle_cold = middle
                      let cold_predicted = middle
                    end
                  else
                    let hot = abs(middle)
                    let hot_band = width
                  end
                  let value = 1000 * middle
                  echo "trimmed middle at $&ptemp C, code $&code: $&value mV"
                  let state = 0
                end
              end
            end
          end
        end
      end
    end
    rusage traniter tranpoints
  end
end

* FIGURES
* A reading that found no flip leaves its figures unprinted, so the run fails.
echo "trim_code = $&code_corner"
echo "cold_trim_code = $&code_cold"
let value = 1000 * step
echo "step_mv = $&value"
* The offset that the trim corrects, measured from the idle input, is the slicer's own
* offset less the idle input, which carries the front end's offset.
if offset_found gt 0.5
  let value = 1000 * offset
  echo "offset_mv = $&value"
  let value = 1000 * (offset + idle)
  echo "slicer_offset_mv = $&value"
  let value = 1000 * idle
  echo "idle_input_mv = $&value"
end
if residual ge 0
  let value = 1000 * residual
  echo "residual_mv = $&value"
  let value = 1000 * band
  echo "band_mv = $&value"
end
if hot ge 0
  let value = 1000 * cold_predicted
  echo "cold_middle_mv = $&value"
  let value = 1000 * hot
  echo "hot_residual_mv = $&value"
  let value = 1000 * hot_band
  echo "hot_band_mv = $&value"
end
rusage elapsed
.endc
.end
