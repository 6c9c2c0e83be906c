#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib decks.tcl]
set work [file join $root build tests trim_bench]
file mkdir $work
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# RUN
# bench/trim.sp on the behavioural cells of tests/cases/trim_standin.sp, at temp C.
# offset and drift are the flip-flop's input-referred offset (V) and its change (V/K),
# hysteresis the shift of its flip towards its last decision (V); edit holds {old new}
# replacements in the deck. Returns the figures as a dict, empty when ngspice stopped
# with an error.
proc run {name temp offset drift {edit {}} {hysteresis 0}} {
    global root work
    set fd [open [file join $root bench trim.sp]]
    set deck [read $fd]
    close $fd
    set deck [string range $deck [string first \n $deck] end]
    # The stand-ins need no start, hold no latch and have no npn13G2 to flag off. Gmin
    # stepping or an .ic on them stops ngspice with a segmentation fault.
    foreach {old new} [list {.include $ROOT/spice/demux2.sp} {} \
            {.include $ROOT/bench/parts/trim_nodesets.sp} {} \
            {.include $ROOT/bench/parts/trim_off.sp} {} \
            {.ic v(xff.mp)={vdd} v(xff.mn)={vdd - 0.3}} {} {*}$edit] {
        if {[string first $old $deck] < 0} {
            error "test_trim_bench: '$old' is not in bench/trim.sp"
        }
        set deck [string map [list $old $new] $deck]
    }
    set path [file join $work $name.sp]
    set fd [open $path w]
    puts $fd "trim bench on behavioural cells, case $name"
    puts $fd ".param vdd=2.5 vdd_cmos=1.2 lsb=2.4m offset=$offset drift=$drift hysteresis=$hysteresis"
    puts $fd ".temp $temp"
    puts $fd ".include [file join $root tests cases trim_standin.sp]"
    puts $fd $deck
    close $fd
    return [deck_figures $work $path]
}

# Expected figures: the trim keeps the highest code whose threshold lies below the
# offset, and the residual is the distance between them. Each edge of the reading lies
# within 0.15 mV at the slicer input (seven halvings of the transmitter's 80 mV span,
# 37 mV there), so the band is known to 0.3 mV.
proc expected {offset} {
    set code [expr {int(ceil($offset / 2.4e-3 + 127.5)) - 1}]
    return [list $code [expr {1e3 * abs(($code - 127.5) * 2.4e-3 - $offset)}]]
}

# POSITIVE OFFSET, NO DRIFT
# 5 mV sits 2.08 LSB above the mid code: code 129, 1.4 mV left.
set plain [run plain 27 5e-3 0]
lassign [expected 5e-3] code residual
check plain_code {[figure $plain trim_code] == $code && [figure $plain cold_trim_code] == $code}
check plain_residual {[near [figure $plain residual_mv] $residual 0.15]}
check plain_hot {[near [figure $plain hot_residual_mv] $residual 0.15]}
check plain_band {[near [figure $plain band_mv] 0 0.3] && [near [figure $plain hot_band_mv] 0 0.3]}

# HYSTERESIS
# 0.5 mV towards the last decision on the same 5 mV offset. No code's threshold lies
# within 0.5 mV of the offset, so the trim ends as before, and the two edges lie 1 mV
# apart with the offset in their middle.
set hysteresis [run hysteresis 27 5e-3 0 {} 0.5e-3]
check hysteresis_code {[figure $hysteresis trim_code] == $code}
check hysteresis_residual {[near [figure $hysteresis residual_mv] $residual 0.15] && [near [figure $hysteresis hot_residual_mv] $residual 0.15]}
check hysteresis_band {[near [figure $hysteresis band_mv] 1.0 0.3] && [near [figure $hysteresis hot_band_mv] 1.0 0.3]}

# NEGATIVE OFFSET AND DRIFT
# -7 mV at 27 C and 20 uV/K: -7.54 mV cold and -5.54 mV hot, so the cold code reads
# 2.0 mV further off at 100 C.
set drifting [run drifting 27 -7e-3 20e-6]
lassign [expected -7e-3] code residual
lassign [expected -7.54e-3] cold cold_residual
set hot [expr {1e3 * abs(($cold - 127.5) * 2.4e-3 + 5.54e-3)}]
check drifting_code {[figure $drifting trim_code] == $code}
check drifting_cold_code {[figure $drifting cold_trim_code] == $cold}
check drifting_residual {[near [figure $drifting residual_mv] $residual 0.15]}
check drifting_hot {[near [figure $drifting hot_residual_mv] $hot 0.15]}

# A CORNER AT 0 C
# The corner's own trim serves as the cold one.
set cold_corner [run cold_corner 0 -7e-3 20e-6]
lassign [expected -7.54e-3] code residual
check cold_corner_code {[figure $cold_corner trim_code] == $code && [figure $cold_corner cold_trim_code] == $code}
check cold_corner_residual {[near [figure $cold_corner residual_mv] $residual 0.15]}
check cold_corner_hot {[near [figure $cold_corner hot_residual_mv] $hot 0.15]}

# AN OUTPUT STUCK AT ONE
# No flip within the transmitter's span, so neither residual is printed.
set stuck [run stuck 27 5e-3 0 [list "xff dp dn ckdp ckdn qp qn vtail vcc 0 slicer_ff" \
        "xff dp dn ckdp ckdn qfree nfree vtail vcc 0 slicer_ff\nvqp qp 0 2.4\nvqn qn 0 2.3"]]
check stuck_no_residual {[figure $stuck residual_mv] eq "missing" && [figure $stuck hot_residual_mv] eq "missing"}

exit [expr {$failures > 0}]
