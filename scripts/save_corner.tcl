#!/usr/bin/env tclsh
# Usage: tclsh scripts/save_corner.tcl RUN_DIR
#
# Copies the corner file that a model bench run fitted (RUN_DIR/corner.json, from
# `signoff sim signoff/islenta.toml model --corner NAME`) to model/corners/NAME.json,
# where the logic bench trains on it. The copy's generator entry names that run.

set run [lindex $argv 0]
if {$run eq "" || [llength $argv] != 1} {
    puts stderr "usage: save_corner.tcl RUN_DIR"
    exit 2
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
set generator "python -m model fit on the block runs of bench/lane.tcl model\
(signoff sim signoff/islenta.toml model --corner $corner), copied by scripts/save_corner.tcl"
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
