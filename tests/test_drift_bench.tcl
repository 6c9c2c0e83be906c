#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib decks.tcl]
set work [file join $root build tests drift_bench]
file mkdir $work
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# RUN
# The deck is bench/drift.sp on the behavioural cells of tests/cases/drift_standin.sp,
# with the channel in place, the thermal nodesets left out and empty lists of nets to
# settle and devices to flag off, since the stand-ins have no npn13G2. code_tc moves the
# stand-in's drift by that much a code step away from code 2, and ibias is the CTLE's
# standing current.
# edit: {old new} replacements in the deck. Returns the figures as a dict, empty when
# ngspice stopped with an error.
proc run {name gain_tc load_tc {code_tc 0} {edit {}} {ibias 4.4m}} {
    global root work
    set fd [open [file join $root bench drift.sp]]
    set deck [read $fd]
    close $fd
    set deck [string range $deck [string first \n $deck] end]
    set first [string first "* THERMAL NODES" $deck]
    set last [string first "* OPERATING POINTS" $deck]
    if {$first < 0 || $last < 0} {
        error "test_drift_bench: no thermal nodesets in bench/drift.sp"
    }
    set deck [string replace $deck $first [expr {$last - 1}] ""]
    set start {.include $ROOT/bench/parts/drift_start.sp}
    if {[string first $start $deck] < 0} {
        error "test_drift_bench: no settled start in bench/drift.sp"
    }
    set deck [string map [list $start ".control\nset start_nets = ( )\nset start_devices = ( )\n.endc"] $deck]
    set deck [string map [list {$ROOT} $root] $deck]
    foreach {old new} $edit {
        if {[string first $old $deck] < 0} {
            error "test_drift_bench: '$old' is not in bench/drift.sp"
        }
        set deck [string map [list $old $new] $deck]
    }
    set path [file join $work $name.sp]
    set fd [open $path w]
    puts $fd "drift bench on behavioural cells, case $name"
    puts $fd ".param vdd=2.5 vdd_cmos=1.2 gm0=0.008 gain_tc=$gain_tc load_tc=$load_tc code_tc=$code_tc ibias=$ibias"
    puts $fd ".include [file join $root tests cases drift_standin.sp]"
    puts $fd $deck
    close $fd
    return [deck_figures $work $path]
}

# GAIN ALONE
# Only the scale changes, so the pulse keeps its shape and time and both readings agree.
set rising [run rising 0.02 0]
check rising_drift {[near [figure $rising drift_pct] 2.0 0.02]}
check rising_readings_agree {[near [figure $rising held_phase_pct_code3] 2.0 0.02] && [near [figure $rising own_peak_pct_code3] 2.0 0.02]}
set falling [run falling -0.03 0]
check falling_drift {[near [figure $falling drift_pct] -3.0 0.02]}

# WIDER PULSE HOT
# A flat gain with a slower load lowers the hot peak and moves it later, so the reading at
# the cold peak time falls further and is the one kept.
set slower [run slower 0 0.01]
check slower_own_falls {[figure $slower own_peak_pct_code3] ne "missing" && [figure $slower own_peak_pct_code3] < -0.1}
check slower_held_kept {[figure $slower held_phase_pct_code3] ne "missing" && [figure $slower held_phase_pct_code3] < [figure $slower own_peak_pct_code3] && [figure $slower drift_pct_code3] == [figure $slower held_phase_pct_code3]}
check slower_peak_later {[figure $slower peak_shift_ps_code3] ne "missing" && [figure $slower peak_shift_ps_code3] > 0}

# A rising gain on the same slower load lifts both readings, and the own peak, which
# lost less, is the larger change and is kept.
set both [run both 0.1 0.01]
check both_own_kept {[figure $both own_peak_pct_code3] ne "missing" && [figure $both own_peak_pct_code3] > [figure $both held_phase_pct_code3] && [figure $both held_phase_pct_code3] > 0 && [figure $both drift_pct_code3] == [figure $both own_peak_pct_code3]}

# WORST OVER CODES
# drift_pct is the largest change of the three codes, with its sign. Each case puts the
# largest at another code, so a bench that keeps the first or the last code only fails one.
set top_worst [run top_worst 0.01 0 0.005]
check top_worst_codes {[near [figure $top_worst drift_pct_code1] 0.5 0.02] && [near [figure $top_worst drift_pct_code2] 1.0 0.02] && [near [figure $top_worst drift_pct_code3] 1.5 0.02]}
check top_worst_drift {[near [figure $top_worst drift_pct] 1.5 0.02]}
set bottom_worst [run bottom_worst 0.01 0 -0.005]
check bottom_worst_codes {[near [figure $bottom_worst drift_pct_code1] 1.5 0.02] && [near [figure $bottom_worst drift_pct_code3] 0.5 0.02]}
check bottom_worst_drift {[near [figure $bottom_worst drift_pct] 1.5 0.02]}

# A falling drift at code 1 outweighs a smaller rise at code 3, so the sign comes with the
# worst and not with the last code.
set signed [run signed -0.005 0 0.01]
check signed_codes {[near [figure $signed drift_pct_code1] -1.5 0.02] && [near [figure $signed drift_pct_code3] 0.5 0.02]}
check signed_drift {[near [figure $signed drift_pct] -1.5 0.02]}

# NO PULSE
# A transmitter that stays at idle leaves no main cursor, and the bench must not print a
# drift near zero.
set idle [run idle 0.02 0 0 [list "0.4 \{tpulse + 62.5p\} 0.4" "0 \{tpulse + 62.5p\} 0" "-0.4 \{tpulse + 62.5p\} -0.4" "0 \{tpulse + 62.5p\} 0"]]
check idle_fails {[dict size $idle] == 0 || ![string is double -strict [figure $idle drift_pct]] || abs([figure $idle drift_pct]) > 10}

# CTLE OFF
# A start that leaves the CTLE without its standing current, as the transient op did when
# source stepping failed, gives no drift.
set off [run off 0.02 0 0 {} 0]
check off_fails {[dict size $off] == 0 || ![dict exists $off drift_pct]}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
