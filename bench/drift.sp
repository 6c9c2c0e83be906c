Islenta front-end gain drift from 0 to 100 C

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Xbias vtail ctap idac0 idac1 idac2 vcc vdd 0 bias

* STATIC CONTROLS
* top code, trim switch open
Vcode1 code1_in 0 {vdd_cmos}
Vcode0 code0_in 0 {vdd_cmos}
Vtrim trim_in 0 0
Xlvl1 code1_in code1 code1b vcc vdd 0 lvl_up
Xlvl0 code0_in code0 code0b vcc vdd 0 lvl_up
Xlvlt trim_in trim trimb vcc vdd 0 lvl_up

* SOURCE, 50 OHM A SIDE
* DC coupled with its common mode on ctap, as the board-coupled transmitter is at low frequency
Vdiff diff 0 dc 0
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

* The header's temperature is overridden here: the check compares the two ends of the range on
* the corner's process, and is meant to run at the typical corner.
.dc vdiff -0.01 0.01 0.02 temp 0 100 100

.control
run
let source = 0.02
let pad = v(rxp) - v(rxn)
let out = v(outp) - v(outn)
let level_0c = (pad[1] - pad[0]) / source
let level_100c = (pad[3] - pad[2]) / source
let ctle_0c = (out[1] - out[0]) / (pad[1] - pad[0])
let ctle_100c = (out[3] - out[2]) / (pad[3] - pad[2])
let gain_0c = level_0c * ctle_0c
let gain_100c = level_100c * ctle_100c
let level_rise_pct = 100 * (level_100c / level_0c - 1)
let ctle_change_pct = 100 * (ctle_100c / ctle_0c - 1)
let drift_pct = 100 * (gain_100c / gain_0c - 1)
echo "gain_0c = $&gain_0c"
echo "gain_100c = $&gain_100c"
echo "level_rise_pct = $&level_rise_pct"
echo "ctle_change_pct = $&ctle_change_pct"
echo "drift_pct = $&drift_pct"
.endc

.end
