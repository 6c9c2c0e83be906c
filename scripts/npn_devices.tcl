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
    lassign $argv deck outfile
    if {$deck eq "" || $outfile eq ""} {
        puts stderr "usage: npn_devices.tcl DECK OUTFILE"
        exit 2
    }
    if {![file exists $deck]} {
        puts stderr "npn_devices: no file $deck"
        exit 1
    }
    if {![llength [glob -nocomplain [file join $root build netlist *.spice]]]} {
        puts stderr "npn_devices: no leaf netlists in build/netlist; run make netlist"
        exit 1
    }
    if {[catch {spice::write_file $outfile [npn_devices_of $root $deck]} message]} {
        puts stderr $message
        exit 1
    }
}
