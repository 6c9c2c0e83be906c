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
    set root [file join $::scratch $name]
    file mkdir [file join $root tests]
    file copy $::runner [file join $root tests run.tcl]
    foreach {file text} [list test_one.tcl $script misses "# listed\n$misses"] {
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

file delete -force $scratch
puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
