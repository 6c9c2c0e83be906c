#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts npn_devices.tcl]
set cases [file join $root tests cases]
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# KNOWN DECK
# two devices in each of two pairs, then one at the top level
set text [npn_devices [spice::read_file [file join $cases thermal_pairs.sp]] thermal_pairs.sp]
set lines [split [string trim $text] \n]
check devices_header {[string match "* Written by scripts/npn_devices.tcl*" [lindex $lines 0]]}
check devices_list {[lrange $lines 1 end] eq [list .control "set npn_devices = (" \
        "+ q.xp1.xq1.qnpn13g2" "+ q.xp1.xq2.qnpn13g2" "+ q.xp2.xq1.qnpn13g2" \
        "+ q.xp2.xq2.qnpn13g2" "+ q.xlone.qnpn13g2" "+ )" .endc]}

# NO DEVICE, NO DECK
fails none_fails {npn_devices [spice::read_file [file join $cases thermal_none.sp]] thermal_none.sp}
set status [catch {exec tclsh [file join $root scripts npn_devices.tcl] \
        [file join $cases no_such_deck.sp] [file join $root build npn_missing.sp]}]
check missing_deck_exits {$status != 0}

# COMMITTED FILE
# The drift bench's list must follow its deck and the leaf netlists.
if {[llength [glob -nocomplain [file join $root build netlist *.spice]]]} {
    set fresh [npn_devices_of $root [file join $root bench drift.sp]]
    check drift_npn_current {$fresh eq [spice::read_file [file join $root bench parts drift_npn.sp]]}
} else {
    puts "FAIL drift_npn_current (no leaf netlists; run make netlist)"
    incr failures
}

exit [expr {$failures > 0}]
