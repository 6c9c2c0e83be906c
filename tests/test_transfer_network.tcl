#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib blocks.tcl]

set passes 0
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# DC GROUPS
# Nets joined by anything but a capacitor, as lists of nets. Every pin of a subcircuit
# instance counts as joined.
proc dc_groups {text} {
    set group [dict create]
    foreach line [split $text \n] {
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            c {continue}
            r - v {set nets [lrange $words 1 2]}
            x {set nets [lrange $words 1 end-1]}
            default {error "dc_groups: unread line '$line'"}
        }
        set merged $nets
        foreach net $nets {
            if {[dict exists $group $net]} {
                lappend merged {*}[dict get $group $net]
            }
        }
        set merged [lsort -unique $merged]
        foreach net $merged {
            dict set group $net $merged
        }
    }
    return $group
}

proc joined {text a b} {
    set group [dc_groups $text]
    return [expr {[dict exists $group $a] && $b in [dict get $group $a]}]
}

# RECEIVER KEPT OFF THE CHANNEL AT DC
set network [blocks::transmitter]
check channel_off_receiver {![joined $network rxp txp] && ![joined $network rxn txn] && ![joined $network rxp chp]}
check channel_on_launch {[joined $network txp txsp] && [joined $network txp chp]}
check board_capacitors {[regexp -line {^cbrdp chp rxp (\S+)$} $network -> high] && [regexp -line {^cbrdn chn rxn (\S+)$} $network -> low] &&
    $high == 100e-9 && $low == 100e-9}
check launch_one_volt {[regexp -line {^vtxp txsp 0 dc 0 ac 0.5$} $network] && [regexp -line {^vtxn txsn 0 dc 0 ac -0.5$} $network]}

# The lane's link network couples at the transmitter, and the same check must see it.
check lane_network_coupled {[joined "xchannel chp chn rxp rxn channel\ncbrdp txp chp 1e-07" rxp chp]}
fails unread_line {dc_groups "q1 c b e npn"}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
