#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib oppoint.tcl]

set passes 0
set failures 0
set cases [file join [file dirname [file normalize [info script]]] cases]

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# x1: vce 0.8 V, forward vbc 0.2 V; x2: vce 1.9 V, vbc -1.0 V; xm1 spans 1.0 V and
# xm3 0.6 V; the sg13_hv device at 2.5 V is not an sg13_lv device
set nodes [dict create 0 0.0 b1 2.2 c1 2.0 e1 1.2 b2 1.5 c2 2.5 e2 0.6 d1 1.0 g1 0.7 d2 2.5 g2 2.5 \
        d3 0.9 g3 0.6 s3 1.2]
set devices [oppoint::read_devices [file join $cases op_listing.txt]]
lassign [oppoint::headroom $nodes $devices] vce vbc lv
check device_count {[llength [lindex $devices 0]] == 2 && [llength [lindex $devices 1]] == 2}
check lv_terminals {[lindex $devices 1 1] eq {n.xm3.nsg13_lv_pmos d3 g3 s3 s3}}
check vce_worst {[near [lindex $vce 0] 1.9] && [lindex $vce 1] eq "q.x2.xq1.qnpn13g2"}
check vbc_forward_sign {[near [lindex $vbc 0] 0.2] && [lindex $vbc 1] eq "q.x1.xq1.qnpn13g2"}
check lv_pairs {[near [lindex $lv 0] 1.0] && [lindex $lv 1] eq "n.xm1.nsg13_lv_nmos"}

# the same devices in the other order give the same worst
set swapped [list [lreverse [lindex $devices 0]] [lreverse [lindex $devices 1]]]
lassign [oppoint::headroom $nodes $swapped] vce2 vbc2 lv2
check vce_order {[near [lindex $vce2 0] 1.9] && [near [lindex $vbc2 0] 0.2]}
check lv_order {[near [lindex $lv2 0] 1.0] && [lindex $lv2 1] eq "n.xm1.nsg13_lv_nmos"}

fails node_missing {oppoint::headroom [dict remove $nodes e2] $devices}
fails listing_without_npn {oppoint::read_devices [file join $cases op_listing_no_npn.txt]}
fails listing_without_lv {oppoint::read_devices [file join $cases op_listing_no_lv.txt]}
fails listing_short_npn {oppoint::read_devices [file join $cases op_listing_garbled.txt]}
fails listing_short_mos {oppoint::read_devices [file join $cases op_listing_short_mos.txt]}
fails listing_missing_file {oppoint::read_devices [file join $cases no_such_listing.txt]}
fails headroom_without_lv {oppoint::headroom $nodes [list [lindex $devices 0] {}]}

# WORST OF THE STATES
# Four states whose worst vce, vbc and lv each sit in a different state, given in both
# orders; the worst keeps its device and its state's name.
set states {
    {{1.40 q.a} {0.25 q.b} {1.20 n.c}}
    {{1.45 q.d} {0.20 q.e} {1.10 n.f}}
    {{1.30 q.g} {0.28 q.h} {1.00 n.i}}
    {{1.35 q.j} {0.10 q.k} {1.22 n.l}}
}
set names {one two three four}
set worst [oppoint::worst_of $states $names]
check worst_vce {[near [lindex [dict get $worst vce] 0] 1.45] && [lrange [dict get $worst vce] 1 2] eq {q.d two}}
check worst_vbc {[near [lindex [dict get $worst vbc] 0] 0.28] && [lrange [dict get $worst vbc] 1 2] eq {q.h three}}
check worst_lv {[near [lindex [dict get $worst lv] 0] 1.22] && [lrange [dict get $worst lv] 1 2] eq {n.l four}}
set worst [oppoint::worst_of [lreverse $states] [lreverse $names]]
check worst_reversed {[lrange [dict get $worst vce] 1 2] eq {q.d two} && [lrange [dict get $worst vbc] 1 2] eq {q.h three}
        && [lrange [dict get $worst lv] 1 2] eq {n.l four} && [near [lindex [dict get $worst lv] 0] 1.22]}
# a negative forward base-collector voltage in every state is still a reading
set worst [oppoint::worst_of {{{1.0 q.a} {-0.3 q.b} {1.0 n.c}} {{1.0 q.a} {-0.1 q.e} {1.0 n.c}}} {one two}]
check worst_negative {[near [lindex [dict get $worst vbc] 0] -0.1] && [lindex [dict get $worst vbc] 2] eq "two"}
fails worst_no_states {oppoint::worst_of {} {}}
fails worst_names_short {oppoint::worst_of $states {one two three}}
fails worst_figure_missing {oppoint::worst_of {{{1.40 q.a} {0.25 q.b}}} {one}}
fails worst_figure_garbled {oppoint::worst_of {{{1.40 q.a} {nan? q.b} {1.20 n.c}}} {one}}

# the raw file's last point, with branch currents left out
set raw [oppoint::read_raw_last [file join $cases op_raw.txt]]
check raw_last_point {[near [dict get $raw c1] 2.0] && [near [dict get $raw b1] 2.2]}
check raw_voltages_only {![dict exists $raw vvcc#branch] && ![dict exists $raw time]}
fails raw_missing_file {oppoint::read_raw_last [file join $cases no_such.raw]}
fails raw_truncated {oppoint::read_raw_last [file join $cases op_raw_truncated.txt]}
fails raw_not_raw {oppoint::read_raw_last [file join $cases op_listing.txt]}
fails raw_garbled {oppoint::read_raw_last [file join $cases op_raw_garbled.txt]}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
