#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib blocks.tcl]

# The flip-flop's decision band at the slicer input, as the model bench's block runs
# measure it, with the edges and costs beside it.
slice::setup band 0
set result [blocks::band]
foreach name {band_mv middle_mv up_mv down_mv resolution_mv} {
    puts "$name = [format %.4f [dict get $result $name]]"
}
puts "op_cpu_s = [format %.1f [dict get $result op_cpu_s]]"
puts "transient_cpu_s = [format %.1f [dict get $result transient_cpu_s]]"
puts "time_points = [dict get $result time_points]"
