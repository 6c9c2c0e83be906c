#!/usr/bin/env tclsh
# Usage: tclsh scripts/save_corner.tcl RUN_DIR [CONFIG]
#
# Copies the corner file that a model bench run fitted (RUN_DIR/corner.json, from
# `signoff sim CONFIG BENCH --corner NAME` in RUN_DIR = .../spec/BENCH/NAME, CONFIG
# signoff/islenta.toml unless given) to
# model/corners/NAME.json, where the lane and the logic bench train on it. The copy's
# generator entry names that run.

lassign $argv run config
if {$run eq "" || [llength $argv] > 2} {
    puts stderr "usage: save_corner.tcl RUN_DIR \[CONFIG\]"
    exit 2
}
if {$config eq ""} {
    set config signoff/islenta.toml
}
set source [file join $run corner.json]
if {![file exists $source]} {
    puts stderr "save_corner: no $source"
    exit 1
}
set fd [open $source]
set text [read $fd]
close $fd
if {![regexp {"corner":\s*"(\w+)"} $text -> corner]} {
    puts stderr "save_corner: $source names no corner"
    exit 1
}
set bench [file tail [file dirname [file normalize $run]]]
set generator "python -m model fit on the block runs of bench/lane.tcl model\
(signoff sim $config $bench --corner $corner), copied by scripts/save_corner.tcl"
if {![regsub {"generator":\s*"[^"]*"} $text "\"generator\": \"$generator\"" text]} {
    puts stderr "save_corner: $source has no generator entry"
    exit 1
}
set root [file dirname [file dirname [file normalize [info script]]]]
set target [file join $root model corners $corner.json]
file mkdir [file dirname $target]
set fd [open $target w]
puts -nonewline $fd $text
close $fd
puts "$target"
