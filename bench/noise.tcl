#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib slice.tcl]

# Noise at each master's decision node in its sampling phase, from 10 MHz to 32 GHz at the
# top CTLE code, referred to the slicer input by the gain to that node at 100 MHz. The pads
# see a 50 ohm source per side behind the board capacitors. Thresholds sit near the three
# sub-eye centres, and each slicer is read with the input at its own threshold.
set workdir [slice::setup noise [expr {[lsearch $argv --standin] >= 0}]]
set dac [lmap code {44 128 212} {slice::decode $code}]
set hot [expr {!$slice::standin && $::env(SIGNOFF_TEMP) > 27}]
set source_resistance 50

proc input_network {current} {
    global source_resistance
    set text "vinp srcp 0 dc 0 ac 0.5\nvinn srcn 0 dc 0 ac -0.5\n"
    append text "rsrcp srcp boardp $source_resistance\nrsrcn srcn boardn $source_resistance\n"
    append text "cboardp boardp rxp $parts::coupling\ncboardn boardn rxn $parts::coupling\n"
    append text "cpadp rxp 0 $parts::pad\ncpadn rxn 0 $parts::pad\n"
    return "${text}iinput rxn rxp $current\n"
}

proc input {slicer} {
    return "(v(xdut.xs$slicer.dp) - v(xdut.xs$slicer.dn))"
}

# SETTLING AND SWEEP
# The clock is held with ckp low, where the master's data pair conducts. The run starts
# from the lane's operating point (clock at rest, at the controls of the committed start)
# and ramps to the codes and clock of the noise runs, because from the plain start the
# operating point took 400 CPU s of gmin stepping at typical, and at 100 C the slice finds
# none with the clock stopped. That lead lasts 5 ns because a DAC cell takes about 3 ns to
# turn over at slow. Its clock source has no DC value, which ngspice would also take for
# the transient's operating point, and its 6 mA across the couplings hold the pads about
# as far apart as the 3 mA of the ac analyses through the termination alone. Without a
# start made from the present netlists, the cold run takes the plain start with the
# clock stopped.
set slice::start_file [slice::start_file]
if {$hot || $slice::start_file ne ""} {
    set lead 5e-9
    set settling [slice::circuit $dac 3 [slice::lane_start 50e-12]]
    set clock [parts::clock_stopped ckp ckn [parts::steps {0 -6e-3} {0 0} 50e-12]]
} else {
    set lead 400e-12
    set settling [slice::circuit $dac 3]
    set clock [parts::clock_stopped ckp ckn "dc -3m"]
}

# After the lead the input current sweeps down to the Norton current of a transmitter at
# level -4, up to level +4 and back to zero, at one rate throughout. Each outer master
# crosses its balance once on the way out and once on the way back, and the mean of the
# two cancels the slice's delay behind the sweep. The operating points of the analyses
# start from the mean of the two states, because a current applied in one step from the
# idle slice moved the pads 0.37 V at slow, where no operating point was then found.
set leg 0.5e-9
set grid 25e-12
set reach [expr {4 * $parts::swing / 300.0}]
set corners [list 0 0 $lead 0 [expr {$lead + $leg}] -$reach \
        [expr {$lead + 3 * $leg}] $reach [expr {$lead + 4 * $leg}] 0]
set stop [lindex $corners end-1]
set sweep "pwl([join [lmap value $corners {format %.7g $value}]])"
append settling [input_network $sweep]$clock[parts::deserialiser_loads [slice::lines] ck4]
set control ".control\ntran [format %.7g $grid] [format %.7g $stop] [format %.7g $lead] 3p\nrusage all\n"
append control "linearize\nset filetype=ascii\nwrite noise_settle.raw\n.endc\n.end\n"
set log [slice::simulate noise_settle $settling $control noise_settle.raw]
set usage [measure::rusage $log]
set points [oppoint::read_raw_points [file join $workdir noise_settle.raw]]
set count [expr {round(4 * $leg / $grid)}]
if {[llength $points] != $count + 1} {
    error "noise: noise_settle.raw holds [llength $points] points, not [expr {$count + 1}]"
}

foreach slicer {0 1 2} {
    set nodes [lindex $points 0]
    set phase [expr {[oppoint::voltage $nodes xdut.xs$slicer.xff.kn] - [oppoint::voltage $nodes xdut.xs$slicer.xff.kp]}]
    if {$phase < 0.1} {
        error "noise: the master of slicer $slicer is not sampling (kn - kp = [format %.3f $phase] V)"
    }
}

# The current that would hold each state at DC, where the couplings are open: the sweep
# less what flows through the source resistors.
proc sweep_current {t} {
    global corners
    foreach {t0 i0} [lrange $corners 0 end-2] {t1 i1} [lrange $corners 2 end] {
        if {$t >= $t0 - 1e-15 && $t <= $t1 + 1e-15 && $t1 > $t0} {
            return [expr {$i0 + ($i1 - $i0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    error "noise: $t s lies outside the sweep"
}
set currents {}
set k 0
foreach nodes $points {
    set board [expr {[oppoint::voltage $nodes boardp] - [oppoint::voltage $nodes boardn]}]
    lappend currents [expr {[sweep_current [expr {$lead + $k * $grid}]] - $board / (2 * $source_resistance)}]
    incr k
}

# Node voltages a fraction of the way from point k to the next.
proc state_at {k fraction} {
    global points
    set before [lindex $points $k]
    set after [lindex $points $k+1]
    set state [dict create]
    dict for {node value} $before {
        dict set state $node [expr {$value + $fraction * ([dict get $after $node] - $value)}]
    }
    return $state
}

# BALANCED MASTERS
# The middle slicer is balanced with the input idle, at the first point. Slicer 0
# crosses on the first leg and the first half of the second, slicer 2 on the second half
# of the second and on the third.
set quarter [expr {$count / 4}]
set balance(1) [list 0.0 [lindex $points 0] {}]
foreach slicer {0 2} legs [list [list 0 $quarter $quarter [expr {2 * $quarter}]] \
        [list [expr {2 * $quarter}] [expr {3 * $quarter}] [expr {3 * $quarter}] $count]] {
    set found {}
    set states {}
    foreach {first last} $legs {
        set inputs {}
        foreach nodes [lrange $points $first $last] {
            lappend inputs [expr {[oppoint::voltage $nodes xdut.xs$slicer.dp] - [oppoint::voltage $nodes xdut.xs$slicer.dn]}]
        }
        set crossing [measure::balance_current [lrange $currents $first $last] $inputs]
        lappend found [dict get $crossing current]
        lappend states [state_at [expr {$first + [dict get $crossing index]}] [dict get $crossing fraction]]
    }
    lassign $states out back
    set state [dict create]
    dict for {node value} $out {
        dict set state $node [expr {($value + [dict get $back $node]) / 2.0}]
    }
    set balance($slicer) [list [expr {([lindex $found 0] + [lindex $found 1]) / 2.0}] $state $found]
}

# ANALYSES
# The ac and noise analyses cannot hold an .ic, so their operating points start from the
# balanced state, thermal nodes included, with a direct Newton pass. Gmin stepping is no
# help here, because it drops the nodesets once its first step, taken with a large shunt
# conductance on every node, has converged, and the latches are then free to lose their
# states. The bench side of the couplings is left free, because at DC no current flows
# there. Hot, the pass needs every npn13G2 flagged off, because from ngspice's own junction
# start it fails at 100 C, and only the first operating point of an ngspice run converges,
# so the ac and noise analyses get a run each.
set analysis_circuit [slice::circuit $dac 3]
set clock [parts::clock_stopped ckp ckn "dc -3m"]
set loads [parts::deserialiser_loads [slice::lines] ck4]
set seconds 0.0
set log ""

# Nodes the analyses' nodesets leave out up to room temperature: each npn13G2's
# substrate and thermal node and each rppd's thermal node. ngspice clears the row of
# every nodeset against every node on each iteration until the nodesets are released, so
# 3029 nodesets held a 13204-equation slice at 2.5 s a load. Without these 1791 the
# typical operating point came out equal to 1e-9 V in 40% of the time. Hot, where each
# slicer's first operating point is found by source stepping (HOT BALANCE), every node
# keeps its nodeset, because at slow slicer 0's source stepping once failed without those
# of the substrate and rppd nodes and converged with them.
set inner [expr {$hot ? {^$} : {\.(s1|dt|t)$}}]
proc nodesets_of {state} {
    global inner
    set nodesets ".options keepopinfo\n"
    dict for {node value} $state {
        if {$node ni {0 ctl_rise ctl_fall srcp srcn boardp boardn ckbp ckbn} && ![regexp $inner $node]} {
            append nodesets ".nodeset v($node)=$value\n"
        }
    }
    return $nodesets
}

# HOT BALANCE
# The sweep's balanced state is a point of a moving transient, not an operating point. At
# 100 C the direct Newton pass failed from it for the outer slicers, and once the DAC
# currents were doubled the stepping that took over reached an operating point with slicer
# 0's master 11.3 mV off balance at the sweep's current (slicer 2's, at DC, 5.1 mV), or
# none. So each slicer's current is first balanced at DC: an operating point by source
# stepping alone with every npn13G2 flagged off (its nodesets act only at zero supply),
# one 20 uA away from its nodesets by the direct Newton pass, and the current at which the
# secant through both nulls the master's input, again from the first point's nodesets.
# The analyses start from that last point.
proc balance_op {name slicer current nodesets options} {
    global analysis_circuit clock loads workdir seconds
    set circuit "$analysis_circuit[input_network "dc [format %.6e $current]"]$clock$loads$nodesets"
    set deck [slice::deck "islenta noise, balance of slicer $slicer" $circuit ""]
    set run [spice::run $name "$deck.control\n$options[slice::junctions_off]op\nlet residual = [input $slicer]\nprint residual\nset filetype=ascii\nwrite $name.raw\nrusage all\n.endc\n.end\n"]
    set seconds [expr {$seconds + [measure::printed $run "Total analysis time (seconds)"]}]
    return [list [measure::printed $run residual] [lindex [oppoint::read_raw_points [file join $workdir $name.raw]] 0]]
}
set probe 20e-6
foreach slicer {1 0 2} {
    lassign $balance($slicer) current state found
    if {$hot} {
        lassign [balance_op noise_dc$slicer $slicer $current [nodesets_of $state] \
                "option gminsteps=0 noopiter\n"] first state
        set exact [nodesets_of $state]
        set newton "option gminsteps=0 srcsteps=0\n"
        lassign [balance_op noise_probe$slicer $slicer [expr {$current + $probe}] $exact $newton] second
        if {$second == $first} {
            error "noise: the master input of slicer $slicer does not follow the input current"
        }
        set current [expr {$current - $first * $probe / ($second - $first)}]
        lassign [balance_op noise_null$slicer $slicer $current $exact $newton] - state
        append log "dc balance of slicer $slicer: [format %.4f [expr {1000 * $first}]] mV at the sweep's current\n"
    }
    set nodesets [nodesets_of $state]
    set circuit "$analysis_circuit[input_network "dc [format %.6e $current]"]$clock$loads$nodesets"
    set deck [slice::deck "islenta noise, slicer $slicer" $circuit ""]
    set ac "ac dec 10 10meg 32g\n"
    append ac "let gain = mag((v(xdut.xs$slicer.xff.mp) - v(xdut.xs$slicer.xff.mn)) / (v(xdut.eqp) - v(xdut.eqn)))\n"
    append ac "meas ac master_gain find gain at=100meg\nsetplot op1\nlet residual = [input $slicer]\nprint residual\n"
    # A summary interval beyond the sweep keeps each device's integrated noise. Ten points
    # a decade read 0.15% below twenty at typical.
    set noise "noise v(xdut.xs$slicer.xff.mp, xdut.xs$slicer.xff.mn) vinp dec 10 10meg 32g 1000\nprint all\n"
    set off [expr {$hot ? [slice::junctions_off] : ""}]
    set runs [expr {$hot ? [list ac$slicer $ac noise$slicer $noise] : [list $slicer "$ac$noise"]}]
    set text ""
    foreach {name lines} $runs {
        set run [spice::run noise_$name "$deck.control\n$off${lines}rusage all\n.endc\n.end\n"]
        set seconds [expr {$seconds + [measure::printed $run "Total analysis time (seconds)"]}]
        append text $run
    }
    set gain [measure::printed $text master_gain]
    set total [measure::printed $text onoise_total]
    set residual [measure::printed $text residual]
    append log "noise_result $slicer $gain $total $residual\n"
    append log "input current of slicer $slicer: [format %.6e $current] A"
    if {[llength $found]} {
        append log " (crossings at [format %.6e [lindex $found 0]] and [format %.6e [lindex $found 1]] A)"
    }
    append log "\n"
    set shares($slicer) [measure::noise_shares $text]
}

set result [measure::input_noise $log]
foreach slicer {0 1 2} value [dict get $result input_mv] {
    puts "input_mv_rms$slicer = [format %.4f $value]"
}
puts "input_mv_rms = [format %.4f [dict get $result worst_mv]]"
puts "worst: slicer [dict get $result worst]"
foreach line [regexp -all -inline -line {^(?:noise_result|input current|dc balance).*$} $log] {
    puts $line
}
foreach slicer {0 1 2} {
    set blocks [lsort -stride 2 -index 1 -real -decreasing $shares($slicer)]
    if {![dict exists $blocks xdut.xs$slicer.xdac]} {
        error "noise: no noise from the DAC of slicer $slicer"
    }
    puts "dac_noise_share$slicer = [format %.4f [dict get $blocks xdut.xs$slicer.xdac]]"
    puts "noise power of slicer $slicer by block: [join [lmap {block share} [lrange $blocks 0 11] {format "%s %.1f%%" $block [expr {100 * $share}]}] {, }]"
}
puts "settle_op_cpu_s = [format %.1f [dict get $usage op]]"
puts "settle_transient_cpu_s = [format %.1f [dict get $usage transient]]"
puts "settle_points = [dict get $usage points]"
puts "noise_run_cpu_s = [format %.1f $seconds]"
