#!/usr/bin/env tclsh
# Usage: tclsh scripts/thermal_nodesets.tcl DECK OUTFILE
#
# Writes a .nodeset of 0 K on the thermal node of every npn13G2 that a plain deck
# places, through the leaf netlists in build/netlist and the SPICE levels in spice/.

set root [file normalize [file dirname [file dirname [info script]]]]
foreach library {spice levels} {
    source [file join $root bench lib $library.tcl]
}

proc thermal_nodesets {root deck} {
    set text [spice::read_file $deck]
    foreach f [lsort [glob -nocomplain [file join $root build netlist *.spice]]] {
        append text \n[spice::read_file $f]
    }
    foreach f [lsort [glob -nocomplain [file join $root spice *.sp]]] {
        append text \n[spice::read_file $f]
    }
    set nodes {}
    foreach item [levels::find [levels::parse $text] (deck) "" npn13g2] {
        lappend nodes [lindex $item 0].t
    }
    if {![llength $nodes]} {
        error "thermal_nodesets: $deck places no npn13G2"
    }
    set out "* Written by scripts/thermal_nodesets.tcl from [file tail $deck]; do not edit.\n"
    foreach node $nodes {
        append out ".nodeset v($node)=0\n"
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv deck outfile
    if {$deck eq "" || $outfile eq ""} {
        puts stderr "usage: thermal_nodesets.tcl DECK OUTFILE"
        exit 2
    }
    if {![file exists $deck]} {
        puts stderr "thermal_nodesets: no file $deck"
        exit 1
    }
    if {![llength [glob -nocomplain [file join $root build netlist *.spice]]]} {
        puts stderr "thermal_nodesets: no leaf netlists in build/netlist; run make netlist"
        exit 1
    }
    if {[catch {spice::write_file $outfile [thermal_nodesets $root $deck]} message]} {
        puts stderr $message
        exit 1
    }
}
