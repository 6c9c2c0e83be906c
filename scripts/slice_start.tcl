#!/usr/bin/env tclsh
# Usage: tclsh scripts/slice_start.tcl CORNER
#
# Writes bench/parts/slice_start_CORNER.sp, the node voltages of the slice at the lane's
# operating point at the corner (clock and transmitter at rest), at the DAC lines and CTLE
# code that the lane trains on the corner's committed model. Reads the corner's model
# header from build/spice (make header) and the leaf netlists from build/netlist.

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root bench lib training.tcl]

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

# TRAINING
# The lane's own training on the committed corner file, so that the start holds the
# controls that the lane runs at.
set trained [training::train [training::committed $corner] $corner]
set dac [dict get $trained train lines]
set ctle_code [dict get $trained train ctle_code]
set controls [dict create dac $dac ctle_code $ctle_code]
puts "slice_start $corner: trained codes [dict get $trained train codes], CTLE code $ctle_code"

# OPERATING POINT
# The lane's DC circuit with its link, clock network and loads, all at rest. The first
# point of a 1 ps transient is the transient's operating point, with the latch states held
# as the lane holds them. It starts from the corner's previous start, made from earlier
# netlists, when there is one, then from those of the other corners, and from the plain
# start when none converges.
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

# A start solved at other controls is tried at the lane's as it is, and then moved to
# them. The move settles the slice for settle seconds with the clock at rest, once while
# the control lines ramp from the start's levels to the lane's and once at the start's,
# and adds the difference of the two last points to the start's own operating point.
# The latches leave their set states when the clock stops, so a settled point alone is
# no start for the latch states that the lane holds. Both tries take the direct Newton
# pass alone, because gmin stepping from a start near the solution ran for minutes at
# typical; a moved start that fails it is tried once more with stepping on the default
# solver. A start that records no controls was solved at the plain start's controls of
# slice::lane_start.
set settle 5e-9
set quick ".options gminsteps=0 srcsteps=0\n"
proc settle_circuit {from to} {
    global settle
    set text [slice::circuit [dict get $to dac] [dict get $to ctle_code] \
            [list [dict get $from dac] [dict get $from ctle_code] 50e-12]]
    append text [parts::link {} {} rxp rxn]
    append text [parts::clock ckp ckn [expr {2 * $settle}]]
    append text [parts::deserialiser_loads [slice::lines] ck4]
    return $text
}
proc settled {name from to} {
    global settle work
    slice::settle $name [settle_circuit $from $to] $settle
    return [list {*}[oppoint::read_raw_points [file join $work $name.raw]] $spice::cpu]
}
proc moved_start {from} {
    global controls corner work settle
    lassign [settled slice_move $from $controls] first moved cpu
    lassign [settled slice_held $from $from] - held held_cpu
    set nodes [dict create]
    foreach net [slice::start_nets] {
        dict set nodes $net [expr {[oppoint::voltage $first $net] + [oppoint::voltage $moved $net]
                - [oppoint::voltage $held $net]}]
    }
    set file [file join $work moved.sp]
    spice::write_file $file [slice::start_text $corner $nodes $controls]
    puts "slice_start $corner: moved over [format %.0f [expr {1e9 * $settle}]] ns\
            in [format %.0f [expr {$cpu + $held_cpu}]] CPU s"
    return $file
}

set how ""
foreach {from start} $starts {
    set slice::start_file $start
    set failed [catch {
        if {$start eq ""} {
            set log [slice::run_once slice_start $circuit $control slice_start.raw]
        } else {
            if {[catch {slice::start_controls $start} recorded]} {
                set slice::start_file ""
                lassign [slice::lane_start 0] plain_dac plain_code
                set recorded [dict create dac $plain_dac ctle_code $plain_code]
                set slice::start_file $start
            }
            set same [slice::same_controls $recorded $dac $ctle_code]
            if {$same} {
                set log [slice::run_once slice_start $circuit $control slice_start.raw]
            } elseif {[catch {slice::run_once slice_start $circuit$quick $control slice_start.raw} log]} {
                puts "slice_start $corner: from $from at the lane's controls: $log"
                set slice::start_file [moved_start $recorded]
                set how ", moved to the lane's controls"
                if {[catch {slice::run_once slice_start $circuit$quick $control slice_start.raw} log]} {
                    # At slow the moved start then needed source stepping, which reached
                    # the operating point on the default solver and not on KLU.
                    puts "slice_start $corner: from $from, moved, by the direct Newton pass: $log"
                    set how ", moved to the lane's controls, with stepping on the default solver"
                    set slice::klu 0
                    set inner [catch {slice::run_once slice_start $circuit $control slice_start.raw} log]
                    set slice::klu 1
                    if {$inner} {
                        error $log
                    }
                }
            }
        }
        set nodes [lindex [oppoint::read_raw_points [file join $work slice_start.raw]] 0]
        set text [slice::start_text $corner $nodes $controls]
    } message]
    if {!$failed} {
        break
    }
    puts stderr "slice_start $corner: from $from: $message"
    set how ""
}
if {$failed} {
    exit 1
}
spice::write_file $out $text
set iterations [spice::iterations $log]
puts "slice_start $corner: [llength [slice::start_nets]] nodesets from $from$how, operating point\
        in [dict get $iterations op] iterations, [format %.1f $spice::cpu] CPU s of ngspice"
