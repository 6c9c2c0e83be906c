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
# hysteresis the shift of its flip towards its last decision (V), lsb the DAC step (V)
# and ctle_offset the front end's output offset (V); edit holds {old new} replacements
# in the deck. Returns the figures as a dict, empty when ngspice stopped
# with an error.
proc run {name temp offset drift {edit {}} {hysteresis 0} {lsb 2.4e-3} {ctle_offset 0}} {
    global root work
    set fd [open [file join $root bench trim.sp]]
    set deck [read $fd]
    close $fd
    set deck [string range $deck [string first \n $deck] end]
    # The stand-ins need no start, hold no latch and have no npn13G2 to flag off. Gmin
    # stepping or an .ic on them stops ngspice with a segmentation fault.
    foreach {old new} [list {.include $ROOT/spice/demux2.sp} {} \
            {$ROOT/spice/slicer.sp} [file join $root spice slicer.sp] \
            {.include $ROOT/bench/parts/trim_nodesets.sp} {} \
            {.include $ROOT/bench/parts/trim_off.sp} {} \
            {.include $ROOT/bench/parts/trim_start_check.sp} {let start_stale = 0} \
            {.ic v(xs1.xff.mp)={vdd} v(xs1.xff.mn)={vdd - 0.3}} {} {*}$edit] {
        if {[string first $old $deck] < 0} {
            error "test_trim_bench: '$old' is not in bench/trim.sp"
        }
        set deck [string map [list $old $new] $deck]
    }
    set path [file join $work $name.sp]
    set fd [open $path w]
    puts $fd "trim bench on behavioural cells, case $name"
    puts $fd ".param vdd=2.5 vdd_cmos=1.2 lsb=$lsb offset=$offset drift=$drift hysteresis=$hysteresis ctle_offset=$ctle_offset"
    puts $fd ".temp $temp"
    puts $fd ".include [file join $root tests cases trim_standin.sp]"
    puts $fd $deck
    close $fd
    return [deck_figures $work $path]
}

# Expected figures. On the stand-ins the flip lies at (code - 127.5) * lsb - offset at the
# slicer input, the sequencer keeps the highest code whose flip lies at or below the idle
# input, and the residual is that flip's distance from it. The fine readings step the
# input by 2 mV a decision, so each edge is known to 1 mV, their middle to 1 mV and the
# band to 2 mV. Every case keeps its flips more than 1 mV from a code boundary.
proc expected {offset {lsb 2.4e-3}} {
    set code [expr {int(floor(127.5 + $offset / $lsb))}]
    return [list $code [expr {1e3 * abs(($code - 127.5) * $lsb - $offset)}]]
}

# POSITIVE OFFSET, NO DRIFT
# 4.8 mV sits 2 LSB above the mid code: code 129, 1.2 mV left.
set plain [run plain 27 4.8e-3 0]
lassign [expected 4.8e-3] code residual
check plain_code {[figure $plain trim_code] == $code && [figure $plain cold_trim_code] == $code}
check plain_offset {[near [figure $plain offset_mv] -4.8 1.0]}
check plain_residual {[near [figure $plain residual_mv] $residual 1.0]}
check plain_hot {[near [figure $plain hot_residual_mv] $residual 1.0]}
check plain_band {[near [figure $plain band_mv] 0 2.0] && [near [figure $plain hot_band_mv] 0 2.0]}
check plain_step {[near [figure $plain step_mv] 2.4 0.01]}
check plain_split {[near [figure $plain slicer_offset_mv] -4.8 1.0] && [near [figure $plain idle_input_mv] 0 0.01]}

# AN OFFSET IN THE FRONT END
# 3 mV at the CTLE's output and 1.8 mV in the slicer: the trim corrects 4.8 mV as above,
# and the bench splits it into the idle input and the slicer's own offset.
set front [run front 27 1.8e-3 0 {} 0 2.4e-3 3e-3]
check front_code {[figure $front trim_code] == $code}
check front_residual {[near [figure $front residual_mv] $residual 1.0]}
check front_offset {[near [figure $front offset_mv] -4.8 1.0] && [near [figure $front slicer_offset_mv] -1.8 1.0]}
check front_idle {[near [figure $front idle_input_mv] 3.0 0.05]}

# HYSTERESIS
# 2.5 mV towards the last decision on the same offset. The two edges lie 5 mV apart with
# the offset in their middle, so the trim ends as before.
set hysteresis [run hysteresis 27 4.8e-3 0 {} 2.5e-3]
check hysteresis_code {[figure $hysteresis trim_code] == $code}
check hysteresis_residual {[near [figure $hysteresis residual_mv] $residual 1.0] && [near [figure $hysteresis hot_residual_mv] $residual 1.0]}
check hysteresis_band {[near [figure $hysteresis band_mv] 5.0 2.0] && [near [figure $hysteresis hot_band_mv] 5.0 2.0]}

# NEGATIVE OFFSET AND DRIFT
# -7.2 mV at 27 C and 88.9 uV/K, a whole step over 27 K: -9.6 mV cold and -0.71 mV hot, so
# the cold code 123 reads 10.09 mV off at 100 C. That lies beyond the hot reading's first
# two spans, which must move down to find it.
set drift 88.889e-6
set drifting [run drifting 27 -7.2e-3 $drift]
lassign [expected -7.2e-3] code residual
lassign [expected [expr {-7.2e-3 - 27 * $drift}]] cold cold_residual
set hot [expr {1e3 * abs(($cold - 127.5) * 2.4e-3 - (-7.2e-3 + 73 * $drift))}]
check drifting_code {[figure $drifting trim_code] == $code}
check drifting_offset {[near [figure $drifting offset_mv] 7.2 1.0]}
check drifting_cold_code {[figure $drifting cold_trim_code] == $cold}
check drifting_residual {[near [figure $drifting residual_mv] $residual 1.0]}
check drifting_hot {[near [figure $drifting hot_residual_mv] $hot 1.0]}

# A CORNER AT 0 C
# The corner's own trim serves as the cold one.
set cold_corner [run cold_corner 0 -7.2e-3 $drift]
check cold_corner_code {[figure $cold_corner trim_code] == $cold && [figure $cold_corner cold_trim_code] == $cold}
check cold_corner_residual {[near [figure $cold_corner residual_mv] $cold_residual 1.0]}
check cold_corner_hot {[near [figure $cold_corner hot_residual_mv] $hot 1.0]}

# THE SAMPLE'S OWN STEP
# A 2.2 mV step and a 19.8 mV offset: the sequencer keeps code 136, where the nominal
# 2.4 mV step would give 135 and leave 3.3 mV.
set small_step [run small_step 27 19.8e-3 0 {} 0 2.2e-3]
lassign [expected 19.8e-3 2.2e-3] code residual
check small_step_code {[figure $small_step trim_code] == $code}
check small_step_step {[near [figure $small_step step_mv] 2.2 0.01]}
check small_step_residual {[near [figure $small_step residual_mv] $residual 1.0]}

# AN OFFSET BEYOND THE FIRST SPAN
# 84 mV lies beyond the coarse reading's span, which must move down and find it: code
# 162, 1.2 mV left.
set wide [run wide 27 84e-3 0]
lassign [expected 84e-3] code residual
check wide_code {[figure $wide trim_code] == $code}
check wide_residual {[near [figure $wide residual_mv] $residual 1.0]}

# AN OUTPUT STUCK AT ONE
# No flip within the transmitter's span, so neither residual is printed.
set stuck [run stuck 27 5e-3 0 [list "xs1 eqp eqn ckdp ckdn qp qn u0" "vqp qp 0 2.4\nvqn qn 0 2.3\nxs1 eqp eqn ckdp ckdn qfree nfree u0"]]
check stuck_no_residual {[figure $stuck residual_mv] eq "missing" && [figure $stuck hot_residual_mv] eq "missing" && [figure $stuck offset_mv] eq "missing"}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
