#!/usr/bin/env tclsh
# Usage: tclsh scripts/settled_start.tcl [--brackets] DECK OUTFILE
#
# Writes the parts of a plain deck's settled start: a parameter and a .nodeset for every
# net that the deck places, active while the parameter settled is 1, and the control lists
# start_nets and start_devices (every npn13G2) that the deck's .control reads. Works
# through the leaf netlists in build/netlist and the SPICE levels in spice/. With
# --brackets the nets inside arrayed instances are kept too, for a deck whose .control
# reads each net by its quoted vector name ("$net"), as v() cannot.

set root [file normalize [file dirname [file dirname [info script]]]]
foreach library {spice levels} {
    source [file join $root bench lib $library.tcl]
}

# Nets left out: those that sources hold, the CTLE code's level shifters, whose state
# follows the code of each run, and names with brackets, which v() in .control cannot read.
set start_left_out {vcc vdd hi lo *_in code0 code1 code0b code1b xlvl0.* xlvl1.* {*\[*}}
# The same without the names with brackets, for --brackets.
set bracket_left_out [lsearch -all -inline -exact -not $start_left_out {*\[*}]

# The text holds the deck and every subcircuit that it places, name is the deck's file.
proc settled_start {text name patterns} {
    set subckts [levels::parse $text]
    set nets {}
    foreach net [levels::nets $subckts (deck)] {
        set kept 1
        foreach pattern $patterns {
            if {[string match $pattern $net]} {
                set kept 0
            }
        }
        if {$kept} {
            lappend nets $net
        }
    }
    set devices [lmap path [levels::npn_paths $subckts] {string cat q. $path .qnpn13g2}]
    if {![llength $nets] || ![llength $devices]} {
        error "settled_start: $name places no net or no npn13G2"
    }

    set out "* Written by scripts/settled_start.tcl from $name; do not edit.\n"
    set k 0
    foreach net $nets {
        append out ".param start[incr k]=0\n"
    }
    append out ".if (settled == 1)\n"
    set k 0
    foreach net $nets {
        append out ".nodeset v($net)=\{start[incr k]\}\n"
    }
    append out ".endif\n.control\n"
    foreach list {start_nets start_devices} items [list $nets $devices] {
        append out "set $list = (\n"
        foreach item $items {
            append out "+ $item\n"
        }
        append out "+ )\n"
    }
    append out ".endc\n"
    return $out
}

proc settled_start_of {root deck patterns} {
    set text [levels::deck_text $root $deck]
    return [settled_start $text [file tail $deck] $patterns]
}

proc settled_start_left_out {patterns root deck} {
    return [settled_start_of $root $deck $patterns]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set patterns $start_left_out
    if {[lindex $argv 0] eq "--brackets"} {
        set argv [lrange $argv 1 end]
        set patterns $bracket_left_out
    }
    levels::write_part settled_start $root $argv [list settled_start_left_out $patterns]
}
