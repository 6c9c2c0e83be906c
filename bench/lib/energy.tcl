namespace eval energy {}

# METERS
# Returns the level text with a meter on every supply pin of every instance, and the
# meters as {subckt instance cell pin source}.
proc energy::meter_levels {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set out {}
    set meters {}
    set subckt ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set subckt ""
        } elseif {$subckt ne "" && [string match x* $first]} {
            set nodes [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            set params [lsearch -all -inline -glob [lrange $words 1 end] *=*]
            set cell [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            set instance [lindex $words 0]
            foreach pin {vcc vdd} {
                set index [lsearch -exact $nodes $pin]
                if {$index < 0} {
                    continue
                }
                set source vm_${instance}_$pin
                lset nodes $index ${pin}_$instance
                lappend out "$source $pin ${pin}_$instance 0"
                lappend meters [list $subckt $instance $cell $pin $source]
            }
            set line [join [list $instance {*}$nodes $cell {*}$params]]
        }
        lappend out $line
    }
    return [list [join $out \n] $meters]
}

# BLOCKS
# Each leaf instance's meter path from the top, and the block it is reported under.
proc energy::leaf_paths {meters subckt prefix top level_cells} {
    set paths {}
    foreach meter $meters {
        lassign $meter parent instance cell pin source
        if {$parent ne $subckt} {
            continue
        }
        set here [expr {$top eq "" ? $instance : $top}]
        if {$cell in $level_cells} {
            # a level instance has a meter on each supply pin, but is entered once
            if {[incr entered($instance)] > 1} {
                continue
            }
            lappend paths {*}[energy::leaf_paths $meters $cell "$prefix.$instance" $here $level_cells]
        } else {
            lappend paths [list "v$prefix.$source" $here $cell $pin]
        }
    }
    return $paths
}

proc energy::block_name {top cell} {
    switch -glob -- $top {
        xs[0-9] {return $cell}
        xl1_* {return "demux2, level one"}
        xl2* {return "demux2, level two"}
        xdiv8 {return "div2, 8 GHz"}
        xdiv4 {return "div2, 4 GHz"}
        default {return $cell}
    }
}

# READINGS
# The meter lines that the run echoed, index or supply name to current.
proc energy::readings {log} {
    set read [dict create]
    foreach {-> key value} [regexp -all -inline -line {^meter (\S+) (\S+)$} $log] {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "energy: meter $key reads '$value'"
        }
        if {[dict exists $read $key]} {
            error "energy: meter $key read twice"
        }
        dict set read $key $value
    }
    return $read
}

# Current of each block from each supply, summed over its leaves in the order of leaves.
proc energy::blocks {leaves read} {
    set blocks [dict create]
    set index 0
    foreach leaf $leaves {
        lassign $leaf path top cell pin
        if {![dict exists $read $index]} {
            error "energy: no reading of $path"
        }
        set block [block_name $top $cell]
        if {![dict exists $blocks $block]} {
            dict set blocks $block [dict create vcc 0.0 vdd 0.0]
        }
        dict set blocks $block $pin [expr {[dict get $blocks $block $pin] + [dict get $read $index]}]
        incr index
    }
    return $blocks
}
