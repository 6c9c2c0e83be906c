#!/usr/bin/env tclsh
# Usage: tclsh scripts/netlist.tcl CELL OUTFILE
#
# xschem writes a leaf's .subckt line with its parameters only when the leaf is
# placed as a symbol, so each leaf is netlisted through a one-instance wrapper
# and its .subckt block is cut out.

lassign $argv cell outfile
if {$cell eq "" || $outfile eq ""} {
    puts stderr "usage: netlist.tcl CELL OUTFILE"
    exit 2
}
set root [file normalize [file dirname [file dirname [info script]]]]
set sym [file join $root cells $cell.sym]
foreach f [list $sym [file join $root cells $cell.sch]] {
    if {![file exists $f]} {
        puts stderr "netlist.tcl: no file $f"
        exit 1
    }
}
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set work [file normalize [file join [file dirname $outfile] .work $cell]]
file delete -force $work
file mkdir $work
if {[info exists ::env(HOME)]} {
    file mkdir [file join $::env(HOME) .xschem]
}

# WRAPPER
# Each pin of the symbol gets a port of its own direction, because xschem stops on an
# input left undriven.
set fd [open $sym]
set pins [regexp -all -inline {B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)} [read $fd]]
close $fd
if {[llength $pins] == 0} {
    puts stderr "netlist.tcl: $sym has no pins"
    exit 1
}
set fd [open [file join $work wrap.sch] w]
puts $fd "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $fd "C {$sym} 0 0 0 0 {name=x1}"
set n 0
foreach {all x1 y1 x2 y2 name dir} $pins {
    set port [dict get {in ipin out opin inout iopin} $dir]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    puts $fd "C {devices/$port.sym} $x $y 0 0 {name=p[incr n] lab=$name}"
}
close $fd

if {[catch {exec xschem --rcfile $rcfile -n -s -q -x --tcl {set undo_type memory} \
        -o $work -N wrap.spice [file join $work wrap.sch] 2>@1} log]} {
    puts stderr "netlist.tcl: xschem failed on $cell\n$log"
    exit 1
}
set wrapped [file join $work wrap.spice]
if {![file exists $wrapped]} {
    puts stderr "netlist.tcl: xschem wrote no netlist for $cell\n$log"
    exit 1
}

# CUT OUT THE SUBCIRCUIT
set fd [open $wrapped]
set lines [split [read $fd] \n]
close $fd
set out {}
set inside 0
foreach line $lines {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
        set inside 1
    }
    if {$inside} {
        lappend out $line
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
    }
}
if {[llength $out] < 2 || ![regexp -nocase {^\.ends} [lindex $out end]]} {
    puts stderr "netlist.tcl: no complete .subckt $cell in xschem's netlist"
    exit 1
}
set fd [open $outfile w]
puts $fd "* $cell, netlisted from cells/$cell.sch by scripts/netlist.tcl"
puts $fd [join $out \n]
close $fd
file delete -force $work
