#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib parts.tcl]

set passes 0
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# TRANSMITTER

# one level unit is 0.8 V / 6 per side of the open-circuit source
set points [parts::tx_points {3 -1} {12.3456789e-9 12.4081789e-9} 1 [expr {3.0 / 127}]]
check tx_rest_level {[near [lindex $points 1] [expr {3.0 / 127 * 0.8 / 6}] 1e-6] &&
    [near [lindex $points 3] [lindex $points 1] 1e-12]}
check tx_seven_digits {[lindex $points 2] eq "1.234568e-08" && [lindex $points 4] eq "1.235768e-08"}
check tx_levels {[near [lindex $points 5] 0.4 1e-9] && [near [lindex $points 9] [expr {-0.8 / 6}] 1e-6]}
set negative [parts::tx_points {3} {1e-9} -1 0.5]
check tx_sides {[near [lindex $negative 1] [expr {-0.5 * 0.8 / 6}] 1e-6] && [near [lindex $negative 5] -0.4 1e-9]}
fails tx_bad_level {parts::tx_points {3 2} {1e-9 1.0625e-9} 1}
fails tx_unequal_lists {parts::tx_points {3 -1 1} {1e-9 1.0625e-9} 1}
fails tx_boundaries_backwards {parts::tx_points {3 -1} {1.0625e-9 1e-9} 1}
fails tx_boundary_at_zero {parts::tx_points {3} {0} 1}

# CLOCK

# the 12 ps trapezoid's series: 4/(n pi) sinc(n pi 12 / 62.5) of the 0.3 V side amplitude
proc sources {text} {
    set found {}
    foreach {all name amplitude frequency delay} [regexp -all -inline -line \
            {^(vck\S+) \S+ \S+ sin\(0 (\S+) (\S+) (\S+) 0 0\)$} $text] {
        dict set found $name [list $amplitude $frequency $delay]
    }
    return $found
}
set found [sources [parts::clock ckp ckn 20e-12]]
check clock_four_sources {[dict size $found] == 4}
check clock_fundamental {[near [lindex [dict get $found vckp_1] 0] 0.35922 2e-5] &&
    [near [lindex [dict get $found vckp_1] 1] 16e9 1]}
check clock_third {[near [lindex [dict get $found vckp_3] 0] 0.06837 2e-5] &&
    [near [lindex [dict get $found vckp_3] 1] 48e9 1]}
check clock_sides_opposite {[near [lindex [dict get $found vckn_1] 0] -0.35922 2e-5] &&
    [near [lindex [dict get $found vckn_3] 0] -0.06837 2e-5]}
check clock_delay {[near [lindex [dict get $found vckp_1] 2] 20e-12 1e-18] &&
    [near [lindex [dict get $found vckn_3] 2] 20e-12 1e-18]}
set early [sources [parts::clock ckp ckn 5e-12]]
check clock_delay_after_an_edge {[near [lindex [dict get $early vckp_1] 2] 67.5e-12 1e-18]}
set pwl [parts::clock ckp ckn 20e-12 pwl]
check clock_pwl_rise {[regexp {pwl\(0 0 2e-11 0 2.6e-11 0.3 } $pwl] && [regexp {r=2.6e-11} $pwl]}
check clock_network {[regexp -line {^rckp cksp ckbp 50$} $pwl] && [regexp -line {^cckp ckbp ckp 100e-9$} $pwl]}
fails clock_bad_shape {parts::clock ckp ckn 20e-12 square}

# HELD LEVELS

set pwl [parts::steps {0.003 -0.009} {0 500e-12} 50e-12]
check steps_points {$pwl eq "pwl(0 0.003 5e-10 0.003 5.5e-10 -0.009)"}
fails steps_uneven {parts::steps {0.003 -0.009} {0} 50e-12}
# from rest, the matched 0.3 V in current across the bench and the termination: 6 mA
set clock [parts::clock_held ckp ckn {1 -1 1} {0 500e-12 1e-9} 50e-12]
check clock_held_steps {[regexp -line {^iheld ckn ckp pwl\(0 0 5e-11 0.006 5e-10 0.006 5.5e-10 -0.006 1e-09 -0.006 1.05e-09 0.006\)$} $clock]}
set clock [parts::clock_held ckp ckn {-1 1} {0 500e-12} 50e-12]
check clock_held_low_first {[regexp -line {^iheld ckn ckp pwl\(0 0 5e-11 -0.006 5e-10 -0.006 5.5e-10 0.006\)$} $clock]}
# stopped: the 3 mA at the operating point, then twice the matched level, 12 mA
set clock [parts::clock_held ckp ckn {1 -1 1} {0 500e-12 1e-9} 50e-12 1]
check clock_held_stopped_steps {[regexp -line {^iheld ckn ckp pwl\(0 0.003 5e-10 0.003 5.5e-10 -0.009 1e-09 -0.009 1.05e-09 0.003\)$} $clock]}
set clock [parts::clock_held ckp ckn {-1 1} {0 500e-12} 50e-12 1]
check clock_held_stopped_low_first {[regexp -line {^iheld ckn ckp pwl\(0 -0.003 5e-10 -0.003 5.5e-10 0.009\)$} $clock]}
set stopped [parts::clock_stopped ckp ckn]
check clock_stopped_high {[regexp -line {^iheld ckn ckp dc 3m$} $stopped]}
# the outer level is 0.8 V open circuit, 8 mA, from rest
set input [parts::input_held rxp rxn {3 -3} {0 500e-12} 50e-12]
check input_held_outer {[regexp -line {^iinput rxn rxp pwl\(0 0 5e-11 0.008 5e-10 0.008 5.5e-10 -0.008\)$} $input]}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
