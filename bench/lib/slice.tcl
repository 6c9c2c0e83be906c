foreach library {parts spice levels oppoint} {
    source [file join [file dirname [file normalize [info script]]] $library.tcl]
}

namespace eval slice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable standin 0
    variable header
    variable cells
    variable subckts
    variable levels {}
    variable channel
    variable vcc
    variable vdd_cmos
}

# Under signoff the header, the cells and the folder come from SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR. Outside it, standin brings a bench up on the
# behavioural cells of bench/standin in build/NAME.
proc slice::setup {name standin_wanted} {
    variable root
    variable standin $standin_wanted
    variable header
    variable cells
    variable subckts
    variable levels
    variable channel
    variable vcc
    variable vdd_cmos
    if {$standin} {
        set workdir [file join $root build $name]
        file mkdir $workdir
        set header [file join $root build spice typical.sp]
        set netlist [file join $root bench standin cells.sp]
        set vcc 2.5
        set vdd_cmos 1.2
    } else {
        foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDD_CMOS} {
            if {![info exists ::env($variable)]} {
                error "$variable is not set; run under signoff or with --standin"
            }
        }
        set workdir $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set vcc $::env(SIGNOFF_VDD)
        set vdd_cmos $::env(SIGNOFF_VDD_CMOS)
    }
    set levels {}
    foreach level {slicer demux2 div2 rx_slice} {
        lappend levels [file join $root spice $level.sp]
    }
    set channel [file join $root bench parts channel.sp]
    foreach f [list $header $netlist $channel {*}$levels] {
        if {![file exists $f]} {
            error "no file $f"
        }
    }
    set cells [spice::read_file $netlist]
    set subckts [levels::parse [join [lmap f $levels {spice::read_file $f}] \n]]
    spice::init $workdir
    return $workdir
}

# Header, cells and the SPICE levels; the channel is a bench part.
proc slice::deck {title circuit control} {
    variable header
    variable cells
    variable levels
    variable channel
    set text "* $title\n.include $header\n$cells"
    foreach f [list {*}$levels $channel] {
        append text ".include $f\n"
    }
    return "$text$circuit$control"
}

proc slice::lines {} {
    set lines {}
    for {set i 0} {$i < 12} {incr i} {
        lappend lines out$i
    }
    return $lines
}

proc slice::instance {} {
    set dac {}
    foreach slicer {0 1 2} {
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend dac dac${slicer}_$bit
        }
    }
    return "xdut rxp rxn ckp ckn [lines] ck4 $dac ctle_code0 ctle_code1 trim_short vcc vdd gnd rx_slice\n"
}

# The slice with its supplies and static controls.
proc slice::circuit {codes ctle_code} {
    return "[instance][supplies][controls $codes $ctle_code]"
}

proc slice::supplies {} {
    return "vvcc vcc 0 {vdd}\nvvdd vdd 0 {vdd_cmos}\nrgnd gnd 0 1m\n"
}

# Static 1.2 V controls from the register block, behind 1 kohm.
proc slice::controls {codes ctle_code} {
    set text "* static controls\n"
    foreach slicer {0 1 2} code $codes {
        for {set bit 0} {$bit < 8} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? "{vdd_cmos}" : 0}]
            append text "vdac${slicer}_$bit dacs${slicer}_$bit 0 $level\n"
            append text "rdac${slicer}_$bit dacs${slicer}_$bit dac${slicer}_$bit 1k\n"
        }
    }
    foreach bit {0 1} {
        set level [expr {($ctle_code >> $bit) & 1 ? "{vdd_cmos}" : 0}]
        append text "vcode$bit codes$bit 0 $level\nrcode$bit codes$bit ctle_code$bit 1k\n"
    }
    append text "vtrim trims 0 0\nrtrim trims trim_short 1k\n"
    return $text
}

# Initial conditions on every latch output of the slice: the CML latches and the
# slicer flip-flop, whose master outputs mp and mn are inside the cell.
proc slice::latch_states {} {
    variable subckts
    variable standin
    set names [dict create]
    foreach port [lindex [dict get $subckts rx_slice] 0] {
        dict set names $port $port
    }
    set inner [expr {$standin ? {} : {mp {{vdd}} mn {{vdd-0.3}}}}]
    return [spice::latch_states $subckts rx_slice xdut $names [list cml_latch {4 5} {} slicer_ff {4 5} $inner]]
}

# The slice at rest after a short transient from set latch states, as the node voltages
# at its end. Extra control lines run after the transient.
proc slice::settle {name circuit settle {extra ""}} {
    set control ".control\ntran 20p $settle 0 20p\nset filetype=ascii\nwrite $name.raw\n$extra.endc\n.end\n"
    spice::run $name [deck "islenta $name" "$circuit[latch_states]" $control] [list $name.raw]
    return [oppoint::read_raw_last [file join $spice::workdir $name.raw]]
}
