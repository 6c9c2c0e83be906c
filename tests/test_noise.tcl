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

exit [expr {$failures > 0}]
