#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts thermal_nodesets.tcl]
set cases [file join $root tests cases]
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# KNOWN DECK
# two devices in each of two pairs, then one at the top level
set text [thermal_nodesets [spice::read_file [file join $cases thermal_pairs.sp]] thermal_pairs.sp]
set lines [lrange [split [string trim $text] \n] 1 end]
check pairs_count {[llength $lines] == 5}
check pairs_paths {$lines eq [list ".nodeset v(xp1.xq1.t)=0" ".nodeset v(xp1.xq2.t)=0" \
        ".nodeset v(xp2.xq1.t)=0" ".nodeset v(xp2.xq2.t)=0" ".nodeset v(xlone.t)=0"]}
check pairs_header {[string match "* Written by scripts/thermal_nodesets.tcl*" $text]}

# NO DEVICE, NO DECK
fails none_fails {thermal_nodesets [spice::read_file [file join $cases thermal_none.sp]] thermal_none.sp}
set status [catch {exec tclsh [file join $root scripts thermal_nodesets.tcl] \
        [file join $cases no_such_deck.sp] [file join $root build thermal_missing.sp]}]
check missing_deck_exits {$status != 0}

# COMMITTED FILE
# The trim bench's nodesets must follow its deck and the leaf netlists.
if {[llength [glob -nocomplain [file join $root build netlist *.spice]]]} {
    set fresh [thermal_nodesets_of $root [file join $root bench trim.sp]]
    check trim_nodesets_current {$fresh eq [spice::read_file [file join $root bench parts trim_thermal.sp]]}
} else {
    puts "FAIL trim_nodesets_current (no leaf netlists; run make netlist)"
    incr failures
}

exit [expr {$failures > 0}]
