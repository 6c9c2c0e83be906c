namespace eval spice {
    variable workdir .
    variable cpu 0.0            ;# CPU seconds of the last run's ngspice process
    variable ticks ""
}

proc spice::write_file {name text} {
    set fd [open $name w]
    puts -nonewline $fd $text
    close $fd
}

proc spice::read_file {name} {
    set fd [open $name]
    set text [read $fd]
    close $fd
    return $text
}

# One thread and the kit's OSDI models for every run in the folder.
proc spice::init {dir} {
    variable workdir
    set workdir $dir
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach f {mosvar psp103 psp103_nqs r3_cmc} {
        append text "osdi $osdi/$f.osdi\n"
    }
    write_file [file join $dir .spiceinit] $text
}

# A corner's model header moved to the typical process, 27 C and the nominal supplies.
proc spice::typical_header {text} {
    foreach {pattern value} {
        {mos_\w+} mos_tt {res_\w+} res_typ {cap_\w+} cap_typ {hbt_\w+} hbt_typ {dio_\w+} dio_tt
        {(?n)^\.temp .*$} {.temp 27} {(?n)^\.param vdd=.*$} {.param vdd=2.5}
        {(?n)^\.param vdd_cmos=.*$} {.param vdd_cmos=1.2}
    } {
        if {![regsub -all $pattern $text $value text]} {
            error "spice: the corner's header has no line for $pattern"
        }
    }
    return $text
}

proc spice::temperature {text} {
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temperature] || ![string is double -strict $temperature]} {
        error "spice: the header gives no temperature"
    }
    return $temperature
}

# User and system CPU seconds of every child that this process has reaped, with their own
# children, from /proc/self/stat (cutime and cstime, fields 16 and 17).
proc spice::children_cpu {{file /proc/self/stat}} {
    variable ticks
    if {$ticks eq ""} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks < 1} {
            error "spice: no clock tick rate from getconf"
        }
    }
    set text [read_file $file]
    # the command name in parentheses may hold spaces
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text] end]]
    set user [lindex $fields 14]
    set system [lindex $fields 15]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "spice: $file gives no children's CPU times"
    }
    return [expr {($user + $system) / double($ticks)}]
}

# Newton iterations of a run's operating point and of its transient, from the rusage
# report of a run that ended with a transient.
proc spice::iterations {log} {
    foreach {key pattern} {total {^Total iterations = (\S+)} transient {^Transient iterations = (\S+)}} {
        set found [regexp -all -inline -line $pattern $log]
        if {![llength $found] || ![string is integer -strict [lindex $found end]]} {
            error "spice: the log holds no count of $key iterations"
        }
        set count($key) [lindex $found end]
    }
    if {$count(transient) > $count(total)} {
        error "spice: $count(transient) transient iterations in a total of $count(total)"
    }
    return [dict create op [expr {$count(total) - $count(transient)}] transient $count(transient)]
}

# First line of an ngspice log that reports a failure, or "". A singular matrix that
# ngspice reports as a warning comes from one step of gmin stepping, which goes on; its
# outcome shows in the lines that follow.
proc spice::failure {text} {
    foreach pattern {{[Ee]rror} {aborted} {[Tt]imestep too small} {failed!}} {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            return $line
        }
    }
    # A stepping method's singular-matrix warning may land in the middle of a device
    # model's debug line, because the two are written to different streams.
    foreach line [split $text \n] {
        if {[string match "*singular matrix*" $line] && ![string match "*Warning: singular matrix*" $line]} {
            return $line
        }
    }
    return ""
}

# Runs a deck in the work folder. Any ngspice error, a non-zero exit or a missing
# output file is an error.
proc spice::run {name deck {outputs {}}} {
    variable workdir
    variable cpu
    set path [file join $workdir $name.sp]
    write_file $path $deck
    set log [file join $workdir $name.log]
    set here [pwd]
    cd $workdir
    set before [children_cpu]
    set status [catch {exec ngspice -b $path >& $log} message]
    set cpu [expr {[children_cpu] - $before}]
    cd $here
    set text [read_file $log]
    set line [failure $text]
    if {$line ne ""} {
        error "$name: $line"
    }
    if {$status} {
        error "$name: ngspice failed: $message"
    }
    foreach output $outputs {
        if {![file exists [file join $workdir $output]]} {
            error "$name wrote no $output"
        }
    }
    return $text
}

# The operating point of the slice does not converge while its latches may rest at
# balance. Every latch output gets an initial condition, which the transient's operating
# point holds and then releases at the first step.
proc spice::latch_states {subckts top path names latches} {
    set text ""
    foreach {cell outputs inner} $latches {
        foreach item [levels::find $subckts $top $path $cell $names] {
            lassign $item instance nets
            lassign $outputs high low
            append text ".ic v([lindex $nets $high])={vdd} v([lindex $nets $low])={vdd-0.3}"
            foreach {node value} $inner {
                append text " v($instance.$node)=$value"
            }
            append text "\n"
        }
    }
    if {$text eq ""} {
        error "no latch found under $path"
    }
    return $text
}
