#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settled_start.tcl]
set cases [file join $root tests cases]
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# KNOWN DECK
# two pairs whose inner nets are all ports, then one device at the top level
set subckts [levels::parse [spice::read_file [file join $cases thermal_pairs.sp]]]
check nets_pairs {[levels::nets $subckts (deck)] eq {c1 c2 e1 d1 d2 e2 vcc base}}
set text [settled_start [spice::read_file [file join $cases thermal_pairs.sp]] thermal_pairs.sp {vcc d*}]
set lines [split [string trim $text] \n]
check start_header {[string match "* Written by scripts/settled_start.tcl*" [lindex $lines 0]]}
check start_params {[lrange $lines 1 5] eq [list ".param start1=0" ".param start2=0" \
        ".param start3=0" ".param start4=0" ".param start5=0"]}
check start_nodesets {[lsearch -all -inline $lines .nodeset*] eq [list ".nodeset v(c1)=\{start1\}" \
        ".nodeset v(c2)=\{start2\}" ".nodeset v(e1)=\{start3\}" ".nodeset v(e2)=\{start4\}" \
        ".nodeset v(base)=\{start5\}"]}
check start_guarded {[lsearch $lines ".if (settled == 1)"] == 6 && [lsearch $lines .endif] == 12}
check start_nets {[string first "set start_nets = (\n+ c1\n+ c2\n+ e1\n+ e2\n+ base\n+ )" $text] > 0}
check start_devices {[string first "set start_devices = (\n+ q.xp1.xq1.qnpn13g2\n+ q.xp1.xq2.qnpn13g2\n+ q.xp2.xq1.qnpn13g2\n+ q.xp2.xq2.qnpn13g2\n+ q.xlone.qnpn13g2\n+ )" $text] > 0}

# NESTED NETS
# an inner net takes the instance path, a port net its parent's name
set nested ".subckt inner a\nxr a m 0 rppd w=1u l=2u\n.ends\n.subckt outer p\nxi p inner\nxj q inner\n.ends\nxo top outer\n"
check nets_nested {[levels::nets [levels::parse $nested] (deck)] eq {top xo.xi.m xo.q xo.xj.m}}

# ARRAYED INSTANCES
# a net inside an arrayed instance is left out by default and kept with --brackets
set arrayed ".subckt inner a\nxr a m 0 rppd w=1u l=2u\nxq a m 0 0 npn13g2\n.ends\nx1\[0\] top inner\n"
check brackets_left_out {[string first "x1\[0\].m" [settled_start $arrayed arrayed.sp $start_left_out]] < 0}
check brackets_kept {[string first ".nodeset v(x1\[0\].m)=\{start2\}" [settled_start $arrayed arrayed.sp $bracket_left_out]] >= 0}

# NO DEVICE, NO DECK
fails none_fails {settled_start [spice::read_file [file join $cases thermal_none.sp]] thermal_none.sp {}}
set status [catch {exec tclsh [file join $root scripts settled_start.tcl] \
        [file join $cases no_such_deck.sp] [file join $root build settled_missing.sp]}]
check missing_deck_exits {$status != 0}

# COMMITTED FILE
# The ctle and drift benches' starts must follow their decks and the leaf netlists.
if {[llength [glob -nocomplain [file join $root build netlist *.spice]]]} {
    set fresh [settled_start_of $root [file join $root bench ctle.sp] $start_left_out]
    check ctle_start_current {$fresh eq [spice::read_file [file join $root bench parts ctle_start.sp]]}
    set fresh [settled_start_of $root [file join $root bench drift.sp] $bracket_left_out]
    check drift_start_current {$fresh eq [spice::read_file [file join $root bench parts drift_start.sp]]}
} else {
    puts "FAIL ctle_start_current (no leaf netlists; run make netlist)"
    puts "FAIL drift_start_current (no leaf netlists; run make netlist)"
    incr failures 2
}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
