#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib decks.tcl]
set work [file join $root build tests dac_bench]
file mkdir $work
set passes 0
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc spice_text {file} {
    set fd [open $file]
    set text [read $fd]
    close $fd
    return $text
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# RUN
# The deck is bench/dac.sp on the behavioural cells of tests/cases/dac_standin.sp.
# weights: unary line -> units; edit: {old new} replacements in the deck. Returns the
# figures as a dict, empty when ngspice stopped with an error.
proc run {name weights {polarity 1} {edit {}}} {
    global root work
    set fd [open [file join $root bench dac.sp]]
    set deck [read $fd]
    close $fd
    set deck [string range $deck [string first \n $deck] end]
    foreach {old new} $edit {
        if {[string first $old $deck] < 0} {
            error "test_dac_bench: '$old' is not in bench/dac.sp"
        }
        set deck [string map [list $old $new] $deck]
    }
    set params ".param vdd=2.5 vdd_cmos=1.2 lsb=2.4m polarity=$polarity"
    for {set k 0} {$k < 15} {incr k} {
        set units 16
        if {[dict exists $weights $k]} {
            set units [dict get $weights $k]
        }
        append params " unary$k=$units"
    }
    set path [file join $work $name.sp]
    set fd [open $path w]
    puts $fd "dac bench on behavioural cells, case $name"
    puts $fd $params
    puts $fd ".include [file join $root tests cases dac_standin.sp]"
    puts $fd $deck
    close $fd
    return [deck_figures $work $path]
}

# IDEAL DAC
set ideal [run ideal {}]
check ideal_range {[near [figure $ideal range_mv] 306.0 1e-3]}
check ideal_step {[near [figure $ideal step_mv] 2.4 1e-3]}
check ideal_lsb {[near [figure $ideal lsb_mv] 2.4 1e-3]}
check ideal_dnl {[near [figure $ideal dnl_lsb] 0.0 1e-3]}
check ideal_off {[near [figure $ideal off_mv] -306.0 1e-3]}
check ideal_unary_weight {[near [figure $ideal weight_u14_mv] 38.4 1e-3]}
check ideal_binary_weights {[near [figure $ideal weight_b0_mv] 2.4 1e-3] && [near [figure $ideal weight_b3_mv] 19.2 1e-3]}

# UNEQUAL UNARY WEIGHTS
# u3 at 15 units gives a zero step, u4 at 17 and u5 at 17.6 give steps of 2 and 2.6 LSB,
# and each lone weight must land on its own line. The largest step sets the DNL.
set unequal [run unequal {3 15 4 17 5 17.6}]
check unequal_step {[near [figure $unequal step_mv] 6.24 1e-3]}
check unequal_lsb {[near [figure $unequal lsb_mv] [expr {615.84 / 255}] 1e-3]}
check unequal_dnl {[near [figure $unequal dnl_lsb] [expr {6.24 / (615.84 / 255) - 1}] 1e-3]}
check unequal_weights_in_order {[near [figure $unequal weight_u3_mv] 36.0 1e-3] && [near [figure $unequal weight_u4_mv] 40.8 1e-3] && [near [figure $unequal weight_u5_mv] 42.24 1e-3] && [near [figure $unequal weight_u6_mv] 38.4 1e-3]}

# LINES THAT LOWER THE THRESHOLD
set reversed [run reversed {} -1]
check reversed_range_fails {[near [figure $reversed range_mv] -306.0 1e-3]}
check reversed_weight_sign {[near [figure $reversed weight_u0_mv] -38.4 1e-3]}

# A LINE THAT NEVER RISES
# The codes with b2 high are never reached, so their thresholds keep the 1e6 mV marker.
set stuck [run stuck {} 1 [list "vb2 bs2 0 pulse(" "vb2 bs2 0 0\n* pulse("]]
check stuck_fails {[dict size $stuck] == 0 || ([figure $stuck step_mv] ne "missing" && [figure $stuck step_mv] > 1e5)}

# A RUN CUT SHORT
set short [run short {} 1 [list "tran 7.62939453125u 2.3040771484375m" "tran 7.62939453125u 1.15203857421875m"]]
check short_run_fails {[dict size $short] == 0 || [figure $short step_mv] eq "missing" || [figure $short step_mv] > 1e5}

# LOADS OF THE OTHER TWO DACS
# Each is the reference stack of thr_dac: the same devices with the same sizes, in the
# same order from the idac input down to ground.
proc stack {text pattern} {
    set devices {}
    foreach line [split [string tolower $text] \n] {
        if {[regexp "^$pattern\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(.*)$" $line -> drain gate source bulk model sizes]} {
            lappend devices [list $model [lsort [split [string trim $sizes]]]]
        }
    }
    return $devices
}
set netlist [file join $root build netlist thr_dac.spice]
if {[file exists $netlist]} {
    set cell [stack [spice_text $netlist] {xmr[0-9]}]
    set deck [spice_text [file join $root bench dac.sp]]
    check dac_loads_match {[llength $cell] == 4 && [stack $deck {xmr1[a-d]}] eq $cell && [stack $deck {xmr2[a-d]}] eq $cell}
    check dac_loads_chain {[regexp -line {^xmr1a idac1 idac1 mr1a 0 } $deck] && [regexp -line {^xmr1d mr1c idac1 0 0 } $deck]
            && [regexp -line {^xmr2a idac2 idac2 mr2a 0 } $deck] && [regexp -line {^xmr2d mr2c idac2 0 0 } $deck]}
    check dac_loads_read {[llength [stack "xmr9 a b c d sg13_lv_nmos w=1u l=2u\n" {xmr[0-9]}]] == 1
            && [llength [stack "xmr9 a b c sg13_lv_nmos\n" {xmr[0-9]}]] == 0}
} else {
    puts "FAIL dac_loads_match (no $netlist; run make netlist)"
    incr failures
}

# START OFF BALANCE
# The nulling integrator must start away from zero, or the flip-flop comes up exactly
# balanced in the supply ramp (failure note on the fast start). Returns the start in volts,
# or an empty string when the deck gives none.
proc null_start {text} {
    if {![regexp -line {^cnull\s+null\s+0\s+\S+\s+ic=(-?[0-9.]+)(m|u)?\s*$} $text -> value unit]} {
        return ""
    }
    return [expr {$value * [dict get {"" 1.0 m 1e-3 u 1e-6} $unit]}]
}
set deck [spice_text [file join $root bench dac.sp]]
check start_off_balance {[null_start $deck] ne "" && abs([null_start $deck]) >= 5e-3}
check start_read {[near [null_start "cnull null 0 1p ic=20m\n"] 0.02 1e-9]
        && [near [null_start "cnull null 0 1p ic=-20m\n"] -0.02 1e-9]
        && [null_start "cnull null 0 1p\n"] eq "" && [null_start "cnull null 0 1p ic=0\n"] == 0}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
