foreach library {parts spice levels oppoint measure} {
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
    variable start_file ""
    variable klu 1                  ;# the committed start's operating point on KLU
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

# Header, cells and the SPICE levels; the channel is a bench part. A run that only gives
# another's starting point may name a header of its own.
proc slice::deck {title circuit control {model_header ""}} {
    variable header
    variable cells
    variable levels
    variable channel
    if {$model_header eq ""} {
        set model_header $header
    }
    set text "* $title\n.include $model_header\n$cells"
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

# Names of the 19 threshold lines of one slicer's DAC: u0 to u14, then b0 to b3.
proc slice::dac_lines {slicer} {
    set names {}
    for {set k 0} {$k < 15} {incr k} {
        lappend names dac${slicer}_u$k
    }
    for {set k 0} {$k < 4} {incr k} {
        lappend names dac${slicer}_b$k
    }
    return $names
}

# The levels thr_decode drives for a code, u0 first: u[k] = code[7:4] > k, b = code[3:0].
proc slice::decode {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "slice: DAC code '$code' is not an integer from 0 to 255"
    }
    set levels {}
    for {set k 0} {$k < 15} {incr k} {
        lappend levels [expr {($code >> 4) > $k}]
    }
    for {set k 0} {$k < 4} {incr k} {
        lappend levels [expr {($code >> $k) & 1}]
    }
    return $levels
}

proc slice::instance {} {
    set dac {}
    foreach slicer {0 1 2} {
        lappend dac {*}[dac_lines $slicer]
    }
    return "xdut rxp rxn ckp ckn [lines] ck4 $dac ctle_code0 ctle_code1 trim_short vcc vdd gnd rx_slice\n"
}

# The slice with its supplies and static controls. dac holds the 19 line levels of
# each slicer (u0 to u14, b0 to b3), as thr_decode drives them. A start of
# {dac ctle_code ramp} gives other levels at the operating point, and every line that
# differs there moves to its level over the first ramp seconds of a transient.
proc slice::circuit {dac ctle_code {start {}}} {
    return "[instance][supplies][controls $dac $ctle_code $start]"
}

proc slice::supplies {} {
    return "vvcc vcc 0 {vdd}\nvvdd vdd 0 {vdd_cmos}\nrgnd gnd 0 1m\n"
}

# Static 1.2 V controls from the logic, each behind 1 kohm.
proc slice::controls {dac ctle_code {start {}}} {
    set lines [control_levels $dac $ctle_code]
    set text "* static controls\nvhigh ctl_high 0 {vdd_cmos}\nvlow ctl_low 0 0\n"
    if {[llength $start]} {
        lassign $start start_dac start_code ramp
        if {!([string is double -strict $ramp] && $ramp > 0)} {
            error "slice: control ramp '$ramp' is not a time"
        }
        set first [control_levels $start_dac $start_code]
        set ramp [format %.7g $ramp]
        append text "vrise ctl_rise 0 pwl(0 0 $ramp {vdd_cmos})\nvfall ctl_fall 0 pwl(0 {vdd_cmos} $ramp 0)\n"
    } else {
        set first $lines
    }
    foreach {name node level} $lines {- - before} $first {
        set source [expr {$level ? "high" : "low"}]
        if {$before != $level} {
            set source [expr {$level ? "rise" : "fall"}]
        }
        append text "r$name ctl_$source $node 1k\n"
    }
    return $text
}

# Resistor name, node and level of every control line: the DAC lines of the three slicers,
# the CTLE code and trim_short, which is low.
proc slice::control_levels {dac ctle_code} {
    if {[llength $dac] != 3} {
        error "slice: need the DAC lines of three slicers, got [llength $dac]"
    }
    if {$ctle_code ni {0 1 2 3}} {
        error "slice: CTLE code '$ctle_code' is not 0 to 3"
    }
    set lines {}
    foreach slicer {0 1 2} levels $dac {
        if {[llength $levels] != 19} {
            error "slice: slicer $slicer needs 19 DAC lines, got [llength $levels]"
        }
        foreach name [dac_lines $slicer] level $levels {
            if {$level ni {0 1}} {
                error "slice: line $name is '$level', not 0 or 1"
            }
            lappend lines $name $name $level
        }
    }
    foreach bit {0 1} {
        lappend lines code$bit ctle_code$bit [expr {($ctle_code >> $bit) & 1}]
    }
    lappend lines trim trim_short 0
    return $lines
}

# Initial conditions on every latch output of the slice: the CML latches and the
# slicer flip-flop, whose master outputs mp and mn are inside the cell.
proc slice::latch_states {} {
    variable subckts
    variable standin
    set inner [expr {$standin ? {} : {mp {{vdd}} mn {{vdd-0.3}}}}]
    return [spice::latch_states $subckts rx_slice xdut [port_names] [list cml_latch {4 5} {} cml_latch_bare {4 5} {} slicer_ff {4 5} $inner]]
}

# OPERATING POINT

# Instance path of every npn13G2 below instance path of subckt top. The devices sit in
# the leaf cells, so the netlist is parsed with the SPICE levels.
proc slice::npn_paths {top path names} {
    variable cells
    variable levels
    set text $cells
    foreach f $levels {
        append text \n[spice::read_file $f]
    }
    set paths [lmap item [levels::find [levels::parse $text] $top $path npn13g2 $names] {lindex $item 0}]
    if {![llength $paths]} {
        error "slice: no npn13G2 below $path"
    }
    return $paths
}

proc slice::thermal_nodes {top path names} {
    return [lmap device [npn_paths $top $path $names] {string cat $device .t}]
}

proc slice::port_names {} {
    variable subckts
    set names [dict create]
    foreach port [lindex [dict get $subckts rx_slice] 0] {
        dict set names $port $port
    }
    return $names
}

# The start of slice::circuit at the lane's operating point, which the held benches move
# away from over ramp seconds: the controls recorded in the committed start when a bench
# takes it, and otherwise the lane's trained codes at slow and CTLE code 1, with which
# the slice finds an operating point at 100 C from the plain start.
proc slice::lane_start {ramp} {
    variable start_file
    if {$start_file ne ""} {
        set controls [start_controls $start_file]
        return [list [dict get $controls dac] [dict get $controls ctle_code] $ramp]
    }
    return [list [lmap code {59 127 193} {decode $code}] 1 $ramp]
}

# Control lines that flag every npn13G2 of the slice off, for an operating point that
# starts from the nodesets of a settled slice. ngspice otherwise starts each junction at
# its critical voltage, taken from the 27 C saturation current, and at 100 C the first
# Newton step drives the self-heating network to NaN. The flag only moves the start.
# From the plain start it made gmin stepping fail, so the transient benches go without.
proc slice::junctions_off {} {
    variable standin
    if {$standin} {
        return ""
    }
    set text ""
    foreach device [npn_paths rx_slice xdut [port_names]] {
        append text "alter q.$device.qnpn13g2 off = 1\n"
    }
    return $text
}

# Latch states and a .nodeset of 0 K on every npn13G2 thermal node. ngspice starts each
# junction from a voltage set by the 27 C saturation current, which at 100 C makes the
# self-heating network return NaN. Thermal nodes held at the die temperature until the
# first gmin step converges stay finite. The direct Newton pass is skipped because its
# NaN would use up the single NaN recovery that ngspice allows a run.
# A bench whose DC circuit is the lane's may set start_file to slice::start_file's
# answer: then the latch states come with the committed node voltages of the lane's
# operating point at the corner, and a direct Newton pass on KLU. KLU solves the slice's
# transient in two thirds of Sparse's time with the same figures, but from the plain
# start its operating point needed source stepping.
proc slice::start {{latches ic}} {
    variable standin
    variable start_file
    variable klu
    if {$start_file ne ""} {
        return "* OPERATING POINT\n[latch_states].include $start_file\n[expr {$klu ? ".options klu\n" : ""}]"
    }
    set text "* OPERATING POINT\n.options noopiter\n"
    if {$latches eq "ic"} {
        append text [latch_states]
    } else {
        append text [string map {.ic .nodeset} [latch_states]]
    }
    if {!$standin} {
        foreach node [thermal_nodes rx_slice xdut [port_names]] {
            append text ".nodeset v($node)=0\n"
        }
    }
    return $text
}

# Control lines that go ahead of the analyses. From the committed start, every npn13G2
# is flagged off above room temperature (see slice::junctions_off).
proc slice::start_control {} {
    variable start_file
    if {$start_file ne "" && $::env(SIGNOFF_TEMP) > 27} {
        return [junctions_off]
    }
    return ""
}

# START FILES
# bench/parts/slice_start_CORNER.sp holds the node voltages of the slice at the lane's
# operating point (scripts/slice_start.tcl, make slice-start), at the DAC lines and CTLE
# code that the lane trains on the corner's committed model. Its second line gives the
# digest of the netlists it was made from, and a file made from other netlists is not
# used: the bench then takes the plain start and says so. The lines after it record the
# controls.

# Digest of the cells and the SPICE levels: every subcircuit once (the first, as ngspice
# keeps it), in the order of their names, with continuation lines joined and without
# comments, blank lines, case or the name after .ends.
proc slice::digest {cells levels_text} {
    package require md5
    set joined {}
    foreach line [split [string tolower "$cells\n$levels_text"] \n] {
        set line [string trim [regsub -all {\s+} $line " "]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string trim [string range $line 1 end]]"
        } else {
            lappend joined $line
        }
    }
    set bodies [dict create]
    set name ""
    foreach line $joined {
        set words [split $line " "]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            set body {}
        }
        if {$name eq ""} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            if {![dict exists $bodies $name]} {
                dict set bodies $name [join [lappend body .ends] \n]
            }
            set name ""
            continue
        }
        lappend body $line
    }
    if {![dict size $bodies]} {
        error "slice: no subcircuit to digest"
    }
    set text ""
    foreach name [lsort [dict keys $bodies]] {
        append text [dict get $bodies $name] \n
    }
    return [string tolower [md5::md5 -hex $text]]
}

proc slice::netlist_digest {} {
    variable cells
    variable levels
    return [digest $cells [join [lmap f $levels {spice::read_file $f}] \n]]
}

# The library's cells from build/netlist, gathered as signoff gathers them for the lane.
proc slice::library_netlist {} {
    variable root
    set config [spice::read_file [file join $root signoff islenta.toml]]
    if {![regexp {\[library\]\s*cells\s*=\s*\[([^\]]*)\]} $config -> names]} {
        error "slice: signoff/islenta.toml lists no library cells"
    }
    set text ""
    foreach cell [regexp -all -inline {[a-z0-9_]+} $names] {
        set netlist [file join $root build netlist $cell.spice]
        if {![file exists $netlist]} {
            error "slice: no netlist $netlist; run make netlist"
        }
        append text "* $cell\n[spice::read_file $netlist]\n"
    }
    return $text
}

# Nets of the start: every net inside the slice, then the thermal node of every npn13G2.
proc slice::start_nets {} {
    variable cells
    variable levels
    set text $cells
    foreach f $levels {
        append text \n[spice::read_file $f]
    }
    set nets [lsearch -all -inline -glob [levels::nets [levels::parse $text] rx_slice xdut [port_names]] xdut.*]
    return [concat $nets [thermal_nodes rx_slice xdut [port_names]]]
}

# Text of a start file from node voltages (a dict) at a corner and the controls they were
# solved at (a dict of dac, three lists of 19 line levels, and ctle_code).
proc slice::start_text {corner nodes controls} {
    set dac [dict get $controls dac]
    set ctle_code [dict get $controls ctle_code]
    control_levels $dac $ctle_code
    set text "* Written by scripts/slice_start.tcl from the lane's operating point at $corner; do not edit.\n"
    append text "* netlists [netlist_digest]\n"
    append text "* ctle_code $ctle_code\n"
    foreach slicer {0 1 2} levels $dac {
        append text "* lines$slicer [join $levels]\n"
    }
    foreach net [start_nets] {
        append text ".nodeset v($net)=[format %.9g [oppoint::voltage $nodes $net]]\n"
    }
    return $text
}

# The controls that a start file was solved at, as a dict of dac and ctle_code. A file
# that does not record them all is an error.
proc slice::start_controls {file} {
    set fields [dict create]
    foreach line [split [spice::read_file $file] \n] {
        if {[regexp {^\* (ctle_code|lines[012])((?: \S+)*)$} $line -> key values]} {
            if {[dict exists $fields $key]} {
                error "slice: $file records $key twice"
            }
            dict set fields $key [string trim $values]
        }
    }
    foreach key {ctle_code lines0 lines1 lines2} {
        if {![dict exists $fields $key]} {
            error "slice: $file records no $key"
        }
    }
    set dac [lmap key {lines0 lines1 lines2} {dict get $fields $key}]
    set ctle_code [dict get $fields ctle_code]
    if {[catch {control_levels $dac $ctle_code} message]} {
        error "slice: $file: $message"
    }
    return [dict create dac $dac ctle_code $ctle_code]
}

# Whether a start file was solved at these DAC lines and CTLE code.
proc slice::start_matches {file dac ctle_code} {
    return [same_controls [start_controls $file] $dac $ctle_code]
}

# Whether controls (a dict of dac and ctle_code) are these DAC lines and CTLE code.
proc slice::same_controls {controls dac ctle_code} {
    control_levels $dac $ctle_code
    if {[dict get $controls ctle_code] != $ctle_code} {
        return 0
    }
    foreach recorded [dict get $controls dac] levels $dac {
        foreach first $recorded second $levels {
            if {$first != $second} {
                return 0
            }
        }
    }
    return 1
}

# The committed start of the corner (or the file given), or "" with the reason on stdout
# when there is none for these netlists.
proc slice::start_file {{file ""}} {
    variable root
    variable standin
    if {$file eq ""} {
        if {$standin || ![info exists ::env(SIGNOFF_CORNER)]} {
            return ""
        }
        set file [file join $root bench parts slice_start_$::env(SIGNOFF_CORNER).sp]
        if {![file exists $file]} {
            puts "start: no committed start for corner $::env(SIGNOFF_CORNER), plain start"
            return ""
        }
    }
    set fd [open $file]
    gets $fd
    gets $fd line
    close $fd
    if {![regexp {^\* netlists ([0-9a-f]{32})$} $line -> digest]} {
        error "slice: $file gives no digest of its netlists"
    }
    if {$digest ne [netlist_digest]} {
        puts "start: [file tail $file] was made from other netlists (make slice-start), plain start"
        return ""
    }
    return $file
}

# The slice at rest after a short transient from set latch states, with time steps of at
# most 3 ps and resampled as in slice::hold. Returns the node voltages at its end and the CPU seconds of
# its operating point. Extra control lines run after the transient.
proc slice::settle {name circuit settle {extra ""}} {
    set control ".control\n[start_control]tran $settle $settle 0 3p\nrusage all\nlinearize\nset filetype=ascii\nwrite $name.raw\n$extra.endc\n.end\n"
    set log [spice::run $name [deck "islenta $name" "$circuit[start]" $control] [list $name.raw]]
    set nodes [oppoint::read_raw_last [file join $spice::workdir $name.raw]]
    return [list $nodes [dict get [measure::rusage $log] op]]
}

# The slice through count held states of hold seconds each, from set latch states. The
# run is resampled on the hold grid before it is written, because the whole slice at every
# time point would be a raw file of about 100 MB. Returns the node voltages at the end of
# each state and the rusage dict of the run with its iterations. Time steps are held to 3 ps as in the lane,
# because with 20 ps steps a latch turning over at 100 C stopped the run with too small a
# time step.
proc slice::hold {name circuit hold count {extra ""}} {
    set stop [expr {$hold * $count}]
    set control ".control\n[start_control]tran [format %.7g $hold] [format %.7g $stop] 0 3p\nrusage all\n"
    append control "linearize\nset filetype=ascii\nwrite $name.raw\n$extra.endc\n.end\n"
    set log [spice::run $name [deck "islenta $name" "$circuit[start]" $control] [list $name.raw]]
    set points [oppoint::read_raw_points [file join $spice::workdir $name.raw]]
    if {[llength $points] != $count + 1} {
        error "slice: $name.raw holds [llength $points] points, not [expr {$count + 1}]"
    }
    set iterations [spice::iterations $log]
    set usage [dict merge [measure::rusage $log] [dict create op_iterations [dict get $iterations op] \
            transient_iterations [dict get $iterations transient]]]
    return [list [lrange $points 1 end] $usage]
}

# One run of a transient deck of the slice from the present start; returns the ngspice log.
proc slice::run_once {name circuit control args} {
    set control [regsub {^\.control\n} $control ".control\n[start_control]"]
    return [spice::run $name [deck "islenta $name" "$circuit[start]" $control] $args]
}

# A transient deck of the slice from its operating point; returns the ngspice log. A run
# that fails from the committed start is repeated from the plain start on the default
# solver, and says so.
proc slice::simulate {name circuit control args} {
    variable start_file
    if {![catch {run_once $name $circuit $control {*}$args} log]} {
        return $log
    }
    if {$start_file eq ""} {
        error $log
    }
    puts "$name: from [file tail $start_file]: $log; again from the plain start"
    set committed $start_file
    set start_file ""
    set failed [catch {run_once $name $circuit $control {*}$args} log]
    set start_file $committed
    if {$failed} {
        error $log
    }
    return $log
}

# Lane inputs: the DAC lines of the three slicers, the CTLE code and the delay of the
# bench clock.
# A file holds `codes C0 C1 C2` (decoded as thr_decode does) or `lines0`, `lines1` and
# `lines2` with 19 levels each (u0 to u14, b0 to b3), and `clock_delay_ps`. Returns a
# dict with dac (three lists of 19 levels), codes (empty when lines were given), delay
# in seconds and ctle_code.
proc slice::read_inputs {file} {
    if {![file exists $file]} {
        error "slice: no inputs file $file"
    }
    set fields [dict create]
    set number 0
    foreach line [split [spice::read_file $file] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key ni {codes lines0 lines1 lines2 clock_delay_ps ctle_code}} {
            error "slice: $file line $number: unknown entry '$key'"
        }
        if {[dict exists $fields $key]} {
            error "slice: $file line $number: '$key' given twice"
        }
        dict set fields $key [lrange $words 1 end]
    }
    if {![dict exists $fields clock_delay_ps]} {
        error "slice: $file gives no clock_delay_ps"
    }
    if {![dict exists $fields ctle_code]} {
        error "slice: $file gives no ctle_code"
    }
    set ctle_code [dict get $fields ctle_code]
    if {$ctle_code ni {0 1 2 3}} {
        error "slice: $file: ctle_code '$ctle_code' is not 0 to 3"
    }
    set delay [dict get $fields clock_delay_ps]
    if {[llength $delay] != 1 || ![string is double -strict $delay]} {
        error "slice: $file: clock_delay_ps '$delay' is not one number"
    }
    set given [lmap key {lines0 lines1 lines2} {dict exists $fields $key}]
    if {[dict exists $fields codes] == ("1" in $given)} {
        error "slice: $file must give either codes or lines0 to lines2"
    }
    if {[dict exists $fields codes]} {
        set codes [dict get $fields codes]
        if {[llength $codes] != 3} {
            error "slice: $file gives [llength $codes] codes, not 3"
        }
        set dac [lmap code $codes {decode $code}]
    } else {
        if {"0" in $given} {
            error "slice: $file must give all of lines0, lines1 and lines2"
        }
        set codes {}
        set dac [lmap key {lines0 lines1 lines2} {dict get $fields $key}]
        foreach levels $dac key {lines0 lines1 lines2} {
            if {[llength $levels] != 19} {
                error "slice: $file: $key holds [llength $levels] levels, not 19"
            }
            foreach level $levels {
                if {$level ni {0 1}} {
                    error "slice: $file: $key level '$level' is not 0 or 1"
                }
            }
        }
    }
    return [dict create dac $dac codes $codes delay [expr {$delay * 1e-12}] ctle_code $ctle_code]
}
