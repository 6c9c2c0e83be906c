#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set runner [file join $here run.tcl]

set passes 0
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# A scratch tree with a copy of the runner, one test script and a misses file. Returns
# the runner's exit status and its output.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_run_[pid]]
proc run_tree {name script {misses ""}} {
    return [run_scripts $name [list test_one.tcl $script] $misses]
}

# The same with scripts given as file names and texts.
proc run_scripts {name scripts {misses ""}} {
    set root [file join $::scratch $name]
    file mkdir [file join $root tests]
    file copy $::runner [file join $root tests run.tcl]
    foreach {file text} [list {*}$scripts misses "# listed\n$misses"] {
        set fd [open [file join $root tests $file] w]
        puts -nonewline $fd $text
        close $fd
    }
    set status [catch {exec [info nameofexecutable] [file join $root tests run.tcl] [info nameofexecutable] 2>@1} output]
    return [list $status $output]
}

# OUTCOMES

lassign [run_tree clean "puts {PASS a}\nputs {1 passed, 0 failed}\n"] status output
check run_clean {$status == 0 && [regexp -line {^1 passed, 0 failed$} $output]}

set listed "puts {PASS a}\nputs {FAIL b}\nputs {1 passed, 1 failed}\nexit 1\n"
lassign [run_tree listed_miss $listed "test_one:b known to fail\n"] status output
check run_listed_miss {$status == 0 && [regexp {listed miss: test_one:b \(known to fail\)} $output]}

lassign [run_tree unlisted_failure $listed] status output
check run_unlisted_failure {$status == 1 && [regexp {failed: test_one:b} $output]}

# the script stops in an error after its listed miss, before any closing count
set crash "puts {PASS a}\nputs {FAIL b}\nerror {stopped in the middle}\nputs {PASS c}\n"
lassign [run_tree crash_after_miss $crash "test_one:b known to fail\n"] status output
check run_crash_after_miss {$status == 1 && [regexp {exited with status 1} $output]}

set early "puts {PASS a}\nputs {FAIL b}\nexit 1\n"
lassign [run_tree exit_without_count $early "test_one:b known to fail\n"] status output
check run_exit_without_count {$status == 1 && [regexp {exited with status 1} $output]}

set other "puts {PASS a}\nputs {FAIL b}\nputs {1 passed, 1 failed}\nexit 2\n"
lassign [run_tree other_status $other "test_one:b known to fail\n"] status output
check run_other_status {$status == 1 && [regexp {exited with status 2} $output]}

set passing "puts {PASS a}\nputs {1 passed, 0 failed}\nexit 1\n"
lassign [run_tree nonzero_without_failure $passing] status output
check run_nonzero_without_failure {$status == 1 && [regexp {exited with status 1} $output]}

set wrong "puts {PASS a}\nputs {FAIL b}\nputs {2 passed, 0 failed}\nexit 1\n"
lassign [run_tree count_disagrees $wrong "test_one:b known to fail\n"] status output
check run_count_disagrees {$status == 1 && [regexp {closed with '2 passed, 0 failed'} $output]}

lassign [run_tree no_cases "puts {nothing here}\n"] status output
check run_no_cases {$status == 1 && [regexp {printed no cases} $output]}

lassign [run_tree miss_passes "puts {PASS b}\nputs {1 passed, 0 failed}\n" "test_one:b known to fail\n"] \
        status output
check run_miss_passes {$status == 1 && [regexp {passes but is listed} $output]}

lassign [run_tree miss_not_run "puts {PASS a}\nputs {1 passed, 0 failed}\n" "test_one:c known to fail\n"] \
        status output
check run_miss_not_run {$status == 1 && [regexp {was not run} $output]}

lassign [run_tree garbled_misses "puts {PASS a}\nputs {1 passed, 0 failed}\n" "test_one:b\n"] status output
check run_garbled_misses {$status == 1 && [regexp {cannot read} $output]}

# SIDE BY SIDE
# Two scripts that sleep a second each end within about a second on two cores or more,
# and each one's output stays whole and in the order of the names, although the second
# finishes first.
set slow "after 1000\nputs {PASS a1}\nputs {PASS a2}\nputs {2 passed, 0 failed}\n"
set quick "after 1000\nputs {PASS b1}\nputs {1 passed, 0 failed}\n"
set start [clock milliseconds]
lassign [run_scripts side_by_side [list test_a.tcl $slow test_b.tcl "after 200\n$quick"]] status output
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
# on one core the runner must take them one after the other
if {[catch {exec nproc} cores]} {
    set cores 1
}
if {$cores >= 2} {
    check run_side_by_side {$status == 0 && $wall < 1.9}
} else {
    check run_side_by_side {$status == 0 && $wall >= 2.0}
}
check run_output_whole {[string first "== tests/test_a.tcl\nPASS a1\nPASS a2\n2 passed, 0 failed\n== tests/test_b.tcl\nPASS b1\n1 passed, 0 failed\n" $output] >= 0}
check run_counts_both {[regexp -line {^3 passed, 0 failed$} $output]}

# COST OF A STAGE
# A script that spends a CPU second of its own (at 100 clock ticks a second), and one that
# waits a second in a child process, must read about one CPU second in all, and at least
# the second of the wait in wall time.
set busy {
    proc own_cpu {} {
        set fd [open /proc/self/stat]
        set text [read $fd]
        close $fd
        set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text] end]]
        return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
    }
    while {[own_cpu] < 1.0} {
        for {set k 0} {$k < 10000} {incr k} {}
    }
    puts {PASS busy}
    puts {1 passed, 0 failed}
}
set idle "exec sleep 1\nputs {PASS idle}\nputs {1 passed, 0 failed}\n"
set start [clock milliseconds]
lassign [run_scripts cost [list test_busy.tcl $busy test_idle.tcl $idle]] status output
set outer [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu -1
set wall -1
regexp -line {^stage own tests: CPU ([0-9.]+) s \([0-9.]+ min\), wall ([0-9.]+) s} $output -> cpu wall
check run_stage_cpu {$status == 0 && $cpu >= 0.8 && $cpu <= 1.5}
# the stage prints tenths of a second
check run_stage_wall {$wall >= 0.9 && $wall <= $outer + 0.05}

file delete -force $scratch
puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
