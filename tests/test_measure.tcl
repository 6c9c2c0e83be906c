#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib measure.tcl]

set passes 0
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc cases {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

# WAVEFORMS

# a trapezoid: rises through 0.5 at 10 ps, falls through 0.5 at 30 ps
set time {}
set wave {}
for {set i 0} {$i <= 40} {incr i} {
    set t [expr {$i * 1e-12}]
    lappend time $t
    if {$i < 8} {
        lappend wave 0.0
    } elseif {$i < 12} {
        lappend wave [expr {($i - 8) / 4.0}]
    } elseif {$i < 28} {
        lappend wave 1.0
    } elseif {$i < 32} {
        lappend wave [expr {1.0 - ($i - 28) / 4.0}]
    } else {
        lappend wave 0.0
    }
}
set rises [measure::crossings $time $wave 0.5 rise]
set falls [measure::crossings $time $wave 0.5 fall]
check crossing_rise {[llength $rises] == 1 && [near [lindex $rises 0] 10e-12 1e-15]}
check crossing_fall {[llength $falls] == 1 && [near [lindex $falls 0] 30e-12 1e-15]}
check crossing_both {[llength [measure::crossings $time $wave 0.5 both]] == 2}
check value_interpolated {[near [measure::value_at $time $wave 9.5e-12] 0.375 1e-9]}
fails value_outside_waveform {measure::value_at $time $wave 41e-12}
fails value_empty_waveform {measure::value_at {} {} 0}
fails value_unequal_lists {measure::value_at $time [lrange $wave 0 end-1] 20e-12}
fails crossing_bad_direction {measure::crossings $time $wave 0.5 up}

# PRBS7 AND PAM4

set bits [measure::prbs7 254]
set ones 0
foreach bit [lrange $bits 0 126] {
    incr ones $bit
}
check prbs7_period {[lrange $bits 0 126] eq [lrange $bits 127 253] && $ones == 64}
check prbs7_recurrence {[lindex $bits 100] == ([lindex $bits 93] ^ [lindex $bits 94])}
check pam4_gray {[measure::pam4 {0 0 0 1 1 1 1 0}] eq {-3 -1 1 3}}
check thermometer {[measure::level_of 0 0 0] == -3 && [measure::level_of 1 0 0] == -1 &&
    [measure::level_of 1 1 0] == 1 && [measure::level_of 1 1 1] == 3}
fails prbs7_zero_seed {measure::prbs7 10 0}
fails pam4_odd_bits {measure::pam4 {0 1 1}}

# EYES

# outer levels at +-0.30 V and inner at +-0.10 V, each with its own spread
set sent {-3 -3 -1 -1 1 1 3 3}
set samples {-0.31 -0.28 -0.12 -0.07 0.09 0.13 0.27 0.33}
set eyes [measure::subeyes $sent $samples]
check subeye_lower {[near [dict get [lindex $eyes 0] height] 0.16 1e-9] &&
    [near [dict get [lindex $eyes 0] centre] -0.20 1e-9]}
check subeye_middle {[near [dict get [lindex $eyes 1] height] 0.16 1e-9] &&
    [near [dict get [lindex $eyes 1] centre] 0.01 1e-9]}
check subeye_upper {[near [dict get [lindex $eyes 2] height] 0.14 1e-9] &&
    [near [dict get [lindex $eyes 2] centre] 0.20 1e-9]}
check smallest_last {[near [measure::smallest_height $eyes] 0.14 1e-9]}
set reversed [lreverse $eyes]
check smallest_first {[near [measure::smallest_height $reversed] 0.14 1e-9]}
set closed [measure::subeyes {-3 -1 -1 1 3} {-0.3 -0.1 -0.35 0.1 0.3}]
check subeye_closed {[near [dict get [lindex $closed 0] height] -0.05 1e-9]}
fails subeye_missing_level {measure::subeyes {-3 -1 1} {-0.3 -0.1 0.1}}
fails subeye_unequal_lists {measure::subeyes {-3 -1 1 3} {-0.3 -0.1 0.1}}
fails subeye_bad_level {measure::subeyes {-3 -1 1 2} {-0.3 -0.1 0.1 0.2}}

# a PAM4 waveform of raised-cosine edges, delayed by 137 ps
set ui 62.5e-12
set sent [measure::pam4 [measure::prbs7 160]]
set time {}
set wave {}
set pi [expr {acos(-1)}]
for {set i 0} {$i < 8000} {incr i} {
    set t [expr {$i * 1e-12}]
    set k [expr {int(floor(($t - 137e-12) / $ui))}]
    if {$k < 0} {
        set value 0.0
    } else {
        set phase [expr {($t - 137e-12 - $k * $ui) / $ui}]
        set now [expr {0.1 * [lindex $sent [expr {min($k, 79)}]]}]
        set before [expr {$k > 0 ? 0.1 * [lindex $sent [expr {min($k - 1, 79)}]] : 0.0}]
        set blend [expr {$phase < 0.3 ? 0.5 - 0.5 * cos($pi * $phase / 0.3) : 1.0}]
        set value [expr {$before + ($now - $before) * $blend}]
    }
    lappend time $t
    lappend wave $value
}
set best [measure::best_delay $time $wave [lrange $sent 0 70] 0 $ui 0 400e-12 1e-12]
set delay [dict get $best delay]
# the flat part of each symbol runs from 0.3 to 1.0 UI after its start
check best_delay_found {$delay > 137e-12 + 0.3 * $ui && $delay < 137e-12 + $ui}
check best_delay_height {[near [dict get $best height] 0.2 1e-6]}

# SAMPLING INSTANT

# PAM4 of 0.1 V a level, linear between symbol centres, so symbol k starts at
# t0 + k * ui and every sub-eye is 0.2 V tall at the centres, falling by 0.8 V for
# each unit interval off them. The search starts at symbol 2, 0.25 ps after its
# start, so the widest eye lies on the 1 ps grid at 31 ps.
set t0 1.3e-9
set sequence [measure::pam4 [measure::prbs7 320]]
set time {}
set wave {}
set k 0
foreach level $sequence {
    lappend time [expr {$t0 + ($k + 0.5) * $ui}]
    lappend wave [expr {0.1 * $level}]
    incr k
}
set search [lrange $sequence 2 141]
set start [expr {$t0 + 2 * $ui + 0.25e-12}]
set centre [measure::eye_centre $time $wave $search $start $ui 100e-12 1e-12]
check eye_centre_mid_symbol {[near $centre [expr {$t0 + 2.5 * $ui}] 1e-16]}
fails eye_centre_outside {measure::eye_centre $time $wave $search $start $ui 2e-9 1e-12}
set eyes [measure::eyes_at $time $wave $search $start $ui 31e-12]
check eyes_at_centre {[near [measure::smallest_height $eyes] 0.2 1e-9]}
set eyes [measure::eyes_at $time $wave $search $start $ui 39e-12]
check eyes_at_8ps {[near [measure::smallest_height $eyes] [expr {0.2 - 0.8 * 8 / 62.5}] 1e-9]}

# a clock edge 37 UI and 3 ps after an eye centre, sampling 5 ps after its edge
set centre [expr {$start + 31e-12}]
set offset [measure::sampling_offset [expr {$centre + 37 * $ui + 3e-12}] 5e-12 $start 31e-12 $ui]
check sampling_offset_late {[near $offset 8e-12 1e-18]}
set offset [measure::sampling_offset [expr {$centre + 37 * $ui + 3e-12}] -5e-12 $start 31e-12 $ui]
check sampling_offset_early {[near $offset -2e-12 1e-18]}
# 35 ps late on an edge 10 UI before the search is 27.5 ps early
set offset [measure::sampling_offset [expr {$centre - 10 * $ui + 20e-12}] 15e-12 $start 31e-12 $ui]
check sampling_offset_wraps_back {[near $offset -27.5e-12 1e-18]}
# 40 ps early on an edge 5 UI on is 22.5 ps late
set offset [measure::sampling_offset [expr {$centre + 5 * $ui}] -40e-12 $start 31e-12 $ui]
check sampling_offset_wraps_on {[near $offset 22.5e-12 1e-18]}
set eyes [measure::eyes_at $time $wave $search $start $ui [expr {31e-12 + $offset}]]
check sub_eye_at_offset {[near [measure::smallest_height $eyes] [expr {0.2 - 0.8 * 22.5 / 62.5}] 1e-9]}

# CAPTURE AND DECODE

# A 250 ps clock that rises at 125 ps + n * 250 ps and falls 125 ps later. Each line
# changes 10 ps after the rising clock, so a capture on the rising edge would read every
# symbol one clock late, with four symbols of -3 ahead of them.
set symbols {3 -3 1 -1 -1 3 -3 1 1 -1 3 -3}
set levels {}
foreach level $symbols {
    set count [expr {($level + 3) / 2}]
    lappend levels [list [expr {$count > 0}] [expr {$count > 1}] [expr {$count > 2}]]
}
set time {}
set clock {}
for {set i 0} {$i < 800} {incr i} {
    set t [expr {$i * 1e-12}]
    lappend time $t
    lappend clock [expr {fmod($t, 250e-12) < 125e-12 ? 0.0 : 1.2}]
}
set lines {}
for {set line 0} {$line < 12} {incr line} {
    set slicer [expr {$line / 4}]
    set place [expr {$line % 4}]
    set wave {}
    foreach t $time {
        set cycle [expr {int(floor(($t - 135e-12) / 250e-12))}]
        if {$cycle < 0} {
            lappend wave 0.0
            continue
        }
        set level [lindex $levels [expr {4 * min($cycle, 2) + $place}]]
        lappend wave [expr {[lindex $level $slicer] ? 1.2 : 0.0}]
    }
    lappend lines $wave
}
lassign [measure::capture $time $clock $lines 0.6] edges captured
set received [measure::decode $captured]
check capture_falling_edge {[llength $edges] == 3 && [near [lindex $edges 0] 250e-12 1e-12] &&
    $received eq $symbols}
set swapped [lreplace $captured 1 2 [lindex $captured 2] [lindex $captured 1]]
check decode_line_order {[measure::decode $swapped] ne $symbols}
fails decode_eleven_lines {measure::decode [lrange $captured 0 10]}
fails decode_empty_lines {measure::decode [lrepeat 12 {}]}
fails decode_garbled_bit {measure::decode [lreplace $captured 5 5 {1 x 0}]}
fails capture_clock_never_falls {measure::capture $time [lrepeat 800 1.2] $lines 0.6}

# ALIGNMENT

set sent [measure::pam4 [measure::prbs7 508]]
set received [lrange $sent 37 236]
set received [lreplace $received 10 10 [expr {-[lindex $received 10]}]]
set received [lreplace $received 50 50 [expr {-[lindex $received 50]}]]
set alignment [measure::align $received $sent 127]
check align_offset {[dict get $alignment offset] == 37 && [dict get $alignment errors] == 2}
check align_unique {[dict get $alignment second] > 100}
fails align_short_reference {measure::align $received [lrange $sent 0 99] 127}
fails align_empty_capture {measure::align {} $sent 127}
fails align_garbled_symbol {measure::align [lreplace $received 20 20 2] $sent 127}
fails align_garbled_reference {measure::align $received [lreplace $sent 3 3 x] 127}
fails align_no_period {measure::align $received $sent 0}
# a single symbol fits every offset that sends the same level
fails align_undecided {measure::align {3} $sent 127}

# COMPARISON WINDOW

# Twelve captured lines of a symbol stream, four symbols a clock cycle.
proc lines_of {stream} {
    set captured {}
    for {set line 0} {$line < 12} {incr line} {
        set slicer [expr {$line / 4}]
        set bits {}
        for {set cycle 0} {4 * $cycle + 3 < [llength $stream]} {incr cycle} {
            set level [lindex $stream [expr {4 * $cycle + $line % 4}]]
            lappend bits [expr {$level > 2 * $slicer - 2 ? 1 : 0}]
        }
        lappend captured $bits
    }
    return $captured
}

# Idle, 40 vernier symbols with one slip, then PRBS7; the delayed capture's lines start
# 2 UI later and end at the same time.
set vernier {}
for {set k 0} {$k < 40} {incr k} {
    lappend vernier [expr {($k + ($k > 20)) % 2 ? -3 : 3}]
}
set windows {}
foreach delay {0 2} {
    set stream [concat [lrepeat [expr {6 + $delay}] -3] $vernier [lrange $sent 0 199]]
    set received [measure::decode [lines_of [lrange $stream 0 243]]]
    set arrival [measure::arrival $received $sent 64 127]
    set window [measure::compared $received [dict get $arrival index] 16]
    check arrival_delay_$delay {[dict get $arrival index] == 46 + $delay && [dict get $arrival errors] == 0 &&
        [dict get $arrival second] > 20}
    set symbols [dict get $window symbols]
    set alignment [measure::align $symbols $sent 127]
    check window_delay_$delay {[lindex $symbols 0] == [lindex $sent 16] && [dict get $alignment offset] == 16 &&
        [dict get $alignment errors] == 0 && [llength $symbols] == 182 - $delay}
    check window_cycles_delay_$delay {[dict get $window cycle_first] == 64 && [lindex [dict get $window cycles] 0] == 16 &&
        [lindex [dict get $window cycles] end] == 60}
    lappend windows $symbols
}
check window_same_symbols {[lindex $windows 1] eq [lrange [lindex $windows 0] 0 end-2]}

# symbol errors in the first PRBS symbols leave the arrival where it is
set stream [concat [lrepeat 6 -3] $vernier [lrange $sent 0 199]]
foreach index {47 60} {
    set stream [lreplace $stream $index $index [expr {-[lindex $stream $index]}]]
}
set arrival [measure::arrival [lrange $stream 0 243] $sent 64 127]
check arrival_with_errors {[dict get $arrival index] == 46 && [dict get $arrival errors] == 2}
fails arrival_too_short {measure::arrival [lrange $stream 0 62] $sent 64 127}
fails arrival_few_symbols {measure::arrival $stream $sent 8 127}
fails arrival_short_period {measure::arrival $stream $sent 64 40}
fails arrival_garbled {measure::arrival [lreplace $stream 100 100 2] $sent 64 127}
fails arrival_undecided {measure::arrival [lrepeat 100 3] [lrepeat 64 3] 64 127}
fails arrival_before_the_search {measure::arrival [lrange $stream 0 243] $sent 64 127 -1}
# searched from after the first period's arrival, the second period's is found
check arrival_searched_later {[dict get [measure::arrival [lrange $stream 0 243] $sent 64 127 50] index] == 173}
fails window_past_the_end {measure::compared [lrange $stream 0 99] 90 16}
fails window_no_whole_cycle {measure::compared [lrange $stream 0 99] 80 17}
fails window_garbled_settle {measure::compared $stream 46 -1}

# TIMING

# bits of 62.5 ps starting at 10 ps; edges at 30% and 70% of a bit
set transitions {}
for {set k 1} {$k < 20} {incr k} {
    lappend transitions [expr {10e-12 + $k * $ui}]
}
set edges [list [expr {10e-12 + 3.3 * $ui}] [expr {10e-12 + 5.7 * $ui}]]
lassign [measure::extremes [measure::positions $edges $transitions $ui]] low high
check position_low {[near $low 0.3 1e-6]}
check position_high {[near $high 0.7 1e-6]}
lassign [measure::extremes [measure::positions [lreverse $edges] $transitions $ui]] low2 high2
check position_order {[near $low2 0.3 1e-6] && [near $high2 0.7 1e-6]}
fails position_no_transitions {measure::positions $edges {} $ui}

check slip_found {[measure::slip {1 0 1 0 1 1 0 1}] == 4}
check slip_first {[measure::slip {0 1 1 0 0 1}] == 1}
fails slip_never {measure::slip {1 0 1 0 1 0}}
fails slip_garbled {measure::slip {1 0 x 0}}

# Clock edges every ui from 1 ns. Outer symbols of +-0.3 V alternate every 1.025 ui,
# their 10 ps edges centred on the boundaries b0 + m * 1.025 ui, and a slicer with
# aperture a decides on the input at edge + a and shows it 20 ps after the edge. The
# boundaries are placed so that edge 20 samples ui / 80 after boundary 20, so the
# decisions of edges 20 and 21 are equal and the aperture lies from a - ui / 80 to
# a + ui / 80.
proc vernier {aperture {stretch 1.025}} {
    set ui 62.5e-12
    set period [expr {$stretch * $ui}]
    set b0 [expr {1e-9 + $aperture - 20.5 * $ui / 40}]
    set edges {}
    for {set n 0} {$n <= 40} {incr n} {
        lappend edges [expr {1e-9 + $n * $ui}]
    }
    set time {}
    set input {}
    for {set i 0} {$i <= 14000} {incr i} {
        set t [expr {$i * 0.25e-12}]
        lappend time $t
        set m [expr {int(floor(($t - $b0) / $period))}]
        set j [expr {int(round(($t - $b0) / $period))}]
        set boundary [expr {$b0 + $j * $period}]
        if {abs($t - $boundary) < 5e-12} {
            set after [expr {$j % 2 ? -0.3 : 0.3}]
            lappend input [expr {-$after + 2 * $after * ($t - $boundary + 5e-12) / 10e-12}]
        } else {
            lappend input [expr {$m % 2 ? -0.3 : 0.3}]
        }
    }
    set decision {}
    set n -1
    set level 0.0
    foreach t $time {
        while {$n < 40 && $t >= [lindex $edges [expr {$n + 1}]] + 20e-12} {
            incr n
            set sample [measure::value_at $time $input [expr {[lindex $edges $n] + $aperture}]]
            set level [expr {$sample > 0 ? 0.2 : -0.2}]
        }
        lappend decision $level
    }
    return [list $time $decision $input $edges]
}
lassign [vernier 5e-12] time decision input edges
lassign [measure::aperture $time $decision $input 0.0 $edges] low high
check aperture_late {[near $low 4.21875e-12 1e-15] && [near $high 5.78125e-12 1e-15]}
lassign [vernier -7e-12] time decision input edges
lassign [measure::aperture $time $decision $input 0.0 $edges] low high
check aperture_early {[near $low -7.78125e-12 1e-15] && [near $high -6.21875e-12 1e-15]}
fails aperture_few_edges {measure::aperture $time $decision $input 0.0 [lrange $edges 0 2]}
# symbols exactly one clock period long never slip
lassign [vernier 5e-12 1.0] time decision input edges
fails aperture_no_slip {measure::aperture $time $decision $input 0.0 $edges}

# ck4 every 250 ps from 1 ns, one line alternating; then the edge at 1.5 ns missing
set cycles [measure::clock_cycles {0.5e-9 1.0e-9 1.25e-9 1.5e-9 1.75e-9} {{1 0 1 0 1}} 0.9e-9 1.9e-9 250e-12]
check cycles_clean {[dict get $cycles missed] == 0 && [dict get $cycles repeats] == 0 &&
    [dict get $cycles judged] eq {1 2 3 4} && [near [dict get $cycles longest] 250e-12 1e-18]}
set cycles [measure::clock_cycles {1.0e-9 1.25e-9 1.75e-9} {{0 1 1}} 0.9e-9 1.9e-9 250e-12]
check cycles_missed {[dict get $cycles missed] == 1 && [dict get $cycles repeats] == 1 &&
    [near [dict get $cycles shortest] 250e-12 1e-18] && [near [dict get $cycles longest] 500e-12 1e-18]}
set cycles [measure::clock_cycles {1.0e-9 1.5e-9 1.75e-9} {{0 1 0}} 0.9e-9 1.9e-9 250e-12]
check cycles_spacing_order {[near [dict get $cycles shortest] 250e-12 1e-18] &&
    [near [dict get $cycles longest] 500e-12 1e-18]}
fails cycles_one_edge {measure::clock_cycles {0.5e-9 1.0e-9} {{0 1}} 0.9e-9 1.9e-9 250e-12}
fails cycles_short_line {measure::clock_cycles {1.0e-9 1.25e-9} {{0}} 0.9e-9 1.9e-9 250e-12}

# Symbol k starts at the pad at 100 ps + k * ui. Lines change at 1 ns + n * 250 ps
# and carry symbols 4n + 2 to 4n + 5 (offset 2), so the first of each group waits
# longest: 1 ns - 100 ps - 2 * ui = 775 ps for n = 0.
set changes [list {} 1.0e-9 1.25e-9 1.5e-9]
set latency [measure::latency {1 2 3} $changes 2 127 100e-12 $ui]
check latency_value {[near $latency [expr {1.0e-9 - 100e-12 - 2 * $ui}] 1e-15]}
set late [measure::latency {1 2 3} [list {} 1.0e-9 1.30e-9 1.5e-9] 2 127 100e-12 $ui]
check latency_worst {[near $late [expr {1.30e-9 - 100e-12 - 6 * $ui}] 1e-15]}
set first_late [measure::latency {1 2 3} [list {} 1.05e-9 1.25e-9 1.5e-9] 2 127 100e-12 $ui]
check latency_worst_first {[near $first_late [expr {1.05e-9 - 100e-12 - 2 * $ui}] 1e-15]}
set last_late [measure::latency {1 2 3} [list {} 1.0e-9 1.25e-9 1.58e-9] 2 127 100e-12 $ui]
check latency_worst_last {[near $last_late [expr {1.58e-9 - 100e-12 - 10 * $ui}] 1e-15]}
# offset 125 puts symbols 125, 126, 127 and 128 in the first cycle; 127 and 128 are
# symbols 0 and 1 of the second period
set change [expr {100e-12 + 131 * $ui + 500e-12}]
set wrapped [measure::latency {1} [list {} $change] 125 127 100e-12 $ui]
check latency_period_wrap {[near $wrapped [expr {6 * $ui + 500e-12}] 1e-15]}
fails latency_no_change {measure::latency {1} [list {} {}] 2 127 100e-12 $ui}
fails latency_before_pad {measure::latency {1} [list {} 50e-12] 2 127 100e-12 $ui}

set time {0 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12}
set line1 {0 0 1 1 1 1 1}
set line2 {0 0 0 0 1 1 1}
set changes [measure::line_changes $time [list $line1 $line2] {0 5e-12} 0.5]
check line_changes_mean {[lindex $changes 0] eq "" && [near [lindex $changes 1] 2.5e-12 1e-15]}

# READING

set table [measure::read_table [cases wave_good.txt]]
check read_columns {[dict keys $table] eq {time ctle ck4} && [llength [measure::column $table ck4]] == 3}
fails read_missing_file {measure::read_table [cases no_such_file.txt]}
fails read_garbled_number {measure::read_table [cases wave_garbled.txt]}
fails read_short_row {measure::read_table [cases wave_short_row.txt]}
fails read_no_header {measure::read_table [cases wave_no_header.txt]}
fails read_missing_column {measure::column $table pad}

# ENERGY

# 10 to 30 mA drawn from 2.5 V, rising linearly over 2 ns on a time step 20 times finer
# in the first quarter, and 5 mA from 1.2 V. From 0.25 ns to 1.25 ns the mean is
# 17.5 mA, so the power is 49.75 mW and a bit at 32 Gb/s takes 1.5546875 pJ. A
# plain mean of the samples would weight the fine steps.
set time {}
for {set i 0} {$i < 100} {incr i} {
    lappend time [expr {$i * 5e-12}]
}
for {set i 0} {$i <= 60} {incr i} {
    lappend time [expr {0.5e-9 + $i * 25e-12}]
}
set icc [lmap t $time {expr {0.01 + 0.02 * $t / 2e-9}}]
set idd [lrepeat [llength $time] 0.005]
check average_ramp {[near [measure::average $time $icc 0.25e-9 1.25e-9] 0.0175 1e-12]}
set energy [measure::energy_per_bit $time [list 2.5 $icc 1.2 $idd] 0.25e-9 1.25e-9 $ui]
check energy_per_bit {[near $energy 1.5546875e-12 1e-21]}
set reversed [measure::energy_per_bit $time [list 1.2 $idd 2.5 $icc] 0.25e-9 1.25e-9 $ui]
check energy_supply_order {[near $reversed 1.5546875e-12 1e-21]}
set negative [lmap current $icc {expr {-$current}}]
fails energy_sign {measure::energy_per_bit $time [list 2.5 $negative 1.2 $idd] 0.25e-9 1.25e-9 $ui}
fails energy_empty_window {measure::energy_per_bit $time [list 2.5 $icc] 1.25e-9 1.25e-9 $ui}
fails energy_outside {measure::energy_per_bit $time [list 2.5 $icc] 0.25e-9 3e-9 $ui}
fails energy_no_current {measure::energy_per_bit $time [list 2.5] 0.25e-9 1.25e-9 $ui}
fails energy_garbled_current {measure::energy_per_bit $time [list 2.5 [lreplace $icc 120 120 x]] 0.25e-9 1.25e-9 $ui}

# COST

proc log_of {name} {
    set fd [open [cases $name]]
    set text [read $fd]
    close $fd
    return $text
}
set usage [measure::rusage [log_of rusage_good.txt]]
check rusage_transient {[near [dict get $usage transient] 640.5 1e-9] && [dict get $usage points] == 3210}
check rusage_op_is_rest {[near [dict get $usage op] 172.0 1e-9]}
fails rusage_no_transient {measure::rusage [log_of rusage_no_transient.txt]}
fails rusage_garbled {measure::rusage [log_of rusage_garbled.txt]}
fails rusage_empty {measure::rusage ""}

# CPU SPLIT
# The process's CPU goes to the analyses in proportion to their wall-clock seconds.
set log "Total elapsed time (seconds) = 1000.0 \nTotal analysis time (seconds) = 980\n"
set usage [dict create op 20.0 transient 960.0 points 100]
set split [measure::cpu_split $log $usage 800.0]
check cpu_split_transient {[near [dict get $split transient] 768.0 1e-9] && [near [dict get $split op] 16.0 1e-9]}
check cpu_split_share {[near [dict get $split share] 0.8 1e-12]}
fails cpu_split_no_elapsed {measure::cpu_split "Total analysis time (seconds) = 980\n" $usage 800.0}
fails cpu_split_no_cpu {measure::cpu_split $log $usage 0}
fails cpu_split_garbled_cpu {measure::cpu_split $log $usage 8x0}
fails cpu_split_longer_than_run {measure::cpu_split $log [dict create op 20.0 transient 1060.0 points 100] 800.0}
# PRINTED VALUES

set log "master_gain10        =  2.5e-01\nmaster_gain1        =  9.824290e-01\nonoise_total = 1.0081425167e-03\n"
append log "Total analysis time (seconds) = 16.88\nTotal iterations = 25\n"
check printed_meas {[measure::printed $log master_gain1] == 0.982429}
check printed_longer_name {[measure::printed $log master_gain10] == 0.25}
check printed_print {[measure::printed $log onoise_total] == 1.0081425167e-03}
check printed_parentheses {[measure::printed $log "Total analysis time (seconds)"] == 16.88}
fails printed_missing {measure::printed $log residual}
fails printed_twice {measure::printed "residual = 1e-3\nresidual = 2e-3\n" residual}
fails printed_garbled {measure::printed "residual = nan\n" residual}
fails printed_not_at_line_start {measure::printed "let residual = 1e-3\n" residual}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
