# PASS or FAIL a line, counted in passes and failures of the calling script.
if {![info exists ::passes]} {
    set ::passes 0
}
if {![info exists ::failures]} {
    set ::failures 0
}

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "PASS $name"
        incr ::passes
    } else {
        puts "FAIL $name"
        incr ::failures
    }
}

# A script that must raise an error.
proc fails {name script} {
    if {[catch {uplevel 1 $script}]} {
        puts "PASS $name"
        incr ::passes
    } else {
        puts "FAIL $name"
        incr ::failures
    }
}
