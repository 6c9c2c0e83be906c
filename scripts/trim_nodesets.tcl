#!/usr/bin/env tclsh
# Usage: tclsh scripts/trim_nodesets.tcl OUTFILE
#
# Writes a .nodeset of every node of bench/trim.sp at its operating point at typical:
# code 128, the trim short asserted, the transmitter idle and the flip-flop's master
# held by the deck's .ic. Needs the design-run header (make header) and the leaf
# netlists (make netlist).

set root [file normalize [file dirname [file dirname [info script]]]]
foreach library {spice oppoint} {
    source [file join $root bench lib $library.tcl]
}

# The deck's circuit, between its title and its start, with $ROOT in place.
proc trim_circuit {text} {
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set end [string first "* OPERATING POINT" $body]
    if {$end < 0} {
        error "trim_nodesets: bench/trim.sp has no OPERATING POINT section"
    }
    return [string map [list {$ROOT} $::root] [string range $body 0 [expr {$end - 1}]]]
}

# One .nodeset a node, in the order of the raw file, leaving out ground and the supplies
# that sources hold.
proc trim_nodesets {nodes} {
    set out "* Written by scripts/trim_nodesets.tcl from bench/trim.sp; do not edit.\n"
    set count 0
    dict for {node value} $nodes {
        if {$node in {0 vcc vdd} || [string match -nocase gnd $node]} {
            continue
        }
        append out ".nodeset v($node)=[format %.7g $value]\n"
        incr count
    }
    if {!$count} {
        error "trim_nodesets: the start gave no node voltages"
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set outfile [lindex $argv 0]
    if {$outfile eq ""} {
        puts stderr "usage: trim_nodesets.tcl OUTFILE"
        exit 2
    }
    set header [file join $root build spice typical.sp]
    set netlists [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
    if {![file exists $header] || ![llength $netlists]} {
        puts stderr "trim_nodesets: no header or leaf netlists in build; run make header netlist"
        exit 1
    }
    set workdir [file join $root build trim_start]
    file mkdir $workdir
    spice::init $workdir

    # The start that converges at typical: thermal nodes at 0 K and dynamic gmin stepping.
    set deck "* trim bench start at typical\n.include $header\n"
    foreach netlist $netlists {
        append deck ".include $netlist\n"
    }
    if {[catch {
        append deck [trim_circuit [spice::read_file [file join $root bench trim.sp]]]
        append deck ".options noopiter method=gear\n"
        append deck ".include [file join $root bench parts trim_thermal.sp]\n"
        append deck ".ic v(xff.mp)={vdd} v(xff.mn)={vdd - 0.3}\n"
        append deck ".control\ntran 1p 1p\nset filetype=ascii\nwrite start.raw\n.endc\n.end\n"
        spice::run start $deck start.raw
        set nodes [lindex [oppoint::read_raw_points [file join $workdir start.raw]] 0]
        spice::write_file $outfile [trim_nodesets $nodes]
    } message]} {
        puts stderr $message
        exit 1
    }
}
