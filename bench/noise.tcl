#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib slice.tcl]

# Noise at each master's decision node in its sampling phase, from 10 MHz to 32 GHz at the
# top CTLE code, referred to the slicer input by the gain to that node at 100 MHz. The pads
# see a 50 ohm source per side behind the board capacitors. Thresholds sit near the three
# sub-eye centres, and each slicer is read with the input at its own threshold.
set workdir [slice::setup noise [expr {[lsearch $argv --standin] >= 0}]]
set codes {44 128 212}
set source "vinp srcp 0 dc 0 ac 0.5\nvinn srcn 0 dc 0 ac -0.5\n"
append source "rsrcp srcp boardp 50\nrsrcn srcn boardn 50\n"
append source "cboardp boardp rxp $parts::coupling\ncboardn boardn rxn $parts::coupling\n"
append source "cpadp rxp 0 $parts::pad\ncpadn rxn 0 $parts::pad\n"
append source "iinput rxn rxp dc 0\n"
set loads [parts::deserialiser_loads [slice::lines] ck4]
set circuit "[slice::circuit [lmap code $codes {slice::decode $code}] 3]$source"
append circuit [parts::clock_stopped ckp ckn "dc -3m"]$loads
set hot [expr {!$slice::standin && $::env(SIGNOFF_TEMP) > 27}]

# SETTLED SLICE
# The clock is held with ckp low, where the master's data pair conducts. At 100 C the
# slice finds no operating point with the clock stopped, so there the settling run starts
# from the lane's (clock at rest, the lane's codes at slow, CTLE code 1) and ramps to the
# codes and clock of the noise runs. It lasts 5 ns because a DAC cell takes about 3 ns to
# turn over at slow. Its clock source has no DC value, which ngspice would also take for
# the transient's operating point, and its 6 mA across the couplings hold the pads about
# as far apart as the 3 mA of the ac analyses through the termination alone.
if {$hot} {
    set settling "[slice::circuit [lmap code $codes {slice::decode $code}] 3 [slice::lane_start 50e-12]]$source"
    append settling [parts::clock_stopped ckp ckn [parts::steps {0 -6e-3} {0 0} 50e-12]]$loads
    lassign [slice::settle noise_settle $settling 5n] nodes op_cpu
} else {
    lassign [slice::settle noise_settle $circuit 400p] nodes op_cpu
}
foreach slicer {0 1 2} {
    set phase [expr {[oppoint::voltage $nodes xdut.xs$slicer.xff.kn] - [oppoint::voltage $nodes xdut.xs$slicer.xff.kp]}]
    if {$phase < 0.1} {
        error "noise: the master of slicer $slicer is not sampling (kn - kp = [format %.3f $phase] V)"
    }
    set master_input($slicer) [expr {[oppoint::voltage $nodes xdut.xs$slicer.dp] - [oppoint::voltage $nodes xdut.xs$slicer.dn]}]
}

# The ac and noise analyses cannot hold an .ic, so their operating points start from
# the node voltages of the settled slice, thermal nodes included, with a direct Newton
# pass. Gmin stepping is no help here, because it drops the nodesets once its first step,
# taken with a large shunt conductance on every node, has converged, and the latches are
# then free to lose their states. Hot, the pass needs every npn13G2 flagged off, because
# from ngspice's own junction start it fails at 100 C. At typical the same flag sent it into
# gmin stepping, so it is left out up to room temperature.
set nodesets ""
dict for {node value} $nodes {
    if {$node ni {0 ctl_rise ctl_fall}} {
        append nodesets ".nodeset v($node)=$value\n"
    }
}
set deck [slice::deck "islenta noise" "$circuit$nodesets" ""]
set probe [expr {$parts::swing / 3.0 / 100.0}]

proc gain_lines {slicer} {
    set text "ac dec 20 10meg 32g\n"
    append text "let gain = mag((v(xdut.xs$slicer.xff.mp) - v(xdut.xs$slicer.xff.mn)) / (v(xdut.eqp) - v(xdut.eqn)))\n"
    return "${text}meas ac master_gain$slicer find gain at=100meg\n"
}

proc noise_lines {slicer} {
    return "noise v(xdut.xs$slicer.xff.mp, xdut.xs$slicer.xff.mn) vinp dec 20 10meg 32g\n"
}

proc input {slicer} {
    return "(v(xdut.xs$slicer.dp) - v(xdut.xs$slicer.dn))"
}

# BALANCED MASTERS
# The middle slicer is balanced with the input idle. An outer slicer's master is balanced
# by a DC current at the pads, found by one secant step from the settled slice and a probe
# at level -1 or +1. A current is used because the couplings are open at DC.
if {!$hot} {
    set control ".control\n"
    foreach slicer {1 0 2} {
        if {$slicer == 1} {
            append control "alter iinput dc = 0\nlet current = 0\nlet residual = [format %.6e $master_input(1)]\n"
        } else {
            set current [expr {$slicer == 0 ? -$probe : $probe}]
            set settled [format %.6e $master_input($slicer)]
            append control "alter iinput dc = [format %.6e $current]\nop\n"
            append control "let current = [format %.6e $current] * $settled / ($settled - [input $slicer])\n"
            append control "alter iinput dc = \$&current\nop\nlet residual = [input $slicer]\n"
        }
        append control "set current$slicer = \"\$&current\"\nset residual$slicer = \"\$&residual\"\n"
        append control [gain_lines $slicer]
        append control "set gain$slicer = \"\$&master_gain$slicer\"\n"
        append control [noise_lines $slicer]
        append control "set total$slicer = \"\$&onoise_total\"\n"
        append control "echo noise_result $slicer \$gain$slicer \$total$slicer \$residual$slicer\n"
        append control "echo input current of slicer $slicer: \$current$slicer A\n"
    }
    append control "rusage all\n.endc\n.end\n"
    set log [spice::run noise "$deck$control"]
    set seconds [measure::printed $log "Total analysis time (seconds)"]
} else {
    # Hot, only the first operating point of an ngspice run converged: a later one in the
    # same run (the noise analysis after the ac analysis) failed every method, even after
    # a reset. So every operating point gets a run of its own, and the secant step and
    # the results pass between the runs here.

    # One run; returns the value that it prints for figure and adds its analysis time.
    proc hot_run {name current control figure} {
        upvar deck deck seconds seconds
        set text "$deck.control\n[slice::junctions_off]alter iinput dc = [format %.6e $current]\n$control"
        set run [spice::run $name "${text}rusage all\n.endc\n.end\n"]
        set value [measure::printed $run $figure]
        set seconds [expr {$seconds + [measure::printed $run "Total analysis time (seconds)"]}]
        return $value
    }
    set log ""
    set seconds 0.0
    foreach slicer {1 0 2} {
        if {$slicer == 1} {
            set current 0.0
            set residual $master_input(1)
        } else {
            set level [expr {$slicer == 0 ? -$probe : $probe}]
            set probed [hot_run noise_probe$slicer $level "op\nlet master_input = [input $slicer]\nprint master_input\n" master_input]
            set current [expr {$level * $master_input($slicer) / ($master_input($slicer) - $probed)}]
            set residual [hot_run noise_balance$slicer $current "op\nlet residual = [input $slicer]\nprint residual\n" residual]
        }
        set gain [hot_run noise_ac$slicer $current [gain_lines $slicer] master_gain$slicer]
        set total [hot_run noise_noise$slicer $current "[noise_lines $slicer]print onoise_total\n" onoise_total]
        append log "noise_result $slicer $gain $total $residual\ninput current of slicer $slicer: [format %.6e $current] A\n"
    }
}

set result [measure::input_noise $log]
foreach slicer {0 1 2} value [dict get $result input_mv] {
    puts "input_mv_rms$slicer = [format %.4f $value]"
}
puts "input_mv_rms = [format %.4f [dict get $result worst_mv]]"
puts "worst: slicer [dict get $result worst]"
foreach line [regexp -all -inline -line {^(?:noise_result|input current).*$} $log] {
    puts $line
}
puts "settle_op_cpu_s = [format %.1f $op_cpu]"
puts "noise_run_cpu_s = [format %.1f $seconds]"
