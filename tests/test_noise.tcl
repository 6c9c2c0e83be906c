#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib measure.tcl]

set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

proc log {name} {
    set fd [open [file join [file dirname [file normalize [info script]]] cases $name]]
    set text [read $fd]
    close $fd
    return $text
}

# KNOWN ANSWER
# 0.4 mV / 0.5, 0.56 mV / 0.8 and 0.36 mV / 0.4 give 0.8, 0.7 and 0.9 mV, logged in the
# bench's order (middle slicer first)
set result [measure::input_noise [log noise_log_good.txt]]
lassign [dict get $result input_mv] lower middle upper
check noise_known_answer {[near $lower 0.8] && [near $middle 0.7] && [near $upper 0.9]}
check noise_worst_last {[near [dict get $result worst_mv] 0.9] && [dict get $result worst] == 2}

# the outer values swapped, so the worst comes before the other outer slicer
set result [measure::input_noise [log noise_log_worst_lower.txt]]
check noise_worst_first {[near [dict get $result worst_mv] 0.9] && [dict get $result worst] == 0}
check noise_order_kept {[near [lindex [dict get $result input_mv] 2] 0.8]}

# MISSING OR GARBLED OUTPUT
fails noise_garbled {measure::input_noise [log noise_log_garbled.txt]}
fails noise_missing_slicer {measure::input_noise [log noise_log_missing.txt]}
fails noise_slicer_twice {measure::input_noise [log noise_log_twice.txt]}
fails noise_unbalanced {measure::input_noise [log noise_log_unbalanced.txt]}
fails noise_no_results {measure::input_noise [log noise_log_empty.txt]}
fails noise_empty_log {measure::input_noise ""}
fails noise_zero_gain {measure::input_noise "noise_result 0 0 1e-4 0\nnoise_result 1 1 1e-4 0\nnoise_result 2 1 1e-4 0\n"}

# SECANT STEP
# A master input of 0.5 (I + 1.6 mA) sampled every -1 mA crosses zero 0.6 of the way from
# the second point to the third. Reversed, the same sweep runs from negative to positive.
set currents {0 -1e-3 -2e-3 -3e-3}
set inputs [lmap current $currents {expr {0.5 * ($current + 1.6e-3)}}]
set crossing [measure::balance_current $currents $inputs]
check secant_known_answer {[near [dict get $crossing current] -1.6e-3] && [dict get $crossing index] == 1 && [near [dict get $crossing fraction] 0.6]}
set crossing [measure::balance_current [lreverse $currents] [lreverse $inputs]]
check secant_reversed {[near [dict get $crossing current] -1.6e-3] && [dict get $crossing index] == 1 && [near [dict get $crossing fraction] 0.4]}

# an inverted master gives the same current
set crossing [measure::balance_current $currents [lmap value $inputs {expr {-$value}}]]
check secant_inverted {[near [dict get $crossing current] -1.6e-3]}

# the first crossing of a sweep that returns, and a point exactly at balance
set crossing [measure::balance_current {0 1e-3 2e-3 3e-3} {-3e-3 1e-3 -1e-3 2e-3}]
check secant_first_crossing {[near [dict get $crossing current] 0.75e-3] && [dict get $crossing index] == 0}
set crossing [measure::balance_current {0 1e-3 2e-3} {-1e-3 0 1e-3}]
check secant_on_a_point {[near [dict get $crossing current] 1e-3]}

fails secant_no_crossing {measure::balance_current {0 1e-3 2e-3} {1e-3 2e-3 3e-3}}
fails secant_lengths {measure::balance_current {0 1e-3 2e-3} {1e-3 -1e-3}}
fails secant_one_point {measure::balance_current {0} {0}}
fails secant_garbled {measure::balance_current {0 1e-3} {1e-3 -1e-3x}}
fails secant_nan {measure::balance_current {0 1e-3} {1e-3 NaN}}
fails secant_empty {measure::balance_current {} {}}

# NOISE BY BLOCK
# 1, 2, 4 and 2 x 0.1 mV of 0.5 mV: 4 + 16 = 20% in the DAC, 64% in the CTLE, 16% in the
# bench, with each device's split into sources left out
set shares [measure::noise_shares [log noise_log_shares.txt]]
check shares_known_answer {[dict size $shares] == 3 && [near [dict get $shares xdut.xs1.xdac] 0.20]
        && [near [dict get $shares xdut.xctle] 0.64] && [near [dict get $shares bench] 0.16]}
fails shares_short_of_total {measure::noise_shares [log noise_log_shares_short.txt]}
fails shares_total_only {measure::noise_shares "onoise_total = 5e-4\n"}
fails shares_garbled {measure::noise_shares "onoise_total = 5e-4\nonoise_total_rsrcp = 5e-4x\n"}
fails shares_empty {measure::noise_shares ""}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
