# Runs the deck at path with ngspice in the folder work, one thread, and returns the
# `name = value` lines of its log as a dict, empty when ngspice stopped with an error.
proc deck_figures {work path} {
    set fd [open [file join $work .spiceinit] w]
    puts $fd "set num_threads=1"
    close $fd
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    set figures [dict create]
    # ngspice -b always ends a deck whose analyses sit in .control with this message
    regsub -all {Error: incomplete or empty netlist\s+or no "\.plot"[^\n]*\n[^\n]*\n?} $log {} log
    if {$status || [regexp -nocase {(^|\n)\s*error} $log]} {
        return $figures
    }
    foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return $figures
}

proc figure {figures key} {
    if {[dict exists $figures $key]} {
        return [dict get $figures $key]
    }
    return missing
}
