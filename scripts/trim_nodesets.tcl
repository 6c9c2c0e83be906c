#!/usr/bin/env tclsh
# Usage: tclsh scripts/trim_nodesets.tcl NODESETS OFF
#
# Writes a .nodeset of every node of bench/trim.sp at its operating point at typical:
# code 128, the trim short asserted, the transmitter idle and the flip-flop's master
# held by the deck's .ic. OFF gets the control lines that flag every npn13G2 of the
# deck off for its hot passes. Needs the design-run header (make header) and the leaf
# netlists (make netlist).

set root [file normalize [file dirname [file dirname [info script]]]]
foreach library {spice oppoint levels} {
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

# The deck's .ic line, which holds the flip-flop's master in one state.
proc trim_hold {text} {
    if {![regexp -line {^\.ic .*$} $text line]} {
        error "trim_nodesets: bench/trim.sp has no .ic line"
    }
    return $line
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

# One alter line a device, for the control section of the deck, whose text holds the
# deck and every subcircuit that it places.
proc trim_junctions_off {text} {
    set paths [levels::npn_paths [levels::parse $text]]
    if {![llength $paths]} {
        error "trim_nodesets: the deck places no npn13G2"
    }
    set out "* Written by scripts/trim_nodesets.tcl from bench/trim.sp; do not edit.\n"
    foreach path $paths {
        append out "alter q.$path.qnpn13g2 off = 1\n"
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv outfile offfile
    if {$outfile eq "" || $offfile eq ""} {
        puts stderr "usage: trim_nodesets.tcl NODESETS OFF"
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
        set text [spice::read_file [file join $root bench trim.sp]]
        foreach f [concat $netlists [lsort [glob [file join $root spice *.sp]]]] {
            append text \n[spice::read_file $f]
        }
        spice::write_file $offfile [trim_junctions_off $text]
        set bench [spice::read_file [file join $root bench trim.sp]]
        append deck [trim_circuit $bench]
        append deck ".options noopiter method=gear\n"
        append deck ".include [file join $root bench parts trim_thermal.sp]\n"
        append deck [trim_hold $bench]\n
        append deck ".control\ntran 1p 1p\nset filetype=ascii\nwrite start.raw\n.endc\n.end\n"
        spice::run start $deck start.raw
        set nodes [lindex [oppoint::read_raw_points [file join $workdir start.raw]] 0]
        spice::write_file $outfile [trim_nodesets $nodes]
    } message]} {
        puts stderr $message
        exit 1
    }
}
