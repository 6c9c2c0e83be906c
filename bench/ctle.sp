Islenta CTLE: boost, DC gain and large-signal figures from the pad

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias

* STATIC CONTROLS
* trim switch open; the code is stepped below
Vcode1 code1_in 0 {vdd_cmos}
Vcode0 code0_in 0 {vdd_cmos}
Vtrim trim_in 0 0
Xlvl1 code1_in code1 code1b vcc vdd 0 lvl_up
Xlvl0 code0_in code0 code0b vcc vdd 0 lvl_up
Xlvlt trim_in trim trimb vcc vdd 0 lvl_up

* SOURCE, 50 OHM A SIDE
* The source is DC coupled with its common mode on ctap, so that the DC levels below see
* the same pad voltages as the board-coupled transmitter does at low frequency.
Vdiff diff 0 dc 0 ac 1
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

* LOAD
* The three slicer inputs, each a thr_adder with its thr_dac at code 128. Each adder output
* carries 10 fF in place of slicer_ff.
Vhi hi 0 {vdd_cmos}
Vlo lo 0 0
Xdac0 lo lo lo lo lo lo lo hi ref0p ref0n idac0 vcc vdd 0 thr_dac
Xdac1 lo lo lo lo lo lo lo hi ref1p ref1n idac1 vcc vdd 0 thr_dac
Xdac2 lo lo lo lo lo lo lo hi ref2p ref2n idac2 vcc vdd 0 thr_dac
Xadd0 outp outn ref0p ref0n sum0p sum0n vtail vcc 0 thr_adder
Xadd1 outp outn ref1p ref1n sum1p sum1n vtail vcc 0 thr_adder
Xadd2 outp outn ref2p ref2n sum2p sum2n vtail vcc 0 thr_adder
Csum0p sum0p 0 10f
Csum0n sum0n 0 10f
Csum1p sum1p 0 10f
Csum1n sum1n 0 10f
Csum2p sum2p 0 10f
Csum2n sum2n 0 10f

.control
op
let cmos = v(vdd)
set cmos = "$&cmos"
let drop = v(vcc) - (v(outp) + v(outn)) / 2
echo "collector_drop_v = $&drop"

* DC GAIN AT THE TOP CODE
* Taken from two operating points, not from ac: the HBT self-heating lifts the static gain
* by about 2% over the gain at 1 MHz.
alter vdiff dc=0.01
op
let vout = v(outp) - v(outn)
set vout_pos = "$&vout"
let vpad = v(rxp) - v(rxn)
set vpad_pos = "$&vpad"
alter vdiff dc=-0.01
op
let span = $vpad_pos - (v(rxp) - v(rxn))
let dc_gain = ($vout_pos - (v(outp) - v(outn))) / span
set dc_gain = "$&dc_gain"
let drive = 0.4 * 0.02 / span
set drive = "$&drive"
echo "dc_gain = $dc_gain"

* BOOST FOR EVERY CODE
alter vdiff dc=0
foreach code 0 1 2 3
  if $code = 0
    alter vcode1 dc=0
    alter vcode0 dc=0
  end
  if $code = 1
    alter vcode1 dc=0
    alter vcode0 dc=$cmos
  end
  if $code = 2
    alter vcode1 dc=$cmos
    alter vcode0 dc=0
  end
  if $code = 3
    alter vcode1 dc=$cmos
    alter vcode0 dc=$cmos
  end
  ac lin 1 8e9 8e9
  let gain = mag((v(outp) - v(outn)) / (v(rxp) - v(rxn)))
  let boost = db(gain / $dc_gain)
  if $code < 3
    echo "boost_db_code$code = $&boost"
  end
end
echo "boost_db = $&boost"

* ±400 MV AT THE PAD
alter vdiff dc=$drive
op
let vout = v(outp) - v(outn)
set vout_pos = "$&vout"
let vpad = v(rxp) - v(rxn)
set vpad_pos = "$&vpad"
let vce1 = v(outn) - v(xctle.ea)
let vce2 = v(outp) - v(xctle.eb)
let vce = (vce1 + vce2 + abs(vce1 - vce2)) / 2
set vce_pos = "$&vce"
let vbc1 = v(rxp) - v(outn)
let vbc2 = v(rxn) - v(outp)
let vbc = (vbc1 + vbc2 + abs(vbc1 - vbc2)) / 2
set vbc_pos = "$&vbc"

alter vdiff dc=-$drive
op
let swing = $vout_pos - (v(outp) - v(outn))
let span = $vpad_pos - (v(rxp) - v(rxn))
let compression_pct = 100 * (1 - swing / span / $dc_gain)
echo "compression_pct = $&compression_pct"
let vce1 = v(outn) - v(xctle.ea)
let vce2 = v(outp) - v(xctle.eb)
let vce = (vce1 + vce2 + abs(vce1 - vce2)) / 2
let vce_peak_v = (vce + $vce_pos + abs(vce - $vce_pos)) / 2
echo "vce_peak_v = $&vce_peak_v"
let vbc1 = v(rxp) - v(outn)
let vbc2 = v(rxn) - v(outp)
let vbc = (vbc1 + vbc2 + abs(vbc1 - vbc2)) / 2
let vbc_peak_v = (vbc + $vbc_pos + abs(vbc - $vbc_pos)) / 2
echo "vbc_peak_v = $&vbc_peak_v"

* OUTER LEVEL
* The transmitter launches ±400 mV into a matched 100 ohm, so ±800 mV open circuit behind
* 2 x 50 ohm. Each collector carries its transistor's current on an equal rppd load, so
* the steered share of a tail follows from the two collector drops.
alter vdiff dc=0.8
op
let share_pos = abs(v(outp) - v(outn)) / (2 * v(vcc) - v(outp) - v(outn))
set share_pos = "$&share_pos"
let level = 1000 * (v(rxp) - v(rxn))
echo "outer_level_mv = $&level"

alter vdiff dc=-0.8
op
let share = abs(v(outp) - v(outn)) / (2 * v(vcc) - v(outp) - v(outn))
let steer_pct = 50 * (share + $share_pos + abs(share - $share_pos))
echo "steer_pct = $&steer_pct"
.endc

.end
