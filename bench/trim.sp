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
* for the operating point, then holds ckp low (master transparent, slave holding) apart
* from a burst of three cycles at the end of every slot. The control section writes the
* bursts of each pass.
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
.include $ROOT/spice/demux2.sp

* OPERATING POINT
* Every pass starts at code 128 with the short asserted and the transmitter idle, from
* the nodesets of that state at typical, because a start from them at another code
* fails. Below 50 C direct iteration converges from them in about 20 steps. Above 50 C
* the control section flags every npn13G2 off first, because ngspice otherwise starts
* each junction at a voltage set by the 27 C saturation current, and from there every
* method failed on two of the 20 mismatch samples. Gear with trtol=1, because with the
* default tolerance the step at the first clock edge after a held stretch fell to 1e-21 s.
.options method=gear trtol=1
.include $ROOT/bench/parts/trim_nodesets.sp
.ic v(xff.mp)={vdd} v(xff.mn)={vdd - 0.3}

.control
* Every vector is made here, before the first analysis, so that it lives in the constant
* plot and outlasts the transient plots of the passes.
let ui = 62.5p
let delay = 45p
let span = 80m
let steps = 7
let cycles = 3
let settle = 32n
let reading_hold = 1n
let preset_hold = 0.3n
let start_hold = 0.3n
let corner = $temp
let vline = @vdd[dc]
let code_cold = -1
let code_corner = -1
let residual = -1
let band = 0
let hot = -1
let hot_band = 0
let ptemp = 0
let dotrim = 0
let kind = 0
let shift = 0
let slots = 0
let k = 0
let c = 0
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
let preset_failed = 0
let above = 0
let below = 0
let above_found = 0
let below_found = 0
let measuring = 0
let reading = 0
let edge = 0
let step = 0
let preset = 0
let counted = 0
let decided = 0
let units = 0
let rest = 0
let half = 0
let kk = 0
let idx = 0
let tstop = 0
let tnext = 0
let tburst = 0
let n = 0
let next = 0
let i = 0
let ts = 0
let tnow = 0
let searching = 0
let fraction = 0
let value = 0
let ones = 0
let input = 0
let offset = 0
let width = 0
let inputmv = 0
let t0 = 0
let t1 = 0
let old = 0
let new = 0
let lines = vector(22)
let previous = vector(22)
let most = 9 + 4 * steps
let starts = vector(most)
let holds = vector(most)
let bursts = vector(most)
let clock = vector(8 + 8 * cycles * most)
let clockp = vector(8)
let clockn = vector(8)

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
  let slots = 8 * dotrim + (1 + 4 * steps) * (kind gt 0)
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
    if ptemp gt 50
.include $ROOT/bench/parts/trim_off.sp
    end

    * SLOTS
    * A slot after a code change holds the clock while the DAC's reference filter settles
    * to about 0.07 LSB, in 32 ns for the first trim change of 64 LSB and in proportion
    * to the logarithm of the change after it. The first trim slot starts at code 128
    * from the operating point, so it is short. The first reading slot opens the short
    * and, in the hot pass, sets the cold code, so it settles in full. A preset slot
    * only has to leave its decision in the slave, so it gets one clock cycle after the
    * input has crossed the threshold.
    let k = 0
    let tnext = 0
    while k lt slots
      let measuring = k - 8 * dotrim
      let holds[k] = settle
      let bursts[k] = cycles
      if measuring lt 0
        let holds[k] = settle * (ln(20) + (7 - k) * ln(2)) / (ln(20) + 6 * ln(2))
        if k eq 0
          let holds[k] = start_hold
        end
      end
      if measuring gt 0
        let holds[k] = reading_hold
        let reading = measuring - 1
        if reading - 2 * floor(reading / 2) lt 0.5
          let holds[k] = preset_hold
          let bursts[k] = 1
        end
      end
      let starts[k] = tnext
      let tnext = tnext + holds[k] + (bursts[k] + 1) * ui
      let k = k + 1
    end
    let tstop = tnext + 20p

    * BURSTS
    let clock[0] = 0
    let clock[1] = 0
    let clock[2] = 5p
    let clock[3] = 0
    let clock[4] = 17p
    let clock[5] = -0.3
    let idx = 6
    let k = 0
    while k lt slots
      let c = 0
      while c lt bursts[k]
        let tburst = starts[k] + holds[k] - 6p + c * ui
        let clock[idx] = tburst
        let clock[idx + 1] = -0.3
        let clock[idx + 2] = tburst + 12p
        let clock[idx + 3] = 0.3
        let clock[idx + 4] = tburst + 31.25p
        let clock[idx + 5] = 0.3
        let clock[idx + 6] = tburst + 43.25p
        let clock[idx + 7] = -0.3
        let idx = idx + 8
        let c = c + 1
      end
      let k = k + 1
    end
    let clock[idx] = tstop
    let clock[idx + 1] = -0.3
    let clockp = vector(idx + 2)
    let clockn = vector(idx + 2)
    let i = 0
    while i le idx
      let clockp[i] = clock[i]
      let clockn[i] = clock[i]
      let clockp[i + 1] = clock[i + 1]
      let clockn[i + 1] = -clock[i + 1]
      let i = i + 2
    end
    alter vckp pwl = clockp
    alter vckn pwl = clockn

    * OPERATING POINT OF THE PASS
    * Code 128, the short asserted and the transmitter idle. The run stops at the start
    * of every slot, where the sources of the slot are written.
    let kk = 0
    while kk lt 22
      let previous[kk] = vline * ((kk lt 8) or (kk eq 21))
      let kk = kk + 1
    end
    delete all
    let k = 0
    while k lt slots
      let tnext = starts[k] + 20p
      stop when time = $&tnext
      let k = k + 1
    end
    tran 5p $&tstop 0 200p
    let n = 0
    let n = length(time)
    if n lt 2
      echo "trim: no operating point at $&ptemp C"
      let slots = 0
    end

    let code = 128
    let bit = 128
    let k = 0
    while k lt slots

      * LINES, SHORT AND TRANSMITTER OF THE SLOT
      * A trim step drives its code with the short asserted. A reading opens the short
      * and holds the input idle for one slot. It then finds the flip twice, once coming
      * down after ones and once coming up after zeros, each by bisecting the
      * transmitter's level. Every level is preceded by a preset slot at the end of the
      * span on the side of the approach, which must decide as the preset, or the reading
      * prints nothing. The span is held to 80 mV (about 25 mV at the slicer input),
      * because at 100 C presets at 80 mV, half a wider span, stopped two mismatch
      * samples with the time step too small.
      let measuring = k - 8 * dotrim
      let preset = 0
      if measuring lt 0
        let target = code
        let short = vline
        let x = 0
      else
        let target = code_cold
        if kind eq 1
          let target = code
        end
        let short = 0
        let x = 0
        if measuring gt 0.5
          let reading = measuring - 1
          let edge = floor(reading / (2 * steps))
          let step = floor((reading - 2 * steps * edge) / 2)
          let preset = (reading - 2 * steps * edge - 2 * step) lt 0.5
          if preset gt 0.5
            if step eq 0
              let lo = -span / 2
              let hi = span / 2
              let ones_seen = 0
              let zeros_seen = 0
            end
            let x = (1 - 2 * edge) * span / 2
          else
            let x = (lo + hi) / 2
          end
        end
      end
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

      * Each source steps from its old level at the start of the slot, over 50 ps for a
      * line and the short and 12 ps for the transmitter.
      let t0 = starts[k] + 20p
      let kk = 0
      foreach name vu0 vu1 vu2 vu3 vu4 vu5 vu6 vu7 vu8 vu9 vu10 vu11 vu12 vu13 vu14 vb0 vb1 vb2 vb3 vtxp vtxn vtrim
        let old = previous[kk]
        let new = lines[kk]
        let t1 = t0 + 50p
        if kk gt 18.5 and kk lt 20.5
          let t1 = t0 + 12p
        end
        alter $name pwl = [ 0 $&old $&t0 $&old $&t1 $&new ]
        let previous[kk] = new
        let kk = kk + 1
      end
      resume

      * DECISIONS
      * The master tracks the input through the held stretch. Held in its decision for
      * the 30 ns of a code change instead, it kept that decision against more than 10 mV
      * of overdrive on a mismatch sample through a burst of six cycles. The last two
      * decisions of a burst count, each read 45 ps after its rising clock edge on the
      * slicer's output pair, which carries the demultiplexer's input. The input is read
      * at the rising edge of the last one.
      let n = 0
      let n = length(time)
      let tnow = 0
      if n gt 1
        let tnow = time[n - 1]
      end
      if tnow lt starts[k] + holds[k] + bursts[k] * ui + delay
        echo "trim: the transient stopped at $&ptemp C, slot $&k"
        break
      end
      let counted = 2
      if bursts[k] lt 2
        let counted = 1
      end
      let idx = n - 2
      let ones = 0
      let i = bursts[k] - 1
      while i gt bursts[k] - 1 - counted
        foreach lag 1 0
          let ts = starts[k] + holds[k] + i * ui + $lag * delay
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
          if $lag eq 1
            let value = v(qp)[$&idx] - v(qn)[$&idx]
            let value = value + fraction * (v(qp)[$&next] - v(qn)[$&next] - value)
            let ones = ones + (value gt 0)
          else
            if i eq bursts[k] - 1
              let input = v(eqp)[$&idx] - v(eqn)[$&idx]
              let input = input + fraction * (v(eqp)[$&next] - v(eqn)[$&next] - input)
            end
          end
        end
        let i = i - 1
      end

      let inputmv = 1000 * (input - vzero * (measuring ge 1))
      echo "slot $&k at $&ptemp C: code $&target, input $&inputmv mV, ones $&ones of $&counted"

      * TRIM STEP
      * As the sequencer does: keep the bit while at least half of the decisions are ones,
      * then try the next lower bit.
      if measuring lt 0
        if 2 * ones lt counted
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
      * A level counts for the side of its preset only while both decisions keep the
      * preset's value, so that both approaches judge alike. Each edge lies between the
      * highest input read as zeros and the lowest read as ones. The offset is the
      * distance of the middle of the two edges from the idle input, and the band is
      * the upper edge less the lower.
      if measuring eq 0
        let vzero = input
        let preset_failed = 0
        let above_found = 0
        let below_found = 0
      end
      if measuring gt 0.5
        if preset gt 0.5
          if ones ne (1 - edge)
            let preset_failed = 1
          end
        else
          let decided = ones gt 0
          if edge lt 0.5
            let decided = ones gt 1
          end
          if decided gt 0.5
            let hi = x
            let vhi = input
            let ones_seen = 1
          else
            let lo = x
            let vlo = input
            let zeros_seen = 1
          end
          if step eq steps - 1
            if ones_seen * zeros_seen gt 0.5
              if edge lt 0.5
                let above = (vlo + vhi) / 2
                let above_found = 1
              else
                let below = (vlo + vhi) / 2
                let below_found = 1
              end
            end
            if edge gt 0.5
              if above_found * below_found gt 0.5 and preset_failed lt 0.5
                let offset = 1000 * ((above + below) / 2 - vzero)
                let width = 1000 * (below - above)
                echo "offset at $&ptemp C, code $&target: $&offset mV, band $&width mV"
                if kind eq 1
                  let residual = abs(offset)
                  let band = width
                else
                  let hot = abs(offset)
                  let hot_band = width
                end
              else
                echo "trim: no flip within the transmitter's span at $&ptemp C, code $&target"
              end
            end
          end
        end
      end
      let k = k + 1
    end
  end
end

* FIGURES
* A reading that found no flip leaves its figures unprinted, so the run fails.
echo "trim_code = $&code_corner"
echo "cold_trim_code = $&code_cold"
if residual ge 0
  echo "residual_mv = $&residual"
  echo "band_mv = $&band"
end
if hot ge 0
  echo "hot_residual_mv = $&hot"
  echo "hot_band_mv = $&hot_band"
end
rusage
.endc
.end
