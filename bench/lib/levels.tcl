namespace eval levels {}

# Subcircuits of hand-written SPICE: a dict from name to {ports instances}, where each
# instance is {name nodes subckt}. Continuation lines are joined and comments dropped.
# Instances outside every subcircuit belong to the deck, under the name (deck).
proc levels::parse {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set subckts [dict create (deck) {{} {}}]
    set current (deck)
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            if {[llength $words] < 2} {
                error "levels: a .subckt line without a name"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            dict set subckts $current [list $ports {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set current (deck)
        } elseif {[string match x* [lindex $words 0]]} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    lappend nodes $word
                }
            }
            if {![llength $nodes]} {
                error "levels: instance [lindex $words 0] names no subcircuit"
            }
            set instance [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
            lassign [dict get $subckts $current] ports instances
            dict set subckts $current [list $ports [lappend instances $instance]]
        }
    }
    return $subckts
}

# Every instance of cell below instance path of subckt top, as {path nets}: the path
# of the instance and the full names of the nets on its ports. A net that is a port of
# its parent takes the parent's name.
proc levels::find {subckts top path cell {names {}}} {
    set found {}
    lassign [dict get $subckts [string tolower $top]] ports instances
    foreach instance $instances {
        lassign $instance name nodes child
        set nets [port_nets $nodes $path $names]
        set here [expr {$path eq "" ? $name : "$path.$name"}]
        set inner {}
        if {[dict exists $subckts $child]} {
            set inner [inner_names $subckts $child $here $nets]
        }
        if {$child eq [string tolower $cell]} {
            lappend found [list $here $nets]
        } elseif {[dict exists $subckts $child]} {
            lappend found {*}[find $subckts $child $here $cell $inner]
        }
    }
    return $found
}

# The full names of an instance's nodes: a node that is a port of the parent takes the
# parent's name, ground keeps its own, and any other node gets the instance path.
proc levels::port_nets {nodes path names} {
    set nets {}
    foreach node $nodes {
        if {[dict exists $names $node]} {
            lappend nets [dict get $names $node]
        } elseif {$node in {0 gnd} || $path eq ""} {
            lappend nets $node
        } else {
            lappend nets $path.$node
        }
    }
    return $nets
}

# The ports of subckt child, placed at here, mapped to the nets on them.
proc levels::inner_names {subckts child here nets} {
    set ports [lindex [dict get $subckts $child] 0]
    if {[llength $ports] != [llength $nets]} {
        error "levels: $here has [llength $nets] nodes for the [llength $ports] ports of $child"
    }
    set inner [dict create]
    foreach port $ports net $nets {
        dict set inner $port $net
    }
    return $inner
}

# A plain deck followed by the leaf netlists in build/netlist and the SPICE levels in
# spice/, so that every subcircuit it places can be parsed.
proc levels::deck_text {root deck} {
    set text [spice::read_file $deck]
    foreach f [concat [lsort [glob -nocomplain [file join $root build netlist *.spice]]] \
            [lsort [glob -nocomplain [file join $root spice *.sp]]]] {
        append text \n[spice::read_file $f]
    }
    return $text
}

# Command line of a script that writes a part from a plain deck: DECK OUTFILE, where
# command, with the project root and the deck appended, returns the part's text.
proc levels::write_part {name root argv command} {
    lassign $argv deck outfile
    if {$deck eq "" || $outfile eq ""} {
        puts stderr "usage: $name.tcl DECK OUTFILE"
        exit 2
    }
    if {![file exists $deck]} {
        puts stderr "$name: no file $deck"
        exit 1
    }
    if {![llength [glob -nocomplain [file join $root build netlist *.spice]]]} {
        puts stderr "$name: no leaf netlists in build/netlist; run make netlist"
        exit 1
    }
    if {[catch {spice::write_file $outfile [{*}$command $root $deck]} message]} {
        puts stderr $message
        exit 1
    }
}

# The instance path of every npn13G2 that a deck places, from its parsed text.
proc levels::npn_paths {subckts} {
    return [lmap item [find $subckts (deck) "" npn13g2] {lindex $item 0}]
}

# A .nodeset of 0 K on the thermal node of every npn13G2 in a deck, whose text holds
# the deck's instances and every subcircuit they reach.
proc levels::thermal_nodesets {text} {
    set paths [npn_paths [parse $text]]
    if {![llength $paths]} {
        error "levels: the deck holds no npn13G2"
    }
    set result ""
    foreach path $paths {
        append result ".nodeset v($path.t)=0\n"
    }
    return $result
}

# Every net below subckt top as a full name, each once, in the order first met. Ground
# is left out, and so are the inner nodes of kit devices.
proc levels::nets {subckts top {path ""} {names {}}} {
    set found {}
    lassign [dict get $subckts [string tolower $top]] ports instances
    foreach instance $instances {
        lassign $instance name nodes child
        set nets [port_nets $nodes $path $names]
        foreach net $nets {
            if {$net ni {0 gnd}} {
                dict set found $net 1
            }
        }
        if {[dict exists $subckts $child]} {
            set here [expr {$path eq "" ? $name : "$path.$name"}]
            foreach net [nets $subckts $child $here [inner_names $subckts $child $here $nets]] {
                dict set found $net 1
            }
        }
    }
    return [dict keys $found]
}
