namespace eval oppoint {}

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
            set count 3
            set class npn
        } elseif {[string match n.* $name] && [regexp {sg13g2_lv_[np]mos} $rest]} {
            set count 4
            set class lv
        } else {
            continue
        }
        # the model name follows the nodes and holds a colon
        set nodes [lrange $fields 0 [expr {$count - 1}]]
        if {[llength $nodes] < $count || [lsearch -glob $nodes *:*] >= 0} {
            close $fd
            error "oppoint: $file lists $name with too few nodes"
        }
        lappend $class [list $name {*}$nodes]
    }
    close $fd
    if {[llength $npn] == 0} {
        error "oppoint: $file lists no npn13G2"
    }
    if {[llength $lv] == 0} {
        error "oppoint: $file lists no sg13_lv device"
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
    if {[llength $npn] == 0 || [llength $lv] == 0} {
        error "oppoint: headroom needs both npn13G2 and sg13_lv devices"
    }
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
    set across {-1 {}}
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

# Worst of several states: figures holds one {vce vbc lv} list of oppoint::headroom a
# state, names a name a state. Returns a dict of vce, vbc and lv, each {value device
# state}; of equal values the first state's stands.
proc oppoint::worst_of {figures names} {
    if {![llength $figures] || [llength $figures] != [llength $names]} {
        error "oppoint: [llength $figures] sets of figures for [llength $names] states"
    }
    set worst [dict create vce {-1e9 {}} vbc {-1e9 {}} lv {-1e9 {}}]
    foreach state $figures name $names {
        if {[llength $state] != 3} {
            error "oppoint: state $name has [llength $state] figures, not vce, vbc and lv"
        }
        foreach key {vce vbc lv} figure $state {
            lassign $figure value device
            if {![string is double -strict $value]} {
                error "oppoint: $key of state $name is '$value', not a number"
            }
            if {$value > [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $value $device $name]
            }
        }
    }
    return $worst
}

# Node voltages at every point of an ngspice ASCII raw file, one dict a point.
proc oppoint::read_raw_points {file} {
    if {![file exists $file]} {
        error "oppoint: no file $file"
    }
    set fd [open $file]
    set lines [split [read $fd] \n]
    close $fd
    set count [lsearch -regexp $lines {^No\. Variables:}]
    set start [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {$count < 0 || $start < 0 || $values < 0} {
        error "oppoint: $file is not an ASCII raw file"
    }
    set variables [lindex [regexp -inline {\d+} [lindex $lines $count]] 0]
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$start + $variables}]] {
        if {![regexp {^\s*\d+\s+(\S+)\s+(\S+)} $line -> name type]} {
            error "oppoint: cannot read variable '$line' in $file"
        }
        lappend names [list [string tolower $name] $type]
    }
    set data {}
    foreach line [lrange $lines [expr {$values + 1}] end] {
        if {[string trim $line] ne ""} {
            lappend data [lindex [regexp -all -inline {\S+} $line] end]
        }
    }
    if {[llength $data] < $variables || [llength $data] % $variables} {
        error "oppoint: $file holds [llength $data] values for $variables variables"
    }
    set points {}
    for {set first 0} {$first < [llength $data]} {incr first $variables} {
        set nodes [dict create 0 0.0]
        foreach variable $names value [lrange $data $first [expr {$first + $variables - 1}]] {
            lassign $variable name type
            if {![string is double -strict $value]} {
                error "oppoint: '$value' in $file is not a number"
            }
            if {$type eq "voltage" && ![string match *#* $name]} {
                regexp {^v\((.*)\)$} $name -> name
                dict set nodes $name $value
            }
        }
        lappend points $nodes
    }
    return $points
}

proc oppoint::read_raw_last {file} {
    return [lindex [read_raw_points $file] end]
}
