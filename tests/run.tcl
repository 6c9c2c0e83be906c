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
# A script whose cases fail closes with the line "N passed, M failed" and exits with 1.
# Any other non-zero exit fails the run, even when every FAIL it printed is a listed
# miss, because the script may have stopped before its later cases.
set scripts [lsort [glob -nocomplain tests/test_*.tcl tests/test_*.py]]
foreach script $scripts {
    set interpreter [expr {[file extension $script] eq ".py" ? $python : "tclsh"}]
    puts "== $script"
    set status 0
    if {[catch {exec $interpreter $script 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output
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
