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

# OWN TESTS
set scripts [lsort [glob -nocomplain tests/test_*.tcl tests/test_*.py]]
foreach script $scripts {
    set interpreter [expr {[file extension $script] eq ".py" ? $python : "tclsh"}]
    puts "== $script"
    set status [catch {exec $interpreter $script 2>@1} output]
    puts $output
    set cases 0
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) (\S+)} $line -> verdict name]} {
            incr cases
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
    if {$cases == 0} {
        outcome 0 $script "printed no cases"
    } elseif {$status && [regexp -line {^FAIL } $output] == 0} {
        outcome 0 $script "exited with an error"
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
    set status [catch {exec signoff run $config >@stdout 2>@stderr}]
    outcome [expr {!$status}] "signoff run $config"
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
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
