#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib slice.tcl]

# The slice at the lower, middle and upper DAC codes 0, 128 and 255 and the top CTLE code,
# held in four states: each clock phase at each outer input level. Clock and input are
# forced at the pads, because the couplings are open at DC. Each state is reached by a
# 50 ps ramp and held 500 ps before it is read.
set workdir [slice::setup headroom [expr {[lsearch $argv --standin] >= 0}]]
set states {{1 3} {-1 3} {-1 -3} {1 -3}}
set hold 500e-12
set ramp 50e-12
set codes [lmap code {0 128 255} {slice::decode $code}]
set phases [lmap state $states {lindex $state 0}]
set levels [lmap state $states {lindex $state 1}]

# The operating point is the lane's: clock and transmitter at rest, at the DAC lines and
# CTLE code recorded in the committed start of the corner. The codes, the CTLE code and
# the clock's first phase move at the start of a lead, which lasts 5 ns because a DAC
# cell takes about 3 ns to turn over at slow. Without a start made from the present
# netlists the lane's operating point (the lane's trained codes at slow and CTLE code 1)
# is found only above room temperature, and up to it the slice starts with the clock
# stopped high and the input at rest.
set slice::start_file [slice::start_file]
if {!$slice::standin && ($slice::start_file ne "" || $::env(SIGNOFF_TEMP) > 27)} {
    set lead 10                 ;# holds before the first state
    set times [lmap state $states {expr {([lsearch $states $state] + $lead) * $hold}}]
    set circuit [slice::circuit $codes 3 [slice::lane_start $ramp]]
    set clock [parts::clock_held ckp ckn $phases [lreplace $times 0 0 0] $ramp]
} else {
    set lead 0
    set times [lmap state $states {expr {[lsearch $states $state] * $hold}}]
    set circuit [slice::circuit $codes 3]
    set clock [parts::clock_held ckp ckn $phases $times $ramp 1]
}
append circuit [parts::link {} {} rxp rxn]
append circuit [parts::input_held rxp rxn $levels $times $ramp]
append circuit $clock
append circuit [parts::deserialiser_loads [slice::lines] ck4]
lassign [slice::hold headroom $circuit $hold [expr {[llength $states] + $lead}] "listing expand > listing.txt\n"] points usage
set points [lrange $points $lead end]
set devices [oppoint::read_devices [file join $workdir listing.txt]]

# WORST OF THE STATES
# A state whose pads do not sit on the side asked for is an error, not a reading.
set figures {}
set names {}
foreach nodes $points state $states {
    lassign $state phase level
    set clock [expr {[oppoint::voltage $nodes ckp] - [oppoint::voltage $nodes ckn]}]
    set input [expr {[oppoint::voltage $nodes rxp] - [oppoint::voltage $nodes rxn]}]
    if {$clock * $phase < 0.1 || $input * $level < 0.1} {
        error "headroom: clock [format %.3f $clock] V and input [format %.3f $input] V do not hold state $state"
    }
    set name [format "clock %s, input %+d" [expr {$phase > 0 ? "high" : "low"}] $level]
    set state_figures [oppoint::headroom $nodes $devices]
    lappend figures $state_figures
    lappend names $name
    puts "$name (pads [format %.3f $clock] V, [format %.3f $input] V):\
            vce [format %.4f [lindex $state_figures 0 0]], vbc [format %.4f [lindex $state_figures 1 0]],\
            lv [format %.4f [lindex $state_figures 2 0]]"
}
set worst [oppoint::worst_of $figures $names]

puts "vce_max_v = [format %.4f [lindex [dict get $worst vce] 0]]"
puts "vbc_max_v = [format %.4f [lindex [dict get $worst vbc] 0]]"
puts "lv_max_v = [format %.4f [lindex [dict get $worst lv] 0]]"
foreach key {vce vbc lv} {
    lassign [dict get $worst $key] value device name
    puts "worst $key: $device, $name"
}
puts "devices: [llength [lindex $devices 0]] npn13G2, [llength [lindex $devices 1]] sg13_lv"
puts "start: [expr {$slice::start_file eq "" ? "plain" : [file tail $slice::start_file]}]"
puts "op_cpu_s = [format %.1f [dict get $usage op]]"
puts "transient_cpu_s = [format %.1f [dict get $usage transient]]"
puts "op_iterations = [dict get $usage op_iterations]"
puts "transient_iterations = [dict get $usage transient_iterations]"
