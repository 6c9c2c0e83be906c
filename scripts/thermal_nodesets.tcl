#!/usr/bin/env tclsh
# Usage: tclsh scripts/thermal_nodesets.tcl DECK OUTFILE
#
# Writes a .nodeset of 0 K on the thermal node of every npn13G2 that a plain deck
# places, through the leaf netlists in build/netlist and the SPICE levels in spice/.

set root [file normalize [file dirname [file dirname [info script]]]]
foreach library {spice levels} {
    source [file join $root bench lib $library.tcl]
}

# The text holds the deck and every subcircuit that it places, name is the deck's file.
proc thermal_nodesets {text name} {
    set nodes [lmap path [levels::npn_paths [levels::parse $text]] {string cat $path .t}]
    if {![llength $nodes]} {
        error "thermal_nodesets: $name places no npn13G2"
    }
    set out "* Written by scripts/thermal_nodesets.tcl from $name; do not edit.\n"
    foreach node $nodes {
        append out ".nodeset v($node)=0\n"
    }
    return $out
}

proc thermal_nodesets_of {root deck} {
    set text [levels::deck_text $root $deck]
    return [thermal_nodesets $text [file tail $deck]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    levels::write_part thermal_nodesets $root $argv thermal_nodesets_of
}
