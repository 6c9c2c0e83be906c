#!/usr/bin/env tclsh
# Usage: tclsh scripts/phase_bound.tcl RUN_DIR...
#
# Reads the sweep logs under each run folder of `signoff sim` (spec/BENCH/CORNER/command.log),
# groups them by the reading of the transmitter's edges, and prints for each reading the first
# erring phases about the set instant and the window that they bound at a 1e-12 estimate
# (project row phase_bound, at least 0.2 UI). Exits 1 when a bound misses the row or is open
# below it.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sweep.tcl]
source [file join $root bench lib parts.tcl]
source [file join $root bench lib spice.tcl]

set limit 0.2

if {![llength $argv]} {
    puts stderr "usage: phase_bound.tcl RUN_DIR..."
    exit 2
}

# LOGS BY READING
set readings [dict create]
set controls [dict create]
foreach dir $argv {
    set logs [glob -nocomplain -directory $dir spec/*/*/command.log]
    if {[llength $logs] != 1} {
        puts stderr "phase_bound: $dir holds [llength $logs] sweep logs, not one"
        exit 1
    }
    set text [spice::read_file [lindex $logs 0]]
    if {![regexp -line {^edges: the transmitter's 12 ps read from ([0-9]+) to ([0-9]+)%} $text -> low high]} {
        puts stderr "phase_bound: [lindex $logs 0] gives no reading of the edges"
        exit 1
    }
    set trained {}
    foreach name {ctle_code code0 code1 code2} {
        if {![regexp -line "^$name = (\[0-9\]+)\$" $text -> value]} {
            puts stderr "phase_bound: [lindex $logs 0] gives no $name"
            exit 1
        }
        lappend trained $value
    }
    set reading $low-$high
    if {[dict exists $controls $reading] && [dict get $controls $reading] ne $trained} {
        puts stderr "phase_bound: the runs at $reading% were trained to different controls"
        exit 1
    }
    dict set controls $reading $trained
    dict lappend readings $reading $text
}

# BOUNDS
set missed 0
foreach reading [lsort [dict keys $readings]] {
    if {[catch {
        lassign [sweep::read_phases [dict get $readings $reading]] phases errors
        set bound [sweep::bound $phases $errors $parts::ui]
    } message]} {
        puts stderr "phase_bound: edges read $reading%: $message"
        exit 1
    }
    lassign [dict get $controls $reading] code low middle high
    puts "edges read $reading%, CTLE code $code, lines $low, $middle, $high"
    foreach phase $phases count $errors {
        puts [format "  %+.4f UI: %d symbol errors" $phase $count]
    }
    set value [dict get $bound bound_ui]
    set open [dict get $bound open]
    set met [expr {$value >= $limit}]
    if {!$met} {
        set missed 1
    }
    set early [format "below %+.4f" [lindex $phases 0]]
    if {[dict get $bound early] ne ""} {
        set early [format %+.4f [dict get $bound early]]
    }
    set late [format "above %+.4f" [lindex $phases end]]
    if {[dict get $bound late] ne ""} {
        set late [format %+.4f [dict get $bound late]]
    }
    puts [format "  first erring phases %s and %s UI, less %.4f UI of jitter tails" $early $late [dict get $bound tails_ui]]
    puts [format "phase_bound_ui (%s%%) = %s%.4f, at least %.1f: %s" $reading [expr {$open ? "at least " : ""}] \
            $value $limit [expr {$met ? "met" : ($open ? "not shown" : "missed")}]]
}
exit $missed
