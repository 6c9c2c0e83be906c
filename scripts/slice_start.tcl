#!/usr/bin/env tclsh
# Usage: tclsh scripts/slice_start.tcl CORNER
#
# Writes bench/parts/slice_start_CORNER.sp, the node voltages of the slice at the lane's
# operating point at the corner (clock and transmitter at rest, the lane's trained codes
# at slow and CTLE code 1). Reads the corner's model header
# from build/spice (make header) and the leaf netlists from build/netlist.

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root bench lib slice.tcl]

set corner [lindex $argv 0]
if {$corner eq "" || [llength $argv] != 1} {
    puts stderr "usage: slice_start.tcl CORNER"
    exit 2
}
set header [file join $root build spice $corner.sp]
if {![file exists $header]} {
    puts stderr "slice_start: no header $header; run make header"
    exit 1
}
set text [spice::read_file $header]
foreach {name pattern} {temp {^\.temp\s+(\S+)} vdd {vdd=(\S+)} vdd_cmos {vdd_cmos=(\S+)}} {
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        puts stderr "slice_start: $header gives no $name"
        exit 1
    }
    set corner_value($name) $value
}

set work [file join $root build slice_start $corner]
file mkdir $work
if {[catch {spice::write_file [file join $work cells.spice] [slice::library_netlist]} message]} {
    puts stderr "slice_start: $message"
    exit 1
}

array set ::env [list SIGNOFF_DIR $work SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $work cells.spice] \
        SIGNOFF_VDD $corner_value(vdd) SIGNOFF_VDD_CMOS $corner_value(vdd_cmos) \
        SIGNOFF_TEMP $corner_value(temp) SIGNOFF_CORNER $corner]
slice::setup slice_start 0

# OPERATING POINT
# The lane's DC circuit with its link, clock network and loads, all at rest. The first
# point of a 1 ps transient is the transient's operating point, with the latch states held
# as the lane holds them. It starts from the corner's previous start, made from earlier
# netlists, when there is one, then from those of the other corners, and from the plain
# start when none converges.
lassign [slice::lane_start 50e-12] dac ctle_code
set circuit [slice::circuit $dac $ctle_code]
append circuit [parts::link {} {} rxp rxn]
append circuit [parts::clock ckp ckn 50e-12]
append circuit [parts::deserialiser_loads [slice::lines] ck4]
set control ".control\ntran 1p 1p 0 1p\nrusage all\nset filetype=ascii\nwrite slice_start.raw\n.endc\n.end\n"
set out [file join $root bench parts slice_start_$corner.sp]
set starts {}
if {[file exists $out]} {
    lappend starts "the previous start" $out
}
foreach other {typical slow slow_cold fast} {
    set file [file join $root bench parts slice_start_$other.sp]
    if {$other ne $corner && [file exists $file]} {
        lappend starts "the $other start" $file
    }
}
set copies {}
foreach {name file} $starts {
    set copy [file join $work start[llength $copies].sp]
    file copy -force $file $copy
    lappend copies $name $copy
}
set starts $copies
lappend starts "the plain start" ""
foreach {from start} $starts {
    set slice::start_file $start
    set failed [catch {
        set log [slice::simulate slice_start $circuit $control slice_start.raw]
        set nodes [lindex [oppoint::read_raw_points [file join $work slice_start.raw]] 0]
        set text [slice::start_text $corner $nodes]
    } message]
    if {!$failed} {
        break
    }
    puts stderr "slice_start $corner: from $from: $message"
}
if {$failed} {
    exit 1
}
spice::write_file $out $text
set usage [measure::rusage $log]
set iterations [spice::iterations $log]
puts "slice_start $corner: [llength [slice::start_nets]] nodesets from $from, operating point\
        [format %.1f [dict get $usage op]] CPU s in [dict get $iterations op] iterations"
