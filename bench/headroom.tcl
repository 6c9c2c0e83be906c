#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib slice.tcl]

# The slice at rest: transmitter idle and the clock stopped, the
# lower, middle and upper DACs at codes 0, 128 and 255, and the CTLE at its top code.
# The latches start from set states and settle for 400 ps before the voltages are read.
set workdir [slice::setup headroom [expr {[lsearch $argv --standin] >= 0}]]
set circuit [slice::circuit [lmap code {0 128 255} {slice::decode $code}] 3]
append circuit [parts::link {} {} rxp rxn]
append circuit [parts::clock_stopped ckp ckn]
append circuit [parts::deserialiser_loads [slice::lines] ck4]
lassign [slice::settle headroom $circuit 400p "listing expand > listing.txt\n"] nodes op_cpu
set devices [oppoint::read_devices [file join $workdir listing.txt]]
lassign [oppoint::headroom $nodes $devices] vce vbc lv
puts "vce_max_v = [format %.4f [lindex $vce 0]]"
puts "vbc_max_v = [format %.4f [lindex $vbc 0]]"
puts "lv_max_v = [format %.4f [lindex $lv 0]]"
puts "worst: vce [lindex $vce 1], vbc [lindex $vbc 1], lv [lindex $lv 1]"
puts "devices: [llength [lindex $devices 0]] npn13G2, [llength [lindex $devices 1]] sg13_lv"
puts "op_cpu_s = [format %.1f $op_cpu]"
