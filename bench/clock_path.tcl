#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {parts spice levels measure oppoint} {
    source [file join $here lib $library.tcl]
}

set ui $parts::ui
set stop 8e-9
set first 2e-9                  ;# cycles before this are start-up and are not judged
set clock_delay 59.9e-12
set cells {bias clk_rx slicer_ff cml_latch cml_latch_bare cml2cmos ck4_drv}
set data_swing 0.2              ;# per side, peak to peak, at the flip-flop inputs
set data_offset 0.2             ;# data common mode below vcc, as the summer's loads hold it

# OPTIONS
# Outside signoff, --corner takes the header of build/spice and the cells of build/netlist.
set corner ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --corner {
            set arguments [lassign $arguments corner]
        }
        default {
            puts stderr "usage: clock_path.tcl \[--corner NAME\]"
            exit 2
        }
    }
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDD_CMOS} {
        if {![info exists ::env($variable)]} {
            puts stderr "clock_path: $variable is not set"
            exit 1
        }
    }
    set workdir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set cell_text [spice::read_file $::env(SIGNOFF_NETLIST)]
    set vcc $::env(SIGNOFF_VDD)
    set vdd_cmos $::env(SIGNOFF_VDD_CMOS)
} elseif {$corner ne ""} {
    set header [file join $root build spice $corner.sp]
    if {![file exists $header]} {
        puts stderr "clock_path: no header $header (make header)"
        exit 1
    }
    if {![regexp {vdd=(\S+)\s+vdd_cmos=(\S+)} [spice::read_file $header] -> vcc vdd_cmos]} {
        puts stderr "clock_path: $header gives no supplies"
        exit 1
    }
    set cell_text ""
    foreach cell $cells {
        append cell_text [spice::read_file [file join $root build netlist $cell.spice]]
    }
    set workdir [file join $root build clock_path $corner]
    file mkdir $workdir
} else {
    puts stderr "clock_path: run under signoff or give --corner"
    exit 2
}
set levels [lmap level {div2 demux2} {file join $root spice $level.sp}]
spice::init $workdir

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# CIRCUIT

set circuit "vvcc vcc 0 {vdd}\nvvdd vdd 0 {vdd_cmos}\nrgnd gnd 0 1m\n"

# bias cell, each DAC current into a copy of the thr_dac reference stack
append circuit "xbias vtail ctap idac0 idac1 idac2 vcc vdd gnd bias\n"
foreach slicer {0 1 2} {
    foreach k {0 1 2 3} {
        set drain [expr {$k ? "mr${slicer}_$k" : "idac$slicer"}]
        set source [expr {$k < 3 ? "mr${slicer}_[expr {$k + 1}]" : "gnd"}]
        append circuit "xmr${slicer}_$k $drain idac$slicer $source gnd sg13_lv_nmos\
                w=320u l=10u ng=80 m=1 as=62.0p ad=60.8p ps=359u pd=350.4u\n"
    }
}

append circuit [parts::clock ckp ckn $clock_delay sine]
append circuit "xclk ckp ckn ctap ckdp ckdn cklp ckln vtail vcc gnd clk_rx\n"

# A 2 GHz square wave at every flip-flop input makes each line toggle once a ck4 cycle.
# Its edges sit half a bit after the bench clock's crossings, away from the sampling
# instants.
set period [expr {8 * $ui}]
set start [expr {$clock_delay + 0.5 * $ui}]
set half [expr {$parts::edge / 2.0}]
set high [expr {$vcc - $data_offset + $data_swing / 2}]
set low [expr {$vcc - $data_offset - $data_swing / 2}]
foreach side {p n} top [list $high $low] bottom [list $low $high] {
    set points [list 0 $bottom [expr {$start - $half}] $bottom [expr {$start + $half}] $top \
            [expr {$start + 4 * $ui - $half}] $top [expr {$start + 4 * $ui + $half}] $bottom \
            [expr {$start + $period - $half}] $bottom]
    set points [lmap value $points {format %.7g $value}]
    append circuit "vdata$side data$side 0 pwl($points) r=[format %.7g [expr {$start - $half}]]\n"
}
foreach slicer {0 1 2} {
    append circuit "rdata${slicer}p datap d${slicer}p 50\nrdata${slicer}n datan d${slicer}n 50\n"
    append circuit "xff$slicer d${slicer}p d${slicer}n ckdp ckdn s${slicer}p s${slicer}n vtail vcc gnd slicer_ff\n"
}

# CLOCKS, LEVEL ONE, LEVEL TWO
append circuit "xdiv8 ckln cklp c8p c8n c8fp c8fn vtail vcc gnd div2 nt=25 nef=20 wire_q=0 wire_qf=250\n"
append circuit "xdiv4 c8fn c8fp c4p c4n c4fp c4fn vtail vcc gnd div2 nt=15 nef=20 wire_q=60 wire_qf=300\n"
foreach slicer {0 1 2} {
    append circuit "xl1_$slicer s${slicer}p s${slicer}n c8fp c8fn a${slicer}p a${slicer}n b${slicer}p b${slicer}n\
            vtail vcc gnd demux2 nt=12\n"
}
foreach slicer {0 1 2} {
    foreach path {a b} {
        append circuit "xl2${path}_$slicer ${path}${slicer}p ${path}${slicer}n c4fp c4fn\
                ${path}a${slicer}p ${path}a${slicer}n ${path}b${slicer}p ${path}b${slicer}n vtail vcc gnd demux2 nt=6\n"
    }
}

# lines of the lower slicer, and ck4
set lines {out0 out1 out2 out3}
foreach line $lines pair {aa0 ba0 ab0 bb0} {
    append circuit "xo[string range $line 3 end] ${pair}p ${pair}n $line vtail vcc vdd gnd cml2cmos\n"
}
append circuit "xck4 c4p c4n ck4 vtail vcc vdd gnd ck4_drv\n"
append circuit [parts::deserialiser_loads $lines ck4]

# OPERATING POINT

# As on the slice: latch outputs held by .ic, every npn13G2 thermal node held at 0 K
# until the first gmin step converges, and no direct Newton pass.
set level_text [join [lmap level $levels {spice::read_file $level}] \n]
set subckts [levels::parse "$cell_text\n$level_text\n$circuit"]
set latch_text [spice::latch_states $subckts (deck) "" {} \
        [list cml_latch {4 5} {} cml_latch_bare {4 5} {} slicer_ff {4 5} {mp {{vdd}} mn {{vdd-0.3}}}]]
set start_text ".options noopiter\n$latch_text"
append start_text [levels::thermal_nodesets "$cell_text\n$level_text\n$circuit"]

set include_text ""
foreach level $levels {
    append include_text ".include $level\n"
}

# HOT START
# Above room temperature the same circuit is first solved at the typical process, 27 C
# and the nominal supplies, and its node voltages at the first time point start the
# corner's run as .nodeset lines, with source stepping straight away. The latch nodes keep
# their .ic, and the typical run gives nothing but the start. With slow transistors on bcs
# passives at 100 C every stepping method failed from the plain start. With fast ones on
# bcs passives at 100 C this start failed where the plain one converges, so the plain
# start stays behind it.
set starts [list $start_text]
if {[spice::temperature [spice::read_file $header]] > 27} {
    set typical [file join $workdir clock_path_typical.spice]
    spice::write_file $typical [spice::typical_header [spice::read_file $header]]
    set control ".control\ntran 1p 1p\nrusage all\nset filetype=ascii\nwrite clock_path_start.raw\n.endc\n.end\n"
    set start_log [spice::run clock_path_start "* islenta clock path, typical start\n.include $typical\n$cell_text$include_text$circuit$start_text$control" \
            clock_path_start.raw]
    set start_usage [measure::rusage $start_log]
    figure start_cpu_s [expr {[dict get $start_usage op] + [dict get $start_usage transient]}] %.1f
    set raw [file join $workdir clock_path_start.raw]
    set nodes [lindex [oppoint::read_raw_points $raw] 0]
    file delete $raw
    set held [lmap {all node} [regexp -all -inline {v\(([^)]+)\)} $latch_text] {string tolower $node}]
    set hot_text ".options noopiter gminsteps=0\n$latch_text"
    dict for {node value} $nodes {
        if {$node ni [list 0 gnd {*}$held]} {
            append hot_text ".nodeset v($node)=[format %.7g $value]\n"
        }
    }
    set starts [list $hot_text $start_text]
}

# TRANSIENT

set probes {
    c8      {v(c8fp) - v(c8fn)}
    c4      {v(c4p) - v(c4n)}
    c4f     {v(c4fp) - v(c4fn)}
    s0      {v(s0p) - v(s0n)}
    s1      {v(s1p) - v(s1n)}
    s2      {v(s2p) - v(s2n)}
    a0      {v(a0p) - v(a0n)}
    b0      {v(b0p) - v(b0n)}
}
# ck4_drv inside: bias loop and inverter chain
foreach node {cp cn gp gn cs vm vb d1 te z1 z2 z3 z4} {
    lappend probes $node "v(xck4.$node)"
}
set control ".control\nset wr_singlescale\nset wr_vecnames\n"
append control "tran 1p $stop 0 3p\nrusage all\n"
set names {}
foreach {name expression} $probes {
    append control "let $name = $expression\n"
    lappend names $name
}
foreach line [concat $lines ck4] {
    append control "let $line = v($line)\n"
    lappend names $line
}
append control "linearize $names\nwrdata clock_path.txt $names\n.endc\n.end\n"

# A start whose operating point fails gives way to the next one. Any other failure ends
# the run.
foreach start $starts {
    set deck "* islenta clock path\n.include $header\n$cell_text$include_text$circuit$start$control"
    if {![catch {spice::run clock_path $deck clock_path.txt} log]} {
        break
    }
    if {$start eq [lindex $starts end] || ![regexp {op failed|operating point could not} $log]} {
        error $log
    }
    figure typical_start_failed 1 %d
}
set usage [measure::rusage $log]
figure op_cpu_s [dict get $usage op] %.1f
figure transient_cpu_s [dict get $usage transient] %.1f

set table [measure::read_table [file join $workdir clock_path.txt]]
set time [measure::column $table time]

# CK4 CYCLES

# One fall every 4 UI after the start-up. Each line alternates, so a missed or extra
# ck4 cycle also shows as a repeated bit.
set line_waves [lmap line $lines {measure::column $table $line}]
set ck4 [measure::column $table ck4]
set cycle [expr {4 * $ui}]
if {[catch {
    lassign [measure::capture $time $ck4 $line_waves [expr {$vdd_cmos / 2}]] falls captured
    measure::clock_cycles $falls $captured $first $stop $cycle
} cycles]} {
    puts stderr "clock_path: $cycles"
    exit 1
}
figure ck4_falls [llength [dict get $cycles judged]] %d
figure ck4_missed [dict get $cycles missed] %d
figure line_repeats [dict get $cycles repeats] %d
figure ck4_period_min_ps [expr {1e12 * [dict get $cycles shortest]}]
figure ck4_period_max_ps [expr {1e12 * [dict get $cycles longest]}]

# where ck4 falls within the line bit
set transitions {}
foreach wave $line_waves {
    foreach t [measure::crossings $time $wave [expr {$vdd_cmos / 2}] both] {
        if {$t > $first} {
            lappend transitions $t
        }
    }
}
set inside [lmap i [dict get $cycles judged] {lindex $falls $i}]
lassign [measure::extremes [measure::positions $inside $transitions $cycle]] low high
figure ck4_edge_min_pct [expr {100 * $low}]
figure ck4_edge_max_pct [expr {100 * $high}]

# where each demultiplexer level's clock edge falls within the bit that it samples
foreach {level data clock bit} {
    l1 {s0 s1 s2} c8 1
    l2 {a0 b0} c4f 2
} {
    set transitions {}
    foreach name $data {
        foreach t [measure::crossings $time [measure::column $table $name] 0 both] {
            if {$t > $first} {
                lappend transitions $t
            }
        }
    }
    set inside {}
    foreach edge [measure::crossings $time [measure::column $table $clock] 0 both] {
        if {$edge > $first} {
            lappend inside $edge
        }
    }
    lassign [measure::extremes [measure::positions $inside $transitions [expr {$bit * $ui}]]] low high
    figure ${level}_edge_min_pct [expr {100 * $low}]
    figure ${level}_edge_max_pct [expr {100 * $high}]
}

# CK4_DRV INSIDE

foreach name {vb cs vm d1 te} {
    set values {}
    foreach t $time value [measure::column $table $name] {
        if {$t > $first} {
            lappend values $value
        }
    }
    figure ${name}_v [measure::mean $values]
}
foreach name {gp gn z1 ck4} {
    set values {}
    foreach t $time value [measure::column $table $name] {
        if {$t > $first} {
            lappend values $value
        }
    }
    lassign [measure::extremes $values] low high
    figure ${name}_min_v $low
    figure ${name}_max_v $high
}
