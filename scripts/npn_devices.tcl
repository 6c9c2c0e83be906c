#!/usr/bin/env tclsh
# Usage: tclsh scripts/npn_devices.tcl DECK OUTFILE
#
# Writes the control list npn_devices, the ngspice name of every npn13G2 that a plain deck
# places, through the leaf netlists in build/netlist and the SPICE levels in spice/.

set root [file normalize [file dirname [file dirname [info script]]]]
foreach library {spice levels} {
    source [file join $root bench lib $library.tcl]
}

# The text holds the deck and every subcircuit that it places, name is the deck's file.
proc npn_devices {text name} {
    set devices [lmap path [levels::npn_paths [levels::parse $text]] {string cat q. $path .qnpn13g2}]
    if {![llength $devices]} {
        error "npn_devices: $name places no npn13G2"
    }
    set out "* Written by scripts/npn_devices.tcl from $name; do not edit.\n.control\nset npn_devices = (\n"
    foreach device $devices {
        append out "+ $device\n"
    }
    append out "+ )\n.endc\n"
    return $out
}

proc npn_devices_of {root deck} {
    return [npn_devices [levels::deck_text $root $deck] [file tail $deck]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    levels::write_part npn_devices $root $argv npn_devices_of
}
