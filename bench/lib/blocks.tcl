foreach library {slice measure} {
    source [file join [file dirname [file normalize [info script]]] $library.tcl]
}

namespace eval blocks {
    variable codes {44 128 212}     ;# near the three sub-eye centres
    variable ac_step 50e6           ;# transfer grid up to ac_stop; 20 ns of pulse before it wraps
    variable ac_stop 80e9
    variable vernier_symbols 56     ;# 1.4 UI of walk, so one slip falls well inside
    variable vernier_step 40        ;# the walk is a 40th of a unit interval a symbol
    variable dc_span 1.4            ;# source differential either side of zero, over 0.55 V at the pad
    variable dc_step 0.02           ;# about 9.4 mV at the pad
}

# FRONT END

# Bias, static controls, rx_term and ctle, loaded by the three slicers. The CTLE code
# and the trim switch come from sources behind 1 kohm, so a run can alter them.
# With flip_flops "clocked" the summers drive their slicer_ff, clocked from clk_rx,
# whose pad clock nodes ckp and ckn the caller drives. With flip_flops 1 the slicer
# clock is held low, so the masters track the summers as they do while sampling and
# only the slaves hold. With 0 the summer outputs are left on their loads, which serves
# DC runs, because the flip-flops draw only base current there.
proc blocks::front_end {ctle_code trim {flip_flops 1}} {
    variable codes
    set text "* front end and slicers\n"
    append text [slice::supplies]
    append text "vhigh ctl_high 0 {vdd_cmos}\nvlow ctl_low 0 0\n"
    foreach bit {0 1} {
        set level [expr {($ctle_code >> $bit) & 1 ? "{vdd_cmos}" : 0}]
        append text "vcode$bit code${bit}_src 0 dc $level\nrcode$bit code${bit}_src ctle_code$bit 1k\n"
    }
    append text "vtrim trim_src 0 dc [expr {$trim ? "{vdd_cmos}" : 0}]\nrtrim trim_src trim_short 1k\n"
    append text "xbias vtail ctap idac0 idac1 idac2 vcc vdd gnd bias\n"
    append text "xcode0 ctle_code0 code0_hv code0_hvb vcc vdd gnd lvl_up\n"
    append text "xcode1 ctle_code1 code1_hv code1_hvb vcc vdd gnd lvl_up\n"
    append text "xtrim trim_short trim_hv trim_hvb vcc vdd gnd lvl_up\n"
    append text "xterm rxp rxn ctap trim_hv trim_hvb vcc gnd rx_term\n"
    append text "xctle rxp rxn eqp eqn code1_hv code0_hv vtail vcc gnd ctle\n"
    foreach slicer {0 1 2} code $codes {
        set lines {}
        foreach name [slice::dac_lines $slicer] level [slice::decode $code] {
            append text "r$name ctl_[expr {$level ? "high" : "low"}] $name 1k\n"
            lappend lines $name
        }
        if {$flip_flops ne "0"} {
            append text "xs$slicer eqp eqn ckdp ckdn s${slicer}p s${slicer}n $lines idac$slicer vtail vcc vdd gnd slicer\n"
        } else {
            append text "xdac$slicer $lines ref${slicer}p ref${slicer}n idac$slicer vcc vdd gnd thr_dac\n"
            append text "xadd$slicer eqp eqn ref${slicer}p ref${slicer}n sum${slicer}p sum${slicer}n vtail vcc gnd thr_adder\n"
        }
    }
    if {$flip_flops eq "clocked"} {
        append text "xclk ckp ckn ctap ckdp ckdn cklp ckln vtail vcc gnd clk_rx\n"
    } elseif {$flip_flops} {
        append text "* slicer clock held low at data level, 50 ohm a side: the masters track\n"
        append text "vckdp ckdps 0 {vdd-0.3}\nvckdn ckdns 0 {vdd}\nrckdp ckdps ckdp 50\nrckdn ckdns ckdn 50\n"
    }
    return $text
}

# Initial states of the three slicer flip-flops: slave outputs, and for a transient the
# master outputs too.
proc blocks::latch_states {kind} {
    set text ""
    foreach slicer {0 1 2} {
        if {$kind eq "ic"} {
            append text ".ic v(s${slicer}p)={vdd} v(s${slicer}n)={vdd-0.3}"
            append text " v(xs$slicer.xff.mp)={vdd} v(xs$slicer.xff.mn)={vdd-0.3}\n"
        } else {
            append text ".nodeset v(s${slicer}p)={vdd} v(s${slicer}n)={vdd-0.3}\n"
        }
    }
    return $text
}

# Start of a block run's operating point, as slice::start gives the slice's: latch
# states, every npn13G2's thermal node at the die temperature, and no direct Newton
# pass. A transient holds the latches by .ic. Other analyses stop the clock low, so the
# masters are transparent and only the slaves get a .nodeset, because a .nodeset on a
# transparent master fights its input and stalls the operating point.
proc blocks::start {circuit {latches ic}} {
    set text "* OPERATING POINT\n.options noopiter\n"
    if {[regexp -line {^xs0 .* slicer$} $circuit]} {
        append text [latch_states $latches]
    }
    set netlist "$slice::cells\n[join [lmap f $slice::levels {spice::read_file $f}] \n]\n$circuit"
    append text [levels::thermal_nodesets $netlist]
    return $text
}

# Start of an AC or noise run: the plain start with the slaves held by .nodeset, at
# every process and temperature. It holds because no run couples the channel model to the
# receiver at DC (blocks::transmitter).
proc blocks::ac_start {circuit} {
    return [start $circuit nodeset]
}

# TRANSFER AND NOISE AT THE SLICER INPUT

# The bench transmitter's AC launch through the channel model to the pads. The board
# capacitors sit at the receiver end, as in the drift bench, so the channel rests at 0 V.
# Coupled to the receiver at DC, the channel's fitted sources (gains near 1e9) take part
# in the operating point, and gmin stepping fails there. A series 100 nF is 0.03 ohm at
# 50 MHz, so the transfer does not depend on where the capacitors sit.
proc blocks::transmitter {} {
    set text "* transmitter: 50 ohm per side, 150 fF pads, 100 nF board coupling at the receiver\n"
    append text "vtxp txsp 0 dc 0 ac 0.5\nvtxn txsn 0 dc 0 ac -0.5\n"
    append text "rtxp txsp txp 50\nrtxn txsn txn 50\n"
    append text "ctxpadp txp 0 $parts::pad\nctxpadn txn 0 $parts::pad\n"
    append text "xchannel txp txn chp chn channel\n"
    append text "cbrdp chp rxp $parts::coupling\ncbrdn chn rxn $parts::coupling\n"
    append text "crxpadp rxp 0 $parts::pad\ncrxpadn rxn 0 $parts::pad\n"
    return $text
}

# Transfer from the bench transmitter's matched differential launch to the CTLE output,
# through the couplings, the channel model and pads, at each CTLE code and at the top
# code with the trim switch closed. The model turns each transfer into a pulse
# response.
proc blocks::transfer {} {
    variable ac_step
    variable ac_stop
    set points [expr {int(round($ac_stop / $ac_step))}]
    set files {}

    # Each code is a deck of its own, because an operating point that starts from
    # another's state fails in ngspice 45.
    foreach {name code trim} {ac_code0 0 0 ac_code1 1 0 ac_code2 2 0 ac_code3 3 0 ac_trim 3 1} {
        set circuit [front_end $code $trim]
        append circuit [transmitter]
        set control ".control\nset wr_singlescale\nset wr_vecnames\n"
        append control "ac lin $points [format %.7g $ac_step] [format %.7g $ac_stop]\n"
        append control "let h = (v(eqp) - v(eqn)) / 0.5\nlet re = real(h)\nlet im = imag(h)\n"
        append control "wrdata $name.txt re im\n.endc\n.end\n"
        set nodesets [ac_start $circuit]
        spice::run $name [slice::deck "islenta model, transfer at code $code, trim $trim" "$circuit$nodesets" $control] $name.txt
        lappend files $name.txt
    }
    return $files
}

proc blocks::write_log {name figures} {
    set fd [open [file join $spice::workdir $name] w]
    foreach {figure value} $figures {
        puts $fd "$figure = [format %.7g $value]"
    }
    close $fd
}

# LARGE-SIGNAL CURVE

# The CTLE's DC transfer at a code, from a source DC coupled at the termination's own
# common mode, because the board capacitors are open at DC.
proc blocks::ctle_dc {code} {
    variable dc_span
    variable dc_step
    set circuit [front_end $code 0 0]
    append circuit "vdiff diff 0 dc 0\necm cm 0 ctap 0 1\n"
    append circuit "esp sp cm diff 0 0.5\nesn sn cm diff 0 -0.5\n"
    append circuit "rsp sp rxp 50\nrsn sn rxn 50\n"
    append circuit "cpadp rxp 0 $parts::pad\ncpadn rxn 0 $parts::pad\n"
    set control ".control\ndc vdiff [expr {-$dc_span}] $dc_span $dc_step\n"
    append control "let vin = v(rxp) - v(rxn)\nlet vout = v(eqp) - v(eqn)\n"
    append control "set wr_singlescale\nset wr_vecnames\nwrdata ctle_dc.txt vin vout\n.endc\n.end\n"
    spice::run ctle_dc [slice::deck "islenta model, CTLE DC curve" "$circuit[start $circuit]" $control] ctle_dc.txt
    return ctle_dc.txt
}

# THRESHOLD PER LINE

# The middle slicer's DAC with all lines low, then each of its 19 lines alone. The
# replica summer crosses zero where its input equals V(refp, refn), so that voltage is
# the threshold at the slicer input. The summers drive no flip-flops here, whose
# bistable slaves would leave the operating point to chance. The inputs idle on 50 ohm
# behind the board capacitors.
#
# One transient from the all-low operating point steps the lines, because an operating
# point of its own for each line costs a full gmin stepping at every line. Line k is
# high alone in slot k + 1, so each edge moves one line up and the line before it down,
# and every slot is read at its end. Slot and edge are powers of two seconds, so that no
# two edges land a rounding error apart. The slot leaves the current-source gate line
# about four of its time constants to settle after an edge.
proc blocks::dac {} {
    set slot [expr {2.0 ** -17}]
    set edge [expr {2.0 ** -30}]
    set names [slice::dac_lines 1]
    set circuit ""
    foreach line [split [front_end 3 0 0] \n] {
        if {![regexp {^rdac1_\S+ } $line]} {
            append circuit "$line\n"
        }
    }
    set index 0
    foreach name $names {
        set rise [expr {($index + 1) * $slot}]
        set fall [expr {($index + 2) * $slot}]
        set points "0 0 [format %.17g $rise] 0 [format %.17g [expr {$rise + $edge}]] {vdd_cmos}"
        append points " [format %.17g $fall] {vdd_cmos} [format %.17g [expr {$fall + $edge}]] 0"
        append circuit "v$name src_$name 0 pwl($points)\nr$name src_$name $name 1k\n"
        incr index
    }
    append circuit [source_network 0]
    append circuit ".options method=gear\n"

    # SAMPLES
    # Sample k sits at the end of slot k - 1, just before the next edge starts.
    set labels [concat off [lmap name $names {string range $name 5 end}]]
    set stop [expr {[llength $labels] * $slot}]
    set control ".control\ntran [format %.17g $slot] [format %.17g $stop] 0 [format %.17g [expr {$slot / 4}]]\n"
    append control "linearize v(ref1p) v(ref1n)\nlet vth = v(ref1p) - v(ref1n)\n"
    set sample 1
    foreach label $labels {
        append control "let vth_$label = vth\[$sample\]\nprint vth_$label\n"
        incr sample
    }
    append control ".endc\n.end\n"
    set log [spice::run dac [slice::deck "islenta model, threshold per line" "$circuit[start $circuit]" $control]]

    set figures {}
    foreach label $labels {
        if {![regexp -line "^vth_$label\\s*=\\s*(\\S+)\\s*$" $log all value] || ![string is double -strict $value]} {
            error "blocks: the DAC run printed no threshold for line $label"
        }
        lappend figures vth_${label}_v $value
    }
    write_log dac.log $figures
    return dac.log
}

# A 50 ohm source per side behind the board capacitors and the pads, quiet or with an
# AC drive of 1 V differential.
proc blocks::source_network {ac} {
    set text "vsrcp srcp 0 dc 0 ac [expr {$ac / 2.0}]\nvsrcn srcn 0 dc 0 ac [expr {-$ac / 2.0}]\n"
    append text "rsrcp srcp boardp 50\nrsrcn srcn boardn 50\n"
    append text "cboardp boardp rxp $parts::coupling\ncboardn boardn rxn $parts::coupling\n"
    append text "cpadp rxp 0 $parts::pad\ncpadn rxn 0 $parts::pad\n"
    return $text
}

# NOISE

# Noise of the middle summer's output from 10 MHz to 32 GHz at the top CTLE code,
# referred to the slicer input by the summer's gain at 100 MHz. The source is 50 ohm
# per side behind the board capacitors, and the channel model stays out, because its
# fitted network is no physical source of noise.
proc blocks::noise {} {
    set circuit [front_end 3 0]
    append circuit [source_network 1]
    set control ".control\nac dec 20 10meg 32g\n"
    append control "let gain = mag((v(xs1.dp) - v(xs1.dn)) / (v(eqp) - v(eqn)))\n"
    append control "meas ac summer_gain find gain at=100meg\n"
    append control "noise v(xs1.dp, xs1.dn) vsrcp dec 20 10meg 32g\nprint onoise_total\n.endc\n.end\n"
    set nodesets [ac_start $circuit]
    set log [spice::run noise [slice::deck "islenta model, noise" "$circuit$nodesets" $control]]
    if {![regexp -line {^summer_gain\s*=\s*(\S+)} $log -> gain] ||
            ![regexp -line {^onoise_total\s*=\s*(\S+)} $log -> total] ||
            ![string is double -strict $gain] || ![string is double -strict $total] || $gain <= 0} {
        error "blocks: the noise run printed no summer gain or noise total"
    }
    write_log noise.log [list input_mv_rms [expr {1e3 * $total / $gain}]]
    return noise.log
}

# APERTURE AND CLOCK PATH

# Alternating outer symbols straight into the pads, their period 1/40 longer than a
# unit interval, so their edges walk through the middle slicer's aperture. The
# slip in its decisions gives where it samples after the rising ckd crossing.
proc blocks::slicer {} {
    variable vernier_symbols
    variable vernier_step
    set ui $parts::ui
    set idle 0.3e-9
    set period [expr {$ui * (1 + 1.0 / $vernier_step)}]
    set symbols {}
    for {set k 0} {$k < $vernier_symbols} {incr k} {
        lappend symbols [expr {$k % 2 ? -3 : 3}]
    }
    set boundaries [parts::boundaries $vernier_symbols $idle $period]
    set stop [expr {$idle + ($vernier_symbols + 1) * $period}]
    set circuit [front_end 3 0 clocked]
    append circuit "* transmitter straight into the pads\n"
    append circuit "vtxp txsp 0 [parts::pwl [parts::tx_points $symbols $boundaries 1]]\n"
    append circuit "vtxn txsn 0 [parts::pwl [parts::tx_points $symbols $boundaries -1]]\n"
    append circuit "rtxp txsp txp 50\nrtxn txsn txn 50\n"
    append circuit "ctxpadp txp 0 $parts::pad\nctxpadn txn 0 $parts::pad\n"
    append circuit "cbrdp txp rxp $parts::coupling\ncbrdn txn rxn $parts::coupling\n"
    append circuit "crxpadp rxp 0 $parts::pad\ncrxpadn rxn 0 $parts::pad\n"
    append circuit [parts::clock ckp ckn 0]
    set names {cksource ckpad ctle ckd s1}
    set control ".control\ntran 1p [format %.7g $stop] 0 2p\n"
    append control "let cksource = v(cksp) - v(cksn)\nlet ckpad = v(ckp) - v(ckn)\nlet ctle = v(eqp) - v(eqn)\n"
    append control "let ckd = v(ckdp) - v(ckdn)\nlet s1 = v(s1p) - v(s1n)\n"
    append control "set wr_singlescale\nset wr_vecnames\nlinearize $names\nwrdata slicer.txt $names\n"
    append control ".endc\n.end\n"
    spice::run slicer [slice::deck "islenta model, slicer aperture" "$circuit[start $circuit]" $control] slicer.txt
    set table [measure::read_table [file join $spice::workdir slicer.txt]]
    set time [measure::column $table time]

    # aperture from the slip
    set first [expr {$idle + 4 * $period}]
    set last [expr {$idle + ($vernier_symbols - 1) * $period}]
    set edges {}
    foreach edge [measure::crossings $time [measure::column $table ckd] 0 rise] {
        if {$edge > $first && $edge < $last} {
            lappend edges $edge
        }
    }
    lassign [measure::aperture $time [measure::column $table s1] [measure::column $table ctle] 0 $edges] low high
    set aperture [expr {($low + $high) / 2}]

    # clock path, modulo one clock period: source to pad, pad to ckd
    set sources [measure::crossings $time [measure::column $table cksource] 0 rise]
    set pads [measure::crossings $time [measure::column $table ckpad] 0 rise]
    write_log slicer.log [list aperture_s $aperture \
            clock_source_delay_s [lag $sources $pads $edges $ui] \
            clock_path_delay_s [lag $pads $edges $edges $ui]]
    return slicer.log
}

# Mean lag from each edge of early to the next edge of late, over the edges of late
# that lie near those of within.
proc blocks::lag {early late within period} {
    set first [lindex $within 0]
    set last [lindex $within end]
    set lags {}
    foreach t $late {
        if {$t < $first || $t > $last} {
            continue
        }
        set before ""
        foreach e $early {
            if {$e <= $t} {
                set before $e
            }
        }
        if {$before eq "" || $t - $before > $period} {
            error "blocks: no earlier edge within a period of $t"
        }
        lappend lags [expr {$t - $before}]
    }
    return [measure::mean $lags]
}

# All block runs of a corner, in the model's folder.
proc blocks::run_all {} {
    transfer
    noise
    ctle_dc 3
    dac
    slicer
}
