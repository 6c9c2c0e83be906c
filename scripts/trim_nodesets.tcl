#!/usr/bin/env tclsh
# Usage: tclsh scripts/trim_nodesets.tcl NODESETS OFF CHECK
#
# Writes a .nodeset of every node of bench/trim.sp at its operating point at typical:
# code 128, the trim short asserted, the transmitter idle and the flip-flop's master
# held by the deck's .ic. OFF gets the control lines that flag every npn13G2 of the
# deck off for its hot passes and repeated starts, CHECK the control lines that compare
# the bench's own operating point with the nodesets. Needs the design-run header (make
# header) and the leaf netlists (make netlist).

set root [file normalize [file dirname [file dirname [info script]]]]
foreach library {spice oppoint levels} {
    source [file join $root bench lib $library.tcl]
}

# The deck's circuit, between its title and its start, with $ROOT in place.
proc trim_circuit {text} {
    return [string map [list {$ROOT} $::root] [trim_circuit_text $text]]
}

proc trim_circuit_text {text} {
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set end [string first "* OPERATING POINT" $body]
    if {$end < 0} {
        error "trim_nodesets: bench/trim.sp has no OPERATING POINT section"
    }
    return [string range $body 0 [expr {$end - 1}]]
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
proc trim_nodesets {nodes {stamp ""}} {
    set out "* Written by scripts/trim_nodesets.tcl from bench/trim.sp; do not edit.\n"
    if {$stamp ne ""} {
        append out "* Circuit: $stamp\n"
    }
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

# The stamp of the circuit that the nodesets were made from: a CRC of the deck's circuit
# and .ic line and of every leaf netlist and SPICE level, by file name, without the
# checkout's own path.
proc trim_stamp {bench netlists levels} {
    set text [trim_circuit_text $bench]\n[trim_hold $bench]
    foreach f [lsort [concat $netlists $levels]] {
        append text \n[file tail $f]\n[spice::read_file $f]
    }
    return [format "crc32 %08x" [zlib crc32 $text]]
}

# The stamp line of a written nodeset file, or "".
proc trim_file_stamp {text} {
    if {[regexp -line {^\* Circuit: (crc32 [0-9a-f]{8})$} $text -> stamp]} {
        return $stamp
    }
    return ""
}

# Control lines that compare the bench's operating point at typical with the nodesets
# on the nodes that set the front end's and the clock's bias. A start made from other
# netlists shows there first, by far more than any mismatch sample moves them.
proc trim_start_check {nodes names} {
    set out "* Written by scripts/trim_nodesets.tcl from bench/trim.sp; do not edit.\n"
    append out "let start_stale = 0\n"
    foreach name $names {
        if {![dict exists $nodes $name]} {
            error "trim_nodesets: the start has no node $name"
        }
        set value [format %.4g [dict get $nodes $name]]
        append out "let start_error = v($name)\[0\] - $value\n"
        append out "if abs(start_error) gt 0.1\n"
        append out "  echo \"trim: $name starts \$&start_error V away from its nodeset of $value V\"\n"
        append out "  let start_stale = 1\n"
        append out "end\n"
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

# The deck's .options line, which the start must share.
proc trim_options {text} {
    if {![regexp -line {^\.options .*$} $text line]} {
        error "trim_nodesets: bench/trim.sp has no .options line"
    }
    return $line
}

# Nodes whose start the bench compares with the nodesets.
set start_nodes {ctap vtail idac1 rxp rxn ckp ckn eqp eqn}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv outfile offfile checkfile
    if {$outfile eq "" || $offfile eq "" || $checkfile eq ""} {
        puts stderr "usage: trim_nodesets.tcl NODESETS OFF CHECK"
        exit 2
    }
    set header [file join $root build spice typical.sp]
    set netlists [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
    set levels [lsort [glob -nocomplain [file join $root spice *.sp]]]
    if {![file exists $header] || ![llength $netlists]} {
        puts stderr "trim_nodesets: no header or leaf netlists in build; run make header netlist"
        exit 1
    }
    set workdir [file join $root build trim_start]
    file mkdir $workdir
    spice::init $workdir

    set head "* trim bench start at typical\n.include $header\n"
    foreach netlist $netlists {
        append head ".include $netlist\n"
    }
    if {[catch {
        set bench [spice::read_file [file join $root bench trim.sp]]
        set text $bench
        foreach f [concat $netlists $levels] {
            append text \n[spice::read_file $f]
        }
        spice::write_file $offfile [trim_junctions_off $text]
        set circuit [trim_circuit $bench]
        set hold [trim_hold $bench]
        set options [trim_options $bench]
        set control ".control\ntran 1p 1p\nset filetype=ascii\nwrite start.raw\n.endc\n.end\n"

        # SEED
        # Thermal nodes at 0 K and dynamic gmin stepping. Where that fails ngspice ends
        # in its transient op, whose 10 us leave the 100 nF couplings charging (the
        # receiver's inputs near 0.35 V and its pairs off), so the result only seeds the
        # next step and is never written out.
        set deck $head$circuit
        append deck ".options noopiter method=gear\n"
        append deck ".include [file join $root bench parts trim_thermal.sp]\n"
        append deck $hold\n$control
        spice::run seed $deck start.raw
        set seed [lindex [oppoint::read_raw_points [file join $workdir start.raw]] 0]

        # OPERATING POINT
        # The bench's own start from the seed, by Newton with gmin and source stepping.
        spice::write_file [file join $workdir seed_nodesets.sp] [trim_nodesets $seed]
        set deck $head$circuit$options\n
        append deck ".include [file join $workdir seed_nodesets.sp]\n"
        append deck $hold\n$control
        set log [spice::run start $deck start.raw]
        if {[string match "*Transient op started*" $log]} {
            error "trim_nodesets: no operating point from the seed, only ngspice's transient op"
        }
        set nodes [lindex [oppoint::read_raw_points [file join $workdir start.raw]] 0]
        set stamp [trim_stamp $bench $netlists $levels]
        set nodesets [trim_nodesets $nodes $stamp]

        # CHECK
        # The nodesets must start the bench by direct iteration.
        spice::write_file [file join $workdir nodesets.sp] $nodesets
        set deck $head$circuit$options\n
        append deck ".include [file join $workdir nodesets.sp]\n"
        append deck $hold\n$control
        set log [spice::run check $deck start.raw]
        foreach method {gmin source Transient} {
            if {[regexp -line "^Note: Starting .*$method|^Note: $method op started" $log line]} {
                error "trim_nodesets: the nodesets do not start the bench by direct iteration ($line)"
            }
        }

        spice::write_file $outfile $nodesets
        spice::write_file $checkfile [trim_start_check $nodes $start_nodes]
    } message]} {
        puts stderr $message
        exit 1
    }
}
