#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lane.tcl]
source [file join $here lib check.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# CODE CHANGE

check code_change_worst_last {[lane::code_change {61 127 192} {61 128 195}] == 3}
check code_change_worst_first {[lane::code_change {64 128 195} {61 127 192}] == 3}
check code_change_both_orders {[lane::code_change {61 127 192} {59 128 193}] == 2 &&
    [lane::code_change {59 128 193} {61 127 192}] == 2}
check code_change_none {[lane::code_change {61 127 192} {61 127 192}] == 0}
fails code_change_two_codes {lane::code_change {61 127} {61 127}}
fails code_change_unequal {lane::code_change {61 127 192} {61 127}}
fails code_change_garbled {lane::code_change {61 12x 192} {61 127 192}}

# PHASE CHANGE

set unit 62.5
check phase_later {[near [lane::phase_change 10.0 20.0 $unit] 10.0 1e-9]}
check phase_earlier {[near [lane::phase_change 20.0 10.0 $unit] -10.0 1e-9]}
# 60 ps to 2 ps is 4.5 ps later across the unit interval's end, and the reverse 4.5 earlier
check phase_across_the_wrap {[near [lane::phase_change 60.0 2.0 $unit] 4.5 1e-9]}
check phase_across_the_wrap_back {[near [lane::phase_change 2.0 60.0 $unit] -4.5 1e-9]}
check phase_whole_periods {[near [lane::phase_change 0.0 130.0 $unit] 5.0 1e-9] &&
    [near [lane::phase_change 130.0 0.0 $unit] -5.0 1e-9]}
check phase_equal {[lane::phase_change 48.23 48.23 $unit] == 0.0}
check phase_half_unit {[near [lane::phase_change 0.0 31.25 $unit] -31.25 1e-9] &&
    [near [lane::phase_change 0.0 31.0 $unit] 31.0 1e-9]}
fails phase_no_unit {lane::phase_change 1.0 2.0 0}
fails phase_garbled {lane::phase_change 1.0 2.0ps $unit}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
