#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib levels.tcl]

set passes 0
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# two pairs, one of them in a cell placed twice, a diode bank and a resistor
set cells {
.subckt pair inp inn outp outn tail vcc gnd
XQ1 outn inp tail gnd npn13G2 Nx=1
XQ2 outp inn tail gnd npn13G2 Nx=1
XR1 vcc outn gnd rppd w=1u l=2u m=1 b=0
.ends
.subckt stage inp inn outp outn tail vcc gnd
xa inp inn mp mn tail vcc gnd pair
xb mp mn outp outn tail vcc gnd pair
.ends
}
set deck "Two stages and a bias bank
$cells
xdut a b c d t vcc 0 stage
XQ9\[1\] t t 0 0 npn13G2 Nx=2
+ dtemp=0
rload c d 1k
.control
tran 1p 1n
.endc
"
set text [levels::thermal_nodesets $deck]
set nodes [regexp -all -inline {v\((\S+)\)=0} $text]
set names [lmap {all node} $nodes {set node}]
check thermal_count {[llength $names] == 5}
check thermal_paths {[lsort $names] eq [lsort {xdut.xa.xq1.t xdut.xa.xq2.t xdut.xb.xq1.t xdut.xb.xq2.t xq9[1].t}]}
check thermal_zero {[regexp -all -line {^\.nodeset v\(\S+\)=0$} $text] == 5}

# the cells after the deck's instances give the same devices
set reordered "Two stages and a bias bank
xdut a b c d t vcc 0 stage
XQ9\[1\] t t 0 0 npn13G2 Nx=2
$cells"
set again [lmap {all node} [regexp -all -inline {v\((\S+)\)=0} [levels::thermal_nodesets $reordered]] {set node}]
check thermal_order {[lsort $again] eq [lsort $names]}

# nets of a placed cell, named from the top
set found [levels::find [levels::parse $deck] (deck) "" pair]
check find_nets {[lindex $found 1 0] eq "xdut.xb" && [lindex $found 1 1] eq {xdut.mp xdut.mn c d t vcc 0}}
fails thermal_none {levels::thermal_nodesets "A deck of resistors\nr1 a 0 1k\n"}
fails find_port_count {levels::find [levels::parse [string map {"xb mp mn outp" "xb mp mn"} $deck]] (deck) "" pair}
fails parse_subckt_without_name {levels::parse ".subckt\n.ends\n"}
fails parse_instance_without_subckt {levels::parse "x1\n"}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
