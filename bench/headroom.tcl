#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib oppoint.tcl]

set dir $env(SIGNOFF_DIR)
if {[catch {
    set nodes [oppoint::read_nodes [file join $dir nodes.txt]]
    set devices [oppoint::read_devices [file join $dir listing.txt]]
    lassign [oppoint::headroom $nodes $devices] vce vbc lv
} message]} {
    puts stderr "headroom: $message"
    exit 1
}
puts "vce_max_v = [format %.4f [lindex $vce 0]]"
puts "vbc_max_v = [format %.4f [lindex $vbc 0]]"
puts "lv_max_v = [format %.4f [lindex $lv 0]]"
puts "worst: vce [lindex $vce 1], vbc [lindex $vbc 1], lv [lindex $lv 1]"
puts "devices: [llength [lindex $devices 0]] npn13G2, [llength [lindex $devices 1]] sg13_lv"
