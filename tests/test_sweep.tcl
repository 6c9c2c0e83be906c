#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench sweep.tcl]
source [file join $here lib check.tcl]

proc read_text {name} {
    set fd [open $name]
    set text [read $fd]
    close $fd
    return $text
}

# ERROR-FREE SPAN

set phases {-0.1 -0.05 0 0.05 0.1}
set span [sweep::span $phases {0 0 0 0 0}]
check span_whole_sweep {[dict get $span span] == 0.2 && [dict get $span first] == -0.1 && [dict get $span open]}
set span [sweep::span $phases {3 0 0 0 2}]
check span_closed_run {abs([dict get $span span] - 0.1) < 1e-12 && [dict get $span first] == -0.05 &&
    [dict get $span last] == 0.05 && ![dict get $span open]}
set span [sweep::span $phases {0 4 0 0 1}]
check span_widest_of_two {abs([dict get $span span] - 0.05) < 1e-12 && [dict get $span first] == 0}
set span [sweep::span $phases {5 4 0 6 1}]
check span_single_phase {[dict get $span span] == 0 && [dict get $span first] == 0 && [dict get $span last] == 0}
set span [sweep::span $phases {5 4 2 6 1}]
check span_none {[dict get $span span] == 0 && [dict get $span first] eq ""}
set span [sweep::span {-0.1 0 0.1} {0 0 7}]
check span_open_at_start {abs([dict get $span span] - 0.1) < 1e-12 && [dict get $span open]}
fails span_unequal {sweep::span $phases {0 0 0}}
fails span_descending {sweep::span {0.1 0 -0.1} {0 0 0}}
fails span_negative_count {sweep::span $phases {0 -1 0 0 0}}
fails span_garbled_count {sweep::span $phases {0 1x 0 0 0}}
fails span_empty {sweep::span {} {}}

# FRONT END CUT FROM THE SLICE

set front [sweep::front_subckt [read_text [file join $here .. spice rx_slice.sp]]]
check front_named {[regexp {^\.subckt rx_front rxp rxn ckp ckn dac0_u0 } $front]}
check front_ports_without_lines {![regexp {\mout[0-9]+\M|\mck4\M} [lindex [split $front \n] 0]] &&
    [regexp {ctle_code0 ctle_code1 trim_short vcc vdd gnd$} [lindex [split $front \n] 0]]}
check front_keeps_level_one {[regexp -line {^xl1_2 } $front] && [regexp -line {^xdiv4 } $front]}
check front_drops_level_two {![regexp -line {^xl2} $front] && ![regexp -line {^xo[0-9]} $front] &&
    ![regexp -line {^xck4 } $front]}
check front_ends {[regexp {\n\.ends rx_front\n$} $front]}
fails front_no_level_two {sweep::front_subckt [read_text [file join $here cases rx_slice_no_level_two.sp]]}
fails front_no_subckt {sweep::front_subckt "* LEVEL TWO\n.ends rx_slice\n"}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
