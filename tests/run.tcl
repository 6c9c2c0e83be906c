#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set python [lindex $argv 0]
set configs [lrange $argv 1 end]
if {$python eq ""} {
    puts stderr "usage: run.tcl PYTHON \[CONFIG ...\]"
    exit 2
}
set env(PYTHON) [file normalize $python]

# LISTED MISSES
# A failing case listed in tests/misses is printed as a listed miss and fails nothing.
set misses [dict create]
if {[file exists tests/misses]} {
    set fd [open tests/misses]
    foreach line [split [read $fd] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "run.tcl: tests/misses: cannot read '$line'"
            exit 2
        }
        dict set misses $name $reason
    }
    close $fd
}

set passed 0
set failed 0
set listed {}
set seen {}

proc outcome {ok name {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "failed: $name $detail"
    }
}

# COST OF A STAGE
# CPU seconds of every child that the runner has reaped, with their own children, read
# from its rusage in /proc/self/stat (cutime and cstime, fields 16 and 17).
proc children_cpu {} {
    set fd [open /proc/self/stat]
    set text [read $fd]
    close $fd
    # the command name in parentheses may hold spaces
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text] end]]
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / double($::ticks)}]
}

if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
    set ticks 100
}
set stages {}

proc stage {name script} {
    set cpu [children_cpu]
    set wall [clock milliseconds]
    uplevel 1 $script
    set cpu [expr {[children_cpu] - $cpu}]
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    set line [format "stage %s: CPU %.1f s (%.1f min), wall %.1f s (%.1f min)" $name $cpu [expr {$cpu / 60}] $wall [expr {$wall / 60}]]
    puts $line
    lappend ::stages $line
}

# OWN TESTS
# The scripts run side by side, as many at a time as the machine has cores, and each
# one's output is printed whole, in the order of their names.
# A script whose cases fail closes with the line "N passed, M failed" and exits with 1.
# Any other non-zero exit fails the run, even when every FAIL it printed is a listed
# miss, because the script may have stopped before its later cases.
set scripts [lsort [glob -nocomplain tests/test_*.tcl tests/test_*.py]]
if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs] || $jobs < 1} {
    set jobs 1
}
set queue $scripts

proc start_next {} {
    global queue python
    set queue [lassign $queue script]
    set interpreter [expr {[file extension $script] eq ".py" ? $python : "tclsh"}]
    set ::output($script) ""
    set channel [open |[list $interpreter $script 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $script $channel]
}

proc collect {script channel} {
    append ::output($script) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
    }
    set ::status($script) $status
    if {[llength $::queue]} {
        start_next
    }
}

proc judge {script output status} {
    global misses seen listed
    set cases 0
    set count(PASS) 0
    set count(FAIL) 0
    set closing ""
    foreach line [split $output \n] {
        if {[string trim $line] ne ""} {
            set closing [string trim $line]
        }
        if {[regexp {^(PASS|FAIL) (\S+)} $line -> verdict name]} {
            incr cases
            incr count($verdict)
            set key [file rootname [file tail $script]]:$name
            lappend seen $key
            if {[dict exists $misses $key]} {
                if {$verdict eq "FAIL"} {
                    lappend listed "$key ([dict get $misses $key])"
                } else {
                    outcome 0 $key "passes but is listed in tests/misses"
                }
            } else {
                outcome [expr {$verdict eq "PASS"}] $key
            }
        }
    }
    set closed [regexp {^(\d+) passed, (\d+) failed$} $closing -> closed_passes closed_failures]
    if {$closed && ($closed_passes != $count(PASS) || $closed_failures != $count(FAIL))} {
        outcome 0 $script "closed with '$closing' after $count(PASS) PASS and $count(FAIL) FAIL lines"
    } elseif {$cases == 0} {
        outcome 0 $script "printed no cases"
    } elseif {$status ne "0" && !($status eq "1" && $closed && $count(FAIL) > 0)} {
        outcome 0 $script "exited with status $status"
    }
}

stage "own tests" {
    for {set k 0} {$k < $jobs && [llength $queue]} {incr k} {
        start_next
    }
    foreach script $scripts {
        while {![info exists status($script)]} {
            vwait status($script)
        }
        puts "== $script"
        puts [string trimright $output($script) \n]
        judge $script $output($script) $status($script)
    }
}
dict for {key reason} $misses {
    if {$key ni $seen} {
        outcome 0 $key "is listed in tests/misses but was not run"
    }
}

# SIGN-OFF
foreach config $configs {
    puts "== signoff run $config"
    stage "signoff run $config" {
        set signoff_failed [catch {exec signoff run $config >@stdout 2>@stderr}]
    }
    outcome [expr {!$signoff_failed}] "signoff run $config"
}

if {[file exists signoff/pending]} {
    puts "== signoff/pending"
    set fd [open signoff/pending]
    puts -nonewline [read $fd]
    close $fd
}
foreach miss $listed {
    puts "listed miss: $miss"
}
foreach line $stages {
    puts $line
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
