#!/usr/bin/env tclsh
# Clock-phase sweep of the transistor front end: bias, the control level shifters, the
# trim switch, rx_term, ctle, the three slicers with their DACs, clk_rx, the two dividers
# and the level-one demultiplexers that load the slicers, at the DAC lines and CTLE code
# that the logic trains on the committed corner file, as in the lane. Level two, the
# output lines and ck4_drv are left out: they load only the level-one outputs and the
# second divider's outputs, which this bench does not read. Each phase is one noiseless
# transient of PRBS7 PAM4 from the bench transmitter through the channel model. Every
# slicer's flip-flop output is read at each c8f crossing, where level one takes it, and
# compared with the sent symbol. The error-free span is the distance between the
# outermost phases of the widest run of error-free phases; a window at a low error rate
# with noise and jitter can be no wider than it.
namespace eval sweep {
    variable jitter_rms 0.5e-12
    # An error pattern met about once in 127 symbols stays below 1e-12 only this many
    # sigma of jitter inside the phase where it errs.
    variable tail_sigma 6.3
}

# Phases in ascending order, each with a count of symbol errors.
proc sweep::check_counts {phases errors} {
    if {[llength $phases] != [llength $errors] || ![llength $phases]} {
        error "sweep: [llength $phases] phases and [llength $errors] error counts"
    }
    set previous ""
    foreach phase $phases count $errors {
        if {![string is double -strict $phase] || ![string is integer -strict $count] || $count < 0} {
            error "sweep: phase '$phase' with count '$count'"
        }
        if {$previous ne "" && !($phase > $previous)} {
            error "sweep: phases are not in ascending order"
        }
        set previous $phase
    }
}

# Widest run of consecutive zero counts over phases in ascending order. Returns a dict of
# span (last less first phase of the run, 0 for a run of one), first and last (empty
# when no phase is error-free) and open, 1 where the run reaches an end of the sweep,
# so that the span may be wider than the sweep shows.
proc sweep::span {phases errors} {
    check_counts $phases $errors
    set best [dict create span 0 first "" last "" open 0]
    set width -1
    set start ""
    set last [expr {[llength $phases] - 1}]
    for {set i 0} {$i <= $last + 1} {incr i} {
        set clean [expr {$i <= $last && [lindex $errors $i] == 0}]
        if {$clean && $start eq ""} {
            set start $i
        } elseif {!$clean && $start ne ""} {
            set end [expr {$i - 1}]
            set run [expr {[lindex $phases $end] - [lindex $phases $start]}]
            if {$run > $width} {
                set width $run
                set best [dict create span $run first [lindex $phases $start] last [lindex $phases $end] \
                        open [expr {$start == 0 || $end == $last}]]
            }
            set start ""
        }
    }
    return $best
}

# First erring phases on either side of the error-free run that holds the set instant
# (offset 0), and the window at a 1e-12 estimate that they bound: their distance less the
# jitter's tails on both sides, in unit intervals. Where no phase errs on a side, early or
# late is empty and the outermost phase on that side stands in, so that the bound is a
# lower one (open is 1).
proc sweep::bound {phases errors ui} {
    variable jitter_rms
    variable tail_sigma
    check_counts $phases $errors
    set zero [lsearch -real -exact $phases 0]
    if {$zero < 0} {
        error "sweep: the set instant is not among the phases"
    }
    if {[lindex $errors $zero] != 0} {
        error "sweep: the set instant errs"
    }
    set early [first_error [lreverse [lrange $phases 0 $zero]] [lreverse [lrange $errors 0 $zero]]]
    set late [first_error [lrange $phases $zero end] [lrange $errors $zero end]]
    set from [expr {$early eq "" ? [lindex $phases 0] : $early}]
    set to [expr {$late eq "" ? [lindex $phases end] : $late}]
    set tails [expr {2 * $tail_sigma * $jitter_rms / $ui}]
    return [dict create early $early late $late open [expr {$early eq "" || $late eq ""}] \
            tails_ui $tails bound_ui [expr {$to - $from - $tails}]]
}

# The first phase in the list whose count is not zero, or "".
proc sweep::first_error {phases errors} {
    foreach phase $phases count $errors {
        if {$count > 0} {
            return $phase
        }
    }
    return ""
}

# Phases and symbol error counts from the phase lines of sweep logs, in ascending order of
# phase. A phase given twice must give the same count.
proc sweep::read_phases {texts} {
    set counts [dict create]
    foreach text $texts {
        foreach line [split $text \n] {
            if {![string match "phase *" $line]} {
                continue
            }
            if {![regexp {^phase ([-+]?[0-9.]+) UI \(.*\): ([0-9]+) symbol errors in ([0-9]+),} $line -> phase count compared]} {
                error "sweep: cannot read '$line'"
            }
            set key [format %.4f $phase]
            if {[dict exists $counts $key] && [dict get $counts $key] != $count} {
                error "sweep: phase $phase UI gives [dict get $counts $key] and $count errors"
            }
            dict set counts $key $count
        }
    }
    if {![dict size $counts]} {
        error "sweep: the logs hold no phase line"
    }
    set phases [lsort -real [dict keys $counts]]
    return [list [lmap phase $phases {expr {double($phase)}}] [lmap phase $phases {dict get $counts $phase}]]
}

# The front end as rx_slice wires it, as a subcircuit rx_front: the text of rx_slice up to
# its second level, with the output lines and ck4 taken from its ports.
proc sweep::front_subckt {text} {
    set cut [string first "* LEVEL TWO" $text]
    if {$cut < 0 || ![regexp -indices {\n\.ends rx_slice} $text]} {
        error "sweep: rx_slice has no level two to cut"
    }
    if {![regexp {\.subckt rx_slice((?:[^\n]*\n\+)*[^\n]*)\n} $text all ports]} {
        error "sweep: no .subckt rx_slice line"
    }
    set kept {}
    foreach port [regexp -all -inline {\S+} [string map {+ " "} $ports]] {
        if {![regexp {^(out[0-9]+|ck4)$} $port]} {
            lappend kept $port
        }
    }
    set start [string first $all $text]
    set body [string range $text [expr {$start + [string length $all]}] [expr {$cut - 1}]]
    return ".subckt rx_front [join $kept]\n$body.ends rx_front\n"
}

# The tests read the procedures above without running the bench.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set here [file dirname [file normalize [info script]]]
source [file join $here lib training.tcl]

set prbs_symbols 160
set idle 0.5e-9                 ;# transmitter rests at the PRBS7 mean before the first symbol
set period 127                  ;# PRBS7 symbols
set ui $parts::ui
set max_delay 1.6e-9            ;# from the transmitter to the slicer input, at most
set settle_symbols 8            ;# decisions skipped after the first symbol can have arrived
# Phases about the model's set instant, in unit intervals: 0.05 UI steps over 0.2 UI, so
# that a sweep without errors shows a span of 0.2 UI.
set offsets {-0.1 -0.05 0 0.05 0.1}

# The transmitter's 12 ps edges are read from 0 to 100% unless --edges gives other
# percentages (20-80 for a 20 ps ramp).
set edge_reading {0 100}

set usage "usage: sweep.tcl \[--offsets UI,...\] \[--edges LOW-HIGH\]"
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    if {$option ni {--offsets --edges} || ![llength $arguments]} {
        puts stderr $usage
        exit 2
    }
    set arguments [lassign $arguments value]
    switch -- $option {
        --offsets {
            set offsets [lsort -real [split $value ,]]
        }
        --edges {
            if {![regexp {^([0-9]+)-([0-9]+)$} $value -> low high] || !($low < $high) || $high > 100} {
                puts stderr $usage
                exit 2
            }
            set edge_reading [list $low $high]
        }
    }
}
lassign $edge_reading low high
set nominal_edge $parts::tx_edge
set parts::tx_edge [expr {$nominal_edge * 100.0 / ($high - $low)}]

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

set workdir [slice::setup sweep 0]
set corner $::env(SIGNOFF_CORNER)

# TRAINING, as the lane trains
set trained [training::train [training::committed $corner] $corner]
set dac [dict get $trained train lines]
set ctle_code [dict get $trained train ctle_code]
set phase [expr {1e-12 * [training::figure [dict get $trained eye] clock_source_phase_ps]}]
set model_window [training::figure [dict get $trained eye] phase_window_ui]
figure ctle_code $ctle_code %d
foreach slicer {0 1 2} code [dict get $trained train codes] {
    figure code$slicer $code %d
}
figure model_phase_window_ui $model_window
puts [format "edges: the transmitter's 12 ps read from %d to %d%%, a ramp of %.2f ps" $low $high [expr {1e12 * $parts::tx_edge}]]

# DECK
set front [sweep::front_subckt [spice::read_file [file join $slice::root spice rx_slice.sp]]]
set subckts [levels::parse "$slice::cells\n[join [lmap f $slice::levels {spice::read_file $f}] \n]\n$front"]
set ports [dict create]
foreach port [lindex [dict get $subckts rx_front] 0] {
    dict set ports $port $port
}
set dac_ports {}
foreach slicer {0 1 2} {
    lappend dac_ports {*}[slice::dac_lines $slicer]
}
set instance "xdut rxp rxn ckp ckn $dac_ports ctle_code0 ctle_code1 trim_short vcc vdd gnd rx_front\n"

# Start: latch states, and the node voltages of the lane's committed start at the corner
# (make slice-start) on the nets that the front end shares with the slice, on KLU, with
# every npn13G2 flagged off above room temperature, as the lane starts. The file is read
# whatever netlists and controls it was solved at, because it only guides the start, as
# in the model's block runs. Without one, or where its operating point fails, the thermal
# nodes start at the die temperature and the direct Newton pass is skipped, and the bench
# says so.
set latches "* OPERATING POINT\n[spice::latch_states $subckts rx_front xdut $ports \
        [list cml_latch {4 5} {} cml_latch_bare {4 5} {} slicer_ff {4 5} {mp {{vdd}} mn {{vdd-0.3}}}]]"
set devices [lmap item [levels::find $subckts rx_front xdut npn13g2 $ports] {lindex $item 0}]
set plain "$latches.options noopiter\n"
foreach device $devices {
    append plain ".nodeset v($device.t)=0\n"
}
set starts {}
set start_file [file join $slice::root bench parts slice_start_$corner.sp]
if {[file exists $start_file]} {
    set same [regexp -line "^\\* netlists [slice::netlist_digest]\$" [spice::read_file $start_file]]
    puts "start: [file tail $start_file] on the front end's nets[expr {$same ? "" : ", made from other netlists"}][expr \
            {[slice::start_matches $start_file $dac $ctle_code] ? "" : ", at other controls"}]"
    set nets [dict create]
    foreach net [levels::nets $subckts rx_front xdut $ports] {
        dict set nets [string tolower $net] 1
    }
    foreach device $devices {
        dict set nets [string tolower $device.t] 1
    }
    set guided $latches
    foreach {line node} [regexp -all -inline -line {^\.nodeset v\(([^)]+)\)=\S+$} [spice::read_file $start_file]] {
        if {[dict exists $nets [string tolower $node]]} {
            append guided $line\n
        }
    }
    append guided ".options klu\n"
    set off ""
    if {$::env(SIGNOFF_TEMP) > 27} {
        foreach device $devices {
            append off "alter q.$device.qnpn13g2 off = 1\n"
        }
    }
    lappend starts [file tail $start_file] $guided $off
} else {
    puts "start: no committed start for corner $corner"
}
lappend starts "the plain start" $plain ""

# STIMULUS
set sent [measure::pam4 [measure::prbs7 [expr {2 * max($prbs_symbols, 2 * $period)}]]]
set symbols [lrange $sent 0 [expr {$prbs_symbols - 1}]]
# A longer ramp starts earlier by half its extra length, so that the data eye's centre
# stays where the 12 ps ramps put it and the phases keep their meaning.
set boundaries [parts::boundaries $prbs_symbols [expr {$idle - ($parts::tx_edge - $nominal_edge) / 2}]]
set rest_level [measure::mean [measure::pam4 [measure::prbs7 [expr {2 * $period}]]]]
set stop [expr {$idle + $prbs_symbols * $ui}]
set first_read [expr {$idle + $max_delay + $settle_symbols * $ui}]

set probes {
    s0 {v(xdut.s0p) - v(xdut.s0n)}
    s1 {v(xdut.s1p) - v(xdut.s1n)}
    s2 {v(xdut.s2p) - v(xdut.s2n)}
    c8 {v(xdut.c8fp) - v(xdut.c8fn)}
}

# PHASES
# Only the bench clock's delay differs from one phase to the next.
set fixed "$front$instance[slice::supplies][slice::controls $dac $ctle_code]"
append fixed [parts::link $symbols $boundaries rxp rxn $rest_level]
set errors {}
set phases {}
set cpu 0.0
foreach offset $offsets {
    set clock_delay [expr {fmod(fmod($idle + $phase + $offset * $ui, $ui) + $ui, $ui)}]
    set circuit "$fixed[parts::clock ckp ckn $clock_delay sine]"
    set name [format "phase_%+.4f" $offset]
    set analyses "set wr_singlescale\nset wr_vecnames\ntran 1p [format %.7g $stop] 0 3p\nrusage all\n"
    set names {}
    foreach {probe expression} $probes {
        append analyses "let $probe = $expression\n"
        lappend names $probe
    }
    append analyses "linearize $names\nwrdata $name.txt $names\n.endc\n.end\n"
    # A start whose operating point fails is dropped for the later phases too.
    while 1 {
        lassign $starts from start off
        set failed [catch {spice::run $name [slice::deck "islenta front-end sweep $name" "$circuit$start" \
                ".control\n$off$analyses"] [list $name.txt]} log]
        set cpu [expr {$cpu + $spice::cpu}]
        if {!$failed} {
            break
        }
        if {[llength $starts] <= 3} {
            puts stderr "sweep: from $from: $log"
            exit 1
        }
        puts "start: from $from: $log; from the plain start from here on"
        set starts [lrange $starts 3 end]
    }
    set table [measure::read_table [file join $workdir $name.txt]]
    set time [measure::column $table time]
    set outputs [lmap probe {s0 s1 s2} {measure::column $table $probe}]
    set received {}
    set smallest Inf
    foreach edge [measure::crossings $time [measure::column $table c8] 0 both] {
        if {$edge < $first_read || $edge > [lindex $time end]} {
            continue
        }
        set bits {}
        foreach wave $outputs {
            set value [measure::value_at $time $wave $edge]
            set smallest [expr {min($smallest, abs($value))}]
            lappend bits [expr {$value > 0}]
        }
        lappend received [measure::level_of {*}$bits]
    }
    if {[llength $received] < 100} {
        puts stderr "sweep: only [llength $received] decisions read at offset $offset UI"
        exit 1
    }
    set alignment [measure::align $received $sent $period]
    set count [dict get $alignment errors]
    puts [format "phase %+.4f UI (%+.2f ps, clock delay %.2f ps): %d symbol errors in %d, next alignment %d,\
smallest slicer output at the level-one instant %.1f mV, %.0f CPU s" $offset [expr {1e12 * $offset * $ui}] \
            [expr {1e12 * $clock_delay}] $count [llength $received] [dict get $alignment second] \
            [expr {1e3 * $smallest}] $spice::cpu]
    lappend phases $offset
    lappend errors $count
}

set span [sweep::span $phases $errors]
if {[dict get $span first] eq ""} {
    puts "span: no phase is error-free"
} else {
    puts [format "span: error-free from %+.4f to %+.4f UI%s" [dict get $span first] [dict get $span last] \
            [expr {[dict get $span open] ? ", which reaches an end of the sweep" : ""}]]
}
figure span_ui [dict get $span span]
figure worst_errors [tcl::mathfunc::max {*}$errors] %d
figure ngspice_cpu_s $cpu %.1f
