namespace eval oppoint {}

# Node voltages from ngspice's `print all` of an operating point.
proc oppoint::read_nodes {file} {
    if {![file exists $file]} {
        error "oppoint: no file $file"
    }
    set fd [open $file]
    set nodes [dict create 0 0.0]
    set count 0
    foreach line [split [read $fd] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            close $fd
            error "oppoint: cannot read '$line' in $file"
        }
        if {[string match *#* $name]} {
            continue
        }
        dict set nodes [string tolower $name] $value
        incr count
    }
    close $fd
    if {$count == 0} {
        error "oppoint: $file holds no node voltages"
    }
    return $nodes
}

# Devices of ngspice's `listing expand`: each npn13G2 as {name c b e} and each sg13_lv
# MOS as {name d g s b}.
proc oppoint::read_devices {file} {
    if {![file exists $file]} {
        error "oppoint: no file $file"
    }
    set fd [open $file]
    set npn {}
    set lv {}
    foreach line [split [read $fd] \n] {
        if {![regexp {^\s*\d+\s*:\s*(\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set name [string tolower $name]
        set fields [regexp -all -inline {\S+} [string tolower $rest]]
        if {[string match q.* $name] && [string match *npn13g2* $rest]} {
            lappend npn [list $name {*}[lrange $fields 0 2]]
        } elseif {[string match n.* $name] && [regexp {sg13g2_lv_[np]mos} $rest]} {
            lappend lv [list $name {*}[lrange $fields 0 3]]
        }
    }
    close $fd
    if {[llength $npn] == 0} {
        error "oppoint: $file lists no npn13G2"
    }
    return [list $npn $lv]
}

proc oppoint::voltage {nodes node} {
    if {![dict exists $nodes $node]} {
        error "oppoint: no voltage for node $node"
    }
    return [dict get $nodes $node]
}

# Largest collector-emitter and forward base-collector voltage of the npn13G2s and
# largest voltage across two terminals of an sg13_lv device, each with its device.
proc oppoint::headroom {nodes devices} {
    lassign $devices npn lv
    set vce {-1e9 {}}
    set vbc {-1e9 {}}
    foreach device $npn {
        lassign $device name c b e
        set value [expr {[voltage $nodes $c] - [voltage $nodes $e]}]
        if {$value > [lindex $vce 0]} {
            set vce [list $value $name]
        }
        set value [expr {[voltage $nodes $b] - [voltage $nodes $c]}]
        if {$value > [lindex $vbc 0]} {
            set vbc [list $value $name]
        }
    }
    set across {0.0 {}}
    foreach device $lv {
        set name [lindex $device 0]
        set terminals [lrange $device 1 end]
        foreach a $terminals {
            foreach b $terminals {
                set value [expr {abs([voltage $nodes $a] - [voltage $nodes $b])}]
                if {$value > [lindex $across 0]} {
                    set across [list $value $name]
                }
            }
        }
    }
    return [list $vce $vbc $across]
}
