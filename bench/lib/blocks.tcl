foreach library {slice measure} {
    source [file join [file dirname [file normalize [info script]]] $library.tcl]
}

namespace eval blocks {
    variable codes {44 128 212}     ;# near the three sub-eye centres
    variable ac_step 50e6           ;# transfer grid up to ac_stop; 20 ns of pulse before it wraps
    variable ac_stop 64e9           ;# four times the symbol rate, as the model needs
    variable vernier_symbols 56     ;# 1.4 UI of walk, so one slip falls well inside
    variable vernier_step 40        ;# the walk is a 40th of a unit interval a symbol
    variable dc_span 1.4            ;# source differential either side of zero, over 0.55 V at the pad
    variable dc_step 0.02           ;# about 9.4 mV at the pad
    variable band_code 128          ;# threshold +0.5 LSB, near the middle slicer's
    variable band_far 16e-3         ;# ramp ends either side of the threshold
    variable band_window 8e-3       ;# slow part of the ramp either side of the threshold
    variable band_slow 0.25e-3      ;# input change a clock cycle inside the window
    variable band_fast 2e-3         ;# and outside it
    variable front_end_op {}        ;# node voltages of blocks::operating_point, once run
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

# A block run's operating point is tried with and without the direct Newton pass
# (noopiter), because neither start converges everywhere on the front end: at 100 C on
# the slow process every stepping method failed after noopiter, while at typical and at
# 0 C on the typical process gmin stepping failed after that pass and converged after
# noopiter. The ac runs start first from the lane's committed operating point at the
# corner, with every npn13G2 flagged off, which converged at slow where the plain starts
# failed for some of the decks, and at fast in a minute where the plain start needed
# source stepping. Above room temperature the direct Newton pass comes next. Either way
# the other starts follow a failure. Once blocks::operating_point has run, every ac run
# first starts from its node voltages.
proc blocks::run {name deck {outputs {}} {ac 0}} {
    variable front_end_op
    if {![regsub -line {^\.options noopiter\n?} $deck "" direct]} {
        set cpu [spice::children_cpu]
        set failed [catch {spice::run $name $deck $outputs} result options]
        charge $name [expr {[spice::children_cpu] - $cpu}]
        return -options $options $result
    }
    set starts [list noopiter $deck "the direct Newton pass" $direct]
    if {$ac && !$slice::standin} {
        if {$::env(SIGNOFF_TEMP) > 27} {
            set starts [list "the direct Newton pass" $direct noopiter $deck]
        }
        set lane [lane_start $direct]
        if {$lane ne ""} {
            set starts [list "the lane's operating point" $lane {*}$starts]
        }
        if {[dict size $front_end_op]} {
            set starts [list "the front end's operating point" [op_start $direct $front_end_op] {*}$starts]
        }
    }
    set failures {}
    foreach {start text} $starts {
        set cpu [spice::children_cpu]
        set failed [catch {spice::run $name $text $outputs} result]
        charge $name [expr {[spice::children_cpu] - $cpu}]
        if {!$failed} {
            return $result
        }
        puts "$name: from $start: $result"
        lappend failures "from $start: $result"
    }
    error "$name: [join $failures {; }]"
}

# COST

# A run's CPU seconds, added to cost.log in the work folder, one line a run or start.
proc blocks::charge {name seconds} {
    set fd [open [file join $spice::workdir cost.log] a]
    puts $fd [format "%s %.2f" $name $seconds]
    close $fd
}

# Total CPU seconds of each name in cost.log, in order of first appearance.
proc blocks::costs {} {
    set file [file join $spice::workdir cost.log]
    set totals [dict create]
    if {![file exists $file]} {
        return $totals
    }
    foreach line [split [string trim [spice::read_file $file]] \n] {
        if {![regexp {^(\S+) (\S+)$} $line -> name seconds] || ![string is double -strict $seconds]} {
            error "blocks: cost.log line '$line' is not a name and CPU seconds"
        }
        if {![dict exists $totals $name]} {
            dict set totals $name 0.0
        }
        dict set totals $name [expr {[dict get $totals $name] + $seconds}]
    }
    return $totals
}

# The front end and its three slicers at the top CTLE code, with the slicer clock held
# and the inputs on 50 ohm behind the board capacitors, which is the DC circuit of the
# transfer and noise runs. Its node voltages start each of those runs, because a
# direct Newton pass from them converged in 28 iterations at typical, where the plain
# start and the lane's operating point took 713 in dynamic gmin stepping, and at fast
# the plain start fell back to true gmin stepping.
proc blocks::operating_point {} {
    variable front_end_op
    set circuit [front_end 3 0]
    append circuit [source_network 0]
    set control ".control\nop\nset filetype=ascii\nwrite op.raw\n.endc\n.end\n"
    run op [slice::deck "islenta model, operating point" "$circuit[ac_start $circuit]" $control] op.raw 1
    set front_end_op [oppoint::read_raw_last [file join $spice::workdir op.raw]]
    return op.raw
}

# Top-level names of a deck: every token of its element lines outside subcircuits, or
# of those whose element letter matches first.
proc blocks::deck_names {deck {first {[a-z]}}} {
    set names [dict create]
    set inside 0
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\.subckt} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {!$inside && [regexp -nocase "^$first" $line]} {
            foreach token [regexp -all -inline {\S+} $line] {
                dict set names [string tolower $token] 1
            }
        }
    }
    return $names
}

# A deck that starts from node voltages (a dict): a .nodeset for each node of its own
# nets and instances in place of the thermal nodesets, with the direct Newton pass.
# Above room temperature every npn13G2 is flagged off, as from the lane's operating point.
proc blocks::op_start {deck nodes} {
    set names [deck_names $deck]
    set nodesets ""
    set off ""
    dict for {node value} $nodes {
        if {$node eq "0" || ![dict exists $names [lindex [split $node .] 0]]} {
            continue
        }
        append nodesets ".nodeset v($node)=[format %.9g $value]\n"
        if {[string match *.t $node]} {
            append off "alter q.[string range $node 0 end-2].qnpn13g2 off = 1\n"
        }
    }
    if {$::env(SIGNOFF_TEMP) <= 27} {
        set off ""
    }
    regsub -all -line {^\.nodeset v\([^)]*\)=[^\n]*\n} $deck "" deck
    set at [string first .control\n $deck]
    if {$at < 0} {
        error "blocks: the deck has no control section to start from node voltages"
    }
    return "[string range $deck 0 $at-1]$nodesets.control\n$off[string range $deck $at+9 end]"
}

# A block deck started from the lane's committed operating point at the corner
# (bench/parts/slice_start_CORNER.sp): its node voltages for the deck's own instances and
# nets in place of the thermal nodesets, and every npn13G2 among them flagged off. The
# file is read whatever netlists it was made from, because it only guides the start.
# Empty where the corner has no such file.
proc blocks::lane_start {deck} {
    set file [file join $slice::root bench parts slice_start_$::env(SIGNOFF_CORNER).sp]
    if {![file exists $file]} {
        return ""
    }
    set names [deck_names $deck x]
    set nodesets ""
    set off ""
    foreach {all node value} [regexp -all -inline -line {^\.nodeset v\(xdut\.([^)]+)\)=(\S+)$} [spice::read_file $file]] {
        if {![dict exists $names [string tolower [lindex [split $node .] 0]]]} {
            continue
        }
        append nodesets ".nodeset v($node)=$value\n"
        if {[string match *.t $node]} {
            append off "alter q.[string range $node 0 end-2].qnpn13g2 off = 1\n"
        }
    }
    if {$nodesets eq "" || ![string match *.control\n* $deck]} {
        return ""
    }
    regsub -all -line {^\.nodeset v\([^)]*\.t\)=0\n} $deck "" deck
    set at [string first .control\n $deck]
    return "[string range $deck 0 $at-1]$nodesets.control\n$off[string range $deck $at+9 end]"
}

# Start of an AC or noise run: the plain start with the slaves held by .nodeset. No run
# couples the channel model to the receiver at DC (blocks::transmitter); where this start
# still fails, blocks::run tries the others.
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
# response. The top code's run also gives the middle summer's gain at 100 MHz
# (summer_gain.log), which refers the noise run's output to the slicer input, because
# its DC circuit is the noise run's and an operating point costs more than the sweep,
# and the middle slicer's own transfer from its input to its flip-flop's data pair, the
# adder with the flip-flop as its load (slicer_ac.txt), which the model turns into the
# slicer's response. The flip-flop's own sampling, which its clock resets every period,
# is read in a running clock by the slicer and band runs. The middle slicer at code 128
# sits at its threshold, where every slicer decides.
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
        append control "wrdata $name.txt re im\n"
        set outputs [list $name.txt]
        if {$name eq "ac_code3"} {
            append control "let hs = (v(xs1.dp) - v(xs1.dn)) / (v(eqp) - v(eqn))\nlet gain = mag(hs)\n"
            append control "meas ac summer_gain find gain at=100meg\n"
            append control "let re = real(hs)\nlet im = imag(hs)\nwrdata slicer_ac.txt re im\n"
            lappend outputs slicer_ac.txt
        }
        append control ".endc\n.end\n"
        set nodesets [ac_start $circuit]
        set log [run $name [slice::deck "islenta model, transfer at code $code, trim $trim" "$circuit$nodesets" $control] \
                $outputs 1]
        lappend files {*}$outputs
        if {$name eq "ac_code3"} {
            if {![regexp -line {^summer_gain\s*=\s*(\S+)} $log -> gain] || ![string is double -strict $gain] || $gain <= 0} {
                error "blocks: the transfer at code 3 printed no summer gain"
            }
            write_log summer_gain.log [list summer_gain $gain]
        }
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
    run ctle_dc [slice::deck "islenta model, CTLE DC curve" "$circuit[start $circuit]" $control] ctle_dc.txt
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
    # trtol=20 as in the dac bench, so the step doubles back up from each edge without
    # stalling on the first nanoseconds of settling
    append circuit ".options method=gear trtol=20\n"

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
    set log [run dac [slice::deck "islenta model, threshold per line" "$circuit[start $circuit]" $control]]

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
# referred to the slicer input by the summer's gain at 100 MHz from the transfer run. The source is 50 ohm
# per side behind the board capacitors, and the channel model stays out, because its
# fitted network is no physical source of noise.
proc blocks::noise {} {
    set file [file join $spice::workdir summer_gain.log]
    if {![file exists $file] || ![regexp -line {^summer_gain = (\S+)$} [spice::read_file $file] -> gain] ||
            ![string is double -strict $gain] || $gain <= 0} {
        error "blocks: no summer gain from the transfer at code 3 in $file"
    }
    set circuit [front_end 3 0]
    append circuit [source_network 1]
    set control ".control\nnoise v(xs1.dp, xs1.dn) vsrcp dec 20 10meg 32g\nprint onoise_total\n.endc\n.end\n"
    set nodesets [ac_start $circuit]
    set log [run noise [slice::deck "islenta model, noise" "$circuit$nodesets" $control] {} 1]
    if {![regexp -line {^onoise_total\s*=\s*(\S+)} $log -> total] || ![string is double -strict $total]} {
        error "blocks: the noise run printed no noise total"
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
    set control ".control\ntran 1p [format %.7g $stop] 0 3p\n"
    append control "let cksource = v(cksp) - v(cksn)\nlet ckpad = v(ckp) - v(ckn)\nlet ctle = v(eqp) - v(eqn)\n"
    append control "let ckd = v(ckdp) - v(ckdn)\nlet s1 = v(s1p) - v(s1n)\n"
    append control "set wr_singlescale\nset wr_vecnames\nlinearize $names\nwrdata slicer.txt $names\n"
    append control ".endc\n.end\n"
    run slicer [slice::deck "islenta model, slicer aperture" "$circuit[start $circuit]" $control] slicer.txt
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
    write_log slicer.log [list aperture_s $aperture aperture_width_s [expr {$high - $low}] \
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

# DECISION BAND

# The middle slicer (thr_dac, thr_adder, slicer_ff and their routes) with the level-one
# demux2 as its load, clocked from clk_rx by the bench clock. The input comes from a
# source at the CTLE's output common mode through 90 ohm rppd a side, as the CTLE's
# loads drive it. It ramps up through the threshold and back down, slowly near the
# threshold and fast elsewhere, and the input span between the two flips is the band
# over which the flip-flop keeps its previous decision. The demux2 clock is held at the
# divider's follower levels with path A's first latch transparent, as in half of every
# 8 GHz period, because a running divider adds two latches for no change of the load.
proc blocks::band {} {
    variable band_code
    variable band_far
    variable band_window
    variable band_slow
    variable band_fast
    set ui $parts::ui
    set settle 1e-9
    set delay 50e-12

    # INPUT RAMP
    # Relative to the threshold. Each part lasts whole clock periods, so every vertex
    # falls at the same clock phase, because vertices a quarter period off that phase
    # stopped runs with the time step too small.
    set points [list 0 -$band_far $settle -$band_far]
    set t $settle
    foreach {level rate} [list -$band_window $band_fast $band_window $band_slow $band_far $band_fast hold 4 \
            $band_window $band_fast -$band_window $band_slow -$band_far $band_fast] {
        set from [lindex $points end]
        if {$level eq "hold"} {
            set cycles $rate
            set level $from
        } else {
            set cycles [expr {int(ceil(abs($level - $from) / $rate - 1e-6))}]
        }
        set t [expr {$t + max($cycles, 1) * $ui}]
        lappend points $t $level
    }
    set stop [expr {$t + 2 * $ui}]

    # circuit
    set threshold [expr {($band_code - 127.5) * 2.4e-3}]
    set common [expr {$slice::vcc - 0.4}]
    set circuit "* middle slicer and its load\n[slice::supplies]"
    append circuit "xbias vtail ctap idac0 idac1 idac2 vcc vdd gnd bias\n"
    append circuit "vhigh ctl_high 0 {vdd_cmos}\nvlow ctl_low 0 0\n"
    set lines [slice::dac_lines 1]
    foreach name $lines level [slice::decode $band_code] {
        append circuit "r$name ctl_[expr {$level ? "high" : "low"}] $name 1k\n"
    }
    append circuit "xs1 inp inn ckdp ckdn s1p s1n $lines idac1 vtail vcc vdd gnd slicer\n"
    append circuit "xl1 s1p s1n c8fp c8fn a1p a1n b1p b1n vtail vcc gnd demux2 nt=12\n"
    append circuit "vc8p c8sp 0 {vdd - 0.95}\nvc8n c8sn 0 {vdd - 1.24}\nrc8p c8sp c8fp 50\nrc8n c8sn c8fn 50\n"
    append circuit "xclk ckp ckn ctap ckdp ckdn cklp ckln vtail vcc gnd clk_rx\n"
    append circuit [parts::clock ckp ckn $delay]
    foreach side {p n} sign {1 -1} {
        set source {}
        foreach {t v} $points {
            lappend source [format %.7g $t] [format %.7g [expr {$common + $sign * ($threshold + $v) / 2}]]
        }
        append circuit "vin$side src$side 0 pwl($source)\n"
        append circuit "xrin$side src$side in$side 0 rppd w=8u l=2.5u m=1 b=0\n"
    }

    # start: latch states, thermal nodes at the die temperature
    set start "* OPERATING POINT\n.options noopiter\n"
    append start ".ic v(s1p)={vdd-0.3} v(s1n)={vdd} v(xs1.xff.mp)={vdd-0.3} v(xs1.xff.mn)={vdd}\n"
    foreach {p n} {xl1.a1p xl1.a1n xl1.a2p xl1.a2n a1p a1n xl1.b1p xl1.b1n b1p b1n} {
        append start ".ic v($p)={vdd-0.3} v($n)={vdd}\n"
    }
    set netlist "$slice::cells\n[join [lmap f $slice::levels {spice::read_file $f}] \n]\n$circuit"
    append start [levels::thermal_nodesets $netlist]

    set names {ckd q vin}
    set control ".control\ntran 1p [format %.7g $stop] 0 2p\nrusage all\n"
    append control "let ckd = v(ckdp) - v(ckdn)\nlet q = v(s1p) - v(s1n)\nlet vin = v(inp) - v(inn)\n"
    append control "set wr_singlescale\nset wr_vecnames\nlinearize $names\nwrdata band.txt $names\n.endc\n.end\n"
    set log [run band_ramp [slice::deck "islenta model, decision band" "$circuit$start" $control] band.txt]
    set table [measure::read_table [file join $spice::workdir band.txt]]
    set result [decision_band [decision_record $table $ui $settle]]
    write_log band.log [list band_mv [dict get $result band_mv]]
    set usage [measure::rusage $log]
    dict set result middle_mv [expr {[dict get $result middle_mv] - 1e3 * $threshold}]
    dict set result op_cpu_s [dict get $usage op]
    dict set result transient_cpu_s [dict get $usage transient]
    dict set result time_points [dict get $usage points]
    return $result
}

# One record a clock cycle from a table of time, ckd, q and vin: the input at the
# rising ckd crossing and the slave's output after it, read three quarters of a period
# later. Crossings before start are left out.
proc blocks::decision_record {table period start} {
    foreach name {time ckd q vin} {
        if {![dict exists $table $name]} {
            error "blocks: the decision table has no column $name"
        }
    }
    set time [dict get $table time]
    set q [dict get $table q]
    set vin [dict get $table vin]
    set last [lindex $time end]
    set records {}
    set largest 0.0
    foreach edge [measure::crossings $time [dict get $table ckd] 0 rise] {
        set read [expr {$edge + 0.75 * $period}]
        if {$edge < $start || $read > $last} {
            continue
        }
        set output [measure::value_at $time $q $read]
        set largest [expr {max($largest, abs($output))}]
        lappend records [measure::value_at $time $vin $edge] $output
    }
    if {$largest < 0.05} {
        error "blocks: the flip-flop's output never reaches 50 mV"
    }
    return $records
}

# Band from records of input and output (V) in time order, as the input ramps through
# the threshold once each way, in either order. The output's sign is the decision. Each
# flip sits where the output crosses zero between the two records around it, because
# at 100 C the output grows through a few cycles near the threshold, and a flip from a
# full decision sits close to the last record before it. The band is the upward flip
# less the downward one, and its middle is the threshold that the flip-flop applies.
proc blocks::decision_band {records} {
    if {[llength $records] < 4 || [llength $records] % 2} {
        error "blocks: a decision record needs pairs of input and output, got [llength $records] values"
    }
    set flips {}
    set previous ""
    foreach {input output} $records {
        foreach value [list $input $output] {
            if {![string is double -strict $value]} {
                error "blocks: decision record value '$value' is not a number"
            }
        }
        if {$output == 0} {
            error "blocks: the output at input $input V is no decision"
        }
        if {$previous ne "" && ($output > 0) != ([lindex $previous 1] > 0)} {
            lassign $previous before was
            set rising [expr {$input > $before}]
            if {$input == $before || $rising != ($output > 0)} {
                error "blocks: the output turned to $output V while the input went from $before to $input V"
            }
            set crossing [expr {$before + ($input - $before) * $was / ($was - $output)}]
            lappend flips [expr {$output > 0 ? "up" : "down"}] $crossing [expr {abs($input - $before)}]
        }
        set previous [list $input $output]
    }
    if {[llength $flips] != 6} {
        error "blocks: the decision flipped [expr {[llength $flips] / 3}] times, not once each way"
    }
    set edges [dict create]
    foreach {kind input step} $flips {
        if {[dict exists $edges $kind]} {
            error "blocks: the decision flipped $kind twice"
        }
        dict set edges $kind [list $input $step]
    }
    lassign [dict get $edges up] up up_step
    lassign [dict get $edges down] down down_step
    return [dict create band_mv [expr {1e3 * ($up - $down)}] middle_mv [expr {1e3 * ($up + $down) / 2}] \
            up_mv [expr {1e3 * $up}] down_mv [expr {1e3 * $down}] \
            resolution_mv [expr {1e3 * max($up_step, $down_step)}]]
}

# All block runs of a corner, in the model's folder.
proc blocks::run_all {} {
    operating_point
    transfer
    noise
    ctle_dc 3
    dac
    slicer
    band
}
