#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib slice.tcl]
set work [file join $root build tests slice_start]
file mkdir $work
set passes 0
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# DIGEST
# Comments, case, blank lines, continuation lines, the name after .ends and the order of
# the subcircuits leave it alone, and a later copy of a subcircuit is ignored as ngspice
# ignores it. A changed value changes it.
set first ".subckt one a b\nr1 a b 1k\n.ends one\n.subckt two c\nx1 c 0 one\n.ends\n"
set second "* a comment\n.SUBCKT two c\nX1 c 0 one\n.ends two\n\n.subckt one a b\nr1 a\n+ b 1k\n.ends\n.subckt one a b\nr1 a b 2k\n.ends\n"
check digest_same {[slice::digest $first ""] eq [slice::digest $second ""]}
check digest_levels_count {[slice::digest $first ""] eq [slice::digest "" $first]}
check digest_value {[slice::digest $first ""] ne [slice::digest [string map {1k 2k} $first] ""]}
check digest_form {[regexp {^[0-9a-f]{32}$} [slice::digest $first ""]]}
fails digest_nothing {slice::digest "* no subcircuit\nr1 a b 1k\n" ""}

# THE SLICE
# No run is made, so the cells file also stands in for the model header.
if {[catch {
    set cells [file join $work cells.spice]
    spice::write_file $cells [slice::library_netlist]
    array set ::env [list SIGNOFF_DIR $work SIGNOFF_HEADER $cells SIGNOFF_NETLIST $cells SIGNOFF_VDD 2.5 \
            SIGNOFF_VDD_CMOS 1.2 SIGNOFF_TEMP 27 SIGNOFF_CORNER typical]
    slice::setup slice_start 0
} message]} {
    puts "FAIL slice_setup ($message)"
    incr failures
    puts "$passes passed, $failures failed"
    exit 1
}
set nets [slice::start_nets]
set thermal [slice::thermal_nodes rx_slice xdut [slice::port_names]]
check start_nets_inside {[llength [lsearch -all -inline -not -glob $nets xdut.*]] == 0 && [llength $nets] > 1000}
check start_nets_thermal {[lrange $nets end-[expr {[llength $thermal] - 1}] end] eq $thermal && [llength $thermal] > 700}
check start_nets_once {[llength [lsort -unique $nets]] == [llength $nets]}

# START TEXT
# Every net gets its own voltage, in the order of the nets, after the controls; a net
# without one is an error.
set nodes [dict create]
set k 0
foreach net $nets {
    dict set nodes $net [expr {[incr k] * 1e-3}]
}
set dac [lmap code {61 127 192} {slice::decode $code}]
set controls [dict create dac $dac ctle_code 2]
set lines [split [string trimright [slice::start_text typical $nodes $controls] \n] \n]
check start_text_header {[string match "* Written by scripts/slice_start.tcl*typical*" [lindex $lines 0]]
        && [lindex $lines 1] eq "* netlists [slice::netlist_digest]"}
check start_text_controls {[lindex $lines 2] eq "* ctle_code 2"
        && [lindex $lines 3] eq "* lines0 [join [slice::decode 61]]"
        && [lindex $lines 5] eq "* lines2 [join [slice::decode 192]]"}
check start_text_values {[llength $lines] == [llength $nets] + 6
        && [lindex $lines 6] eq ".nodeset v([lindex $nets 0])=0.001"
        && [lindex $lines end] eq ".nodeset v([lindex $nets end])=[format %.9g [expr {[llength $nets] * 1e-3}]]"}
fails start_text_missing {slice::start_text typical [dict remove $nodes [lindex $nets 10]] $controls}
fails start_text_bad_code {slice::start_text typical $nodes [dict create dac $dac ctle_code 4]}

# START FILES
# A file from other netlists is not used, and one without its digest is an error.
set good [file join $work good.sp]
spice::write_file $good [slice::start_text typical $nodes $controls]
check start_file_current {[slice::start_file $good] eq $good}
set stale [file join $work stale.sp]
spice::write_file $stale [string map [list [slice::netlist_digest] [string repeat 0 32]] [slice::start_text typical $nodes $controls]]
check start_file_stale {[slice::start_file $stale] eq ""}
set garbled [file join $work garbled.sp]
spice::write_file $garbled [join [lreplace $lines 1 1] \n]
fails start_file_garbled {slice::start_file $garbled}

# RECORDED CONTROLS
# The controls read back as written, and a start matches only its own DAC lines and CTLE
# code. A file that lacks a line of them or holds a level other than 0 or 1 is an error.
set recorded [slice::start_controls $good]
check start_controls_read {[dict get $recorded ctle_code] == 2 && [dict get $recorded dac] eq $dac}
check start_matches_own {[slice::start_matches $good $dac 2]}
check start_matches_code {![slice::start_matches $good $dac 1]}
check start_matches_lines {![slice::start_matches $good [lmap code {61 127 193} {slice::decode $code}] 2]
        && ![slice::start_matches $good [lmap code {60 127 192} {slice::decode $code}] 2]}
set unrecorded [file join $work unrecorded.sp]
spice::write_file $unrecorded [join [lreplace $lines 4 4] \n]
fails start_controls_missing {slice::start_controls $unrecorded}
set bad_level [file join $work bad_level.sp]
spice::write_file $bad_level [join [lreplace $lines 3 3 "* lines0 [join [lreplace [slice::decode 61] 0 0 2]]"] \n]
fails start_controls_level {slice::start_controls $bad_level}
set twice [file join $work twice.sp]
spice::write_file $twice [join [linsert $lines 3 "* ctle_code 1"] \n]
fails start_controls_twice {slice::start_controls $twice}
fails start_matches_bad_code {slice::start_matches $good $dac 5}

# The held benches start from the recorded controls of a start they take, and from the
# plain start's own controls without one.
set slice::start_file $good
lassign [slice::lane_start 5e-9] start_dac start_code ramp
check lane_start_recorded {$start_dac eq $dac && $start_code == 2 && $ramp == 5e-9}
set slice::start_file ""
lassign [slice::lane_start 5e-9] start_dac start_code
check lane_start_plain {$start_dac eq [lmap code {59 127 193} {slice::decode $code}] && $start_code == 1}
set slice::start_file $unrecorded
fails lane_start_unrecorded {slice::lane_start 5e-9}
set slice::start_file ""

# COMMITTED STARTS
# Each corner's start must be made from the present netlists and hold every net of the
# slice, each with a voltage.
foreach corner {typical slow slow_cold fast} {
    set file [file join $root bench parts slice_start_$corner.sp]
    if {![file exists $file]} {
        puts "FAIL start_${corner}_current (no $file; run make slice-start)"
        incr failures
        continue
    }
    set text [spice::read_file $file]
    set found {}
    set numbers 1
    foreach {- net value} [regexp -all -inline -line {^\.nodeset v\((\S+)\)=(\S+)$} $text] {
        lappend found $net
        set numbers [expr {$numbers && [string is double -strict $value]}]
    }
    check start_${corner}_current {[slice::start_file $file] eq $file}
    check start_${corner}_nets {$found eq $nets && $numbers}
    check start_${corner}_controls {![catch {slice::start_controls $file}]}
}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
