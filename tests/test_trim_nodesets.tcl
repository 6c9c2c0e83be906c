#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_nodesets.tcl]
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# CIRCUIT
# The title and everything from the start on are left out, and $ROOT is filled in.
set deck "title\nr1 a 0 1k\n.include \$ROOT/spice/x.sp\n* OPERATING POINT\n.options gear\n.end\n"
set circuit [trim_circuit $deck]
check circuit_body {$circuit eq "r1 a 0 1k\n.include $root/spice/x.sp\n"}
fails circuit_no_start {trim_circuit "title\nr1 a 0 1k\n.end\n"}

# HOLD
# The deck's own .ic line goes into the start deck.
check hold_line {[trim_hold "title\nr1 a 0 1k\n.ic v(xs1.xff.mp)=1 v(xs1.xff.mn)=0.7\n.end\n"] eq ".ic v(xs1.xff.mp)=1 v(xs1.xff.mn)=0.7"}
fails hold_missing {trim_hold "title\nr1 a 0 1k\n* .ic v(x)=1\n.end\n"}

# NODESETS
# Ground and the two supplies are held by sources, so they get none.
set text [trim_nodesets [dict create 0 0.0 vcc 2.5 vdd 1.2 xff.mp 2.4 refp 1.98765432]]
set lines [lrange [split [string trim $text] \n] 1 end]
check nodesets_lines {$lines eq [list ".nodeset v(xff.mp)=2.4" ".nodeset v(refp)=1.987654"]}
check nodesets_note {[string match "* Written by scripts/trim_nodesets.tcl*" $text]}
fails nodesets_empty {trim_nodesets [dict create 0 0.0 vcc 2.5]}

# STAMP
# The stamp follows the circuit, the .ic line and every netlist, not the checkout's path.
set work [file join $root build tests trim_nodesets]
file mkdir $work
set netlist [file join $work cell.spice]
spice::write_file $netlist ".subckt cell a\nr1 a 0 1k\n.ends\n"
set bench "title\nr1 a 0 1k\n.include \$ROOT/spice/x.sp\n* OPERATING POINT\n.ic v(a)=1\n.end\n"
set stamp [trim_stamp $bench [list $netlist] {}]
check stamp_form {[regexp {^crc32 [0-9a-f]{8}$} $stamp]}
set root_saved $root
set root /elsewhere
check stamp_root {[trim_stamp $bench [list $netlist] {}] eq $stamp}
set root $root_saved
check stamp_ic {[trim_stamp [string map {v(a)=1 v(a)=2} $bench] [list $netlist] {}] ne $stamp}
spice::write_file $netlist ".subckt cell a\nr1 a 0 2k\n.ends\n"
check stamp_netlist {[trim_stamp $bench [list $netlist] {}] ne $stamp}
set text [trim_nodesets [dict create a 1.0] $stamp]
check stamp_line {[trim_file_stamp $text] eq $stamp}
check stamp_none {[trim_file_stamp [trim_nodesets [dict create a 1.0]]] eq ""}

# START CHECK
# One comparison a node, at the value of the start.
set text [trim_start_check [dict create ctap 1.89812 vtail 0.5523306] {ctap vtail}]
check start_check_nodes {[regexp -all {let start_error = v\((\w+)\)\[0\] - } $text] == 2}
check start_check_value {[string first "let start_error = v(ctap)\[0\] - 1.898\n" $text] >= 0}
check start_check_flag {[string first "let start_stale = 0\n" $text] == [string first \n $text] + 1}
fails start_check_missing {trim_start_check [dict create ctap 1.9] {ctap vtail}}

# JUNCTIONS OFF
# One line a device, with the instance of the kit's subcircuit inside each.
set text [trim_junctions_off [spice::read_file [file join $root tests cases thermal_pairs.sp]]]
set lines [lrange [split [string trim $text] \n] 1 end]
check off_lines {$lines eq [list "alter q.xp1.xq1.qnpn13g2 off = 1" "alter q.xp1.xq2.qnpn13g2 off = 1" \
        "alter q.xp2.xq1.qnpn13g2 off = 1" "alter q.xp2.xq2.qnpn13g2 off = 1" "alter q.xlone.qnpn13g2 off = 1"]}
fails off_none {trim_junctions_off [spice::read_file [file join $root tests cases thermal_none.sp]]}

# COMMITTED FILE
# The file holds the whole start, the slicer's nodes among them.
set committed [spice::read_file [file join $root bench parts trim_nodesets.sp]]
set names [regexp -all -inline {\.nodeset v\(([^)]+)\)} $committed]
check committed_count {[llength $names] / 2 > 700}
check committed_slicer {[string first ".nodeset v(xs1.xff.mp)=" $committed] >= 0 && [string first ".nodeset v(xs1.refp)=" $committed] >= 0}

set check [spice::read_file [file join $root bench parts trim_start_check.sp]]
check committed_check {[regexp -all {let start_error = v\(} $check] == [llength $start_nodes]}

# The flags must name every npn13G2 of the deck as the leaf netlists stand, and the
# nodesets must come from those netlists.
set netlists [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
if {[llength $netlists]} {
    set bench [spice::read_file [file join $root bench trim.sp]]
    set levels [lsort [glob [file join $root spice *.sp]]]
    set text $bench
    foreach f [concat $netlists $levels] {
        append text \n[spice::read_file $f]
    }
    check committed_off {[trim_junctions_off $text] eq [spice::read_file [file join $root bench parts trim_off.sp]]}
    if {[trim_file_stamp $committed] eq [trim_stamp $bench $netlists $levels]} {
        check committed_stamp 1
    } else {
        puts "FAIL committed_stamp (bench/parts/trim_nodesets.sp was made from other netlists; run make trim-nodesets)"
        incr failures
    }
} else {
    puts "FAIL committed_off (no leaf netlists; run make netlist)"
    puts "FAIL committed_stamp (no leaf netlists; run make netlist)"
    incr failures 2
}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
