#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here lib slice.tcl]

set ui $parts::ui
set period 127                  ;# PRBS7 symbols
set idle 0.5e-9                 ;# transmitter rests before the first symbol
set vernier_symbols 40
set prbs_symbols 284
set settle_symbols 24           ;# PRBS symbols before the first compared ck4 cycle
set max_delay 1.6e-9            ;# search range from the transmitter to the slicer input
set ctle_code 1                 ;# flattest pulse through the bench channel at typical

# OPTIONS
set inputs_file [file join $here parts lane_inputs.txt]
set clock_shape sine
set standin 0
set arguments $argv
if {[lindex $arguments 0] eq "lane"} {
    set arguments [lrange $arguments 1 end]
}
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --standin {
            set standin 1
        }
        --inputs - --clock - --prbs {
            if {![llength $arguments]} {
                puts stderr "lane: $option needs a value"
                exit 2
            }
            set arguments [lassign $arguments value]
            switch -- $option {
                --inputs {set inputs_file $value}
                --clock {set clock_shape $value}
                --prbs {set prbs_symbols $value}
            }
        }
        default {
            puts stderr "usage: lane.tcl \[lane\] \[--inputs FILE\] \[--clock sine|pwl\] \[--prbs SYMBOLS\] \[--standin\]"
            exit 2
        }
    }
}
if {![string is integer -strict $prbs_symbols] || $prbs_symbols < $settle_symbols + 64} {
    puts stderr "lane: --prbs needs at least [expr {$settle_symbols + 64}] symbols"
    exit 2
}

set workdir [slice::setup lane $standin]
set inputs [slice::read_inputs $inputs_file]
set dac [dict get $inputs dac]
set clock_delay [dict get $inputs delay]
set lines [slice::lines]
set vcc $slice::vcc
set vdd_cmos $slice::vdd_cmos

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# STIMULUS

# Alternating outer symbols whose period exceeds the unit interval by 1/40, so their
# edges walk once through the slicer's aperture while the slice settles, then PRBS7.
# The transmitter rests at the PRBS7 mean, so the board capacitors start charged as
# they are after training.
set vernier_period [expr {$ui * (1 + 1.0 / $vernier_symbols)}]
set symbols {}
for {set k 0} {$k < $vernier_symbols} {incr k} {
    lappend symbols [expr {$k % 2 ? -3 : 3}]
}
set boundaries [parts::boundaries $vernier_symbols $idle $vernier_period]
set prbs_start [expr {$idle + ($vernier_symbols + 4) * $vernier_period}]
# at least two periods, so that a short run can still be aligned
set sent [measure::pam4 [measure::prbs7 [expr {2 * max($prbs_symbols, 2 * $period)}]]]
lappend symbols {*}[lrange $sent 0 [expr {$prbs_symbols - 1}]]
lappend boundaries {*}[parts::boundaries $prbs_symbols $prbs_start]
set rest_level [measure::mean [measure::pam4 [measure::prbs7 [expr {2 * $period}]]]]
set stop [expr {$prbs_start + $prbs_symbols * $ui}]

# TRANSIENT

set probes {
    pad     {v(rxp) - v(rxn)}
    ctle    {v(xdut.eqp) - v(xdut.eqn)}
    ckd     {v(xdut.ckdp) - v(xdut.ckdn)}
    s0      {v(xdut.s0p) - v(xdut.s0n)}
    s1      {v(xdut.s1p) - v(xdut.s1n)}
    s2      {v(xdut.s2p) - v(xdut.s2n)}
    c8      {v(xdut.c8fp) - v(xdut.c8fn)}
    a0      {v(xdut.a0p) - v(xdut.a0n)}
    b0      {v(xdut.b0p) - v(xdut.b0n)}
    c4      {v(xdut.c4fp) - v(xdut.c4fn)}
    ref0    {v(xdut.xs0.refp) - v(xdut.xs0.refn)}
    ref1    {v(xdut.xs1.refp) - v(xdut.xs1.refn)}
    ref2    {v(xdut.xs2.refp) - v(xdut.xs2.refn)}
    icc     {-i(vvcc)}
    idd     {-i(vvdd)}
}

set circuit [slice::circuit $dac $ctle_code]
append circuit [parts::link $symbols $boundaries rxp rxn $rest_level]
append circuit [parts::clock ckp ckn $clock_delay $clock_shape]
append circuit [parts::deserialiser_loads $lines ck4]
# Time steps of at most 3 ps: with the sine clock most steps sat at a 2 ps limit, and
# 3 ps moved no lane figure by more than 0.06 ps or 0.2%. A 5 ps limit stopped the run.
set control ".control\nset wr_singlescale\nset wr_vecnames\n"
append control "tran 1p $stop 0 3p\nrusage all\n"
set names {}
foreach {probe expression} $probes {
    append control "let $probe = $expression\n"
    lappend names $probe
}
foreach line [concat $lines ck4] {
    append control "let $line = v($line)\n"
    lappend names $line
}
append control "linearize $names\nwrdata lane.txt $names\n.endc\n.end\n"
set log [slice::simulate lane $circuit $control lane.txt]
set table [measure::read_table [file join $workdir lane.txt]]
set time [measure::column $table time]

# COST

set usage [measure::rusage $log]
set bits [expr {2 * ($vernier_symbols + $prbs_symbols)}]
figure cpu_s_per_bit [expr {[dict get $usage transient] / $bits}]
figure op_cpu_s [dict get $usage op] %.1f
figure transient_cpu_s [dict get $usage transient] %.1f
figure time_points [dict get $usage points] %d

# CAPTURE, DECODE, ALIGN

set lane_lines {}
foreach line $lines {
    lappend lane_lines [measure::column $table $line]
}
set ck4 [measure::column $table ck4]
lassign [measure::capture $time $ck4 $lane_lines [expr {$vdd_cmos / 2}]] falls captured
set first [expr {$prbs_start + $settle_symbols * $ui}]
set keep {}
set index 0
foreach fall $falls {
    if {$fall > $first && $fall < $stop} {
        lappend keep $index
    }
    incr index
}
if {[llength $keep] < 16} {
    puts stderr "lane: only [llength $keep] ck4 cycles to compare"
    exit 1
}
set window {}
foreach line_bits $captured {
    lappend window [lrange $line_bits [lindex $keep 0] [lindex $keep end]]
}
set received [measure::decode $window]
set alignment [measure::align $received $sent $period]
figure symbol_errors [dict get $alignment errors] %d
figure symbols_compared [llength $received] %d
puts "alignment: offset [dict get $alignment offset], word shift [expr {[dict get $alignment offset] % 4}],\
next best [dict get $alignment second] errors"

# EYE AT THE SLICER INPUT

set ctle [measure::column $table ctle]
set settled [lrange $sent 16 [expr {$prbs_symbols - 32}]]
set start [expr {$prbs_start + 16 * $ui}]
set best [measure::best_delay $time $ctle $settled $start $ui 0 $max_delay 1e-12]
set best_phase [expr {fmod($start + [dict get $best delay], $ui)}]

# APERTURE

# The middle slicer's alternating decisions slip once as the vernier edges walk through
# its aperture. The input's crossing of the threshold nearest the clock edge of the slip
# marks the instant it samples.
set thresholds {}
foreach name {ref0 ref1 ref2} {
    lappend thresholds [lindex [measure::column $table $name] end]
}
set ckd [measure::column $table ckd]
set s1 [measure::column $table s1]
set arrival [expr {$idle + [dict get $best delay]}]
set window_end [expr {$arrival + ($vernier_symbols - 2) * $vernier_period}]
set edges {}
foreach edge [measure::crossings $time $ckd 0 rise] {
    if {$edge > $arrival + 2 * $ui && $edge < $window_end} {
        lappend edges $edge
    }
}
set decisions {}
foreach edge [lrange $edges 1 end] {
    lappend decisions [expr {[measure::value_at $time $s1 [expr {$edge - 2e-12}]] > 0}]
}
set slip [measure::slip $decisions]
set clock_edge [lindex $edges [expr {$slip + 1}]]
set crossing [measure::nearest [measure::crossings $time $ctle [lindex $thresholds 1] both] $clock_edge]
set aperture [expr {$crossing - $clock_edge}]
figure aperture_ps [expr {1e12 * $aperture}]

# SUB-EYES AT THE SAMPLING INSTANTS

set clock_phase [expr {fmod([lindex [measure::crossings $time $ckd 0 rise] end], $ui)}]
set sample_phase [expr {fmod($clock_phase + $aperture + 10 * $ui, $ui)}]
set error [expr {fmod($sample_phase - $best_phase + 10.5 * $ui, $ui) - 0.5 * $ui}]
set delay [expr {[dict get $best delay] + $error}]
set samples {}
set k 0
foreach level $settled {
    lappend samples [measure::value_at $time $ctle [expr {$start + $k * $ui + $delay}]]
    incr k
}
set eyes [measure::subeyes $settled $samples]
figure sub_eye_mv [expr {1e3 * [measure::smallest_height $eyes]}]
figure sub_eye_best_mv [expr {1e3 * [dict get $best height]}]
figure sampling_offset_ps [expr {1e12 * $error}]
figure centred_clock_delay_ps [expr {1e12 * fmod(fmod($clock_delay - $error, $ui) + $ui, $ui)}]
foreach eye $eyes threshold $thresholds slicer {0 1 2} {
    set centre [dict get $eye centre]
    set height [dict get $eye height]
    figure threshold${slicer}_mv [expr {1e3 * $threshold}]
    figure centre${slicer}_mv [expr {1e3 * $centre}]
    figure height${slicer}_mv [expr {1e3 * $height}]
    if {$height > 0} {
        figure centring${slicer}_pct [expr {100 * ($threshold - $centre) / $height}]
    }
}

# LATENCY

# from a symbol's start at the pad to the change of its output line
set pad_wave [measure::column $table pad]
set pad [measure::best_delay $time $pad_wave $settled $start $ui 0 $max_delay 1e-12]
set pad_start [expr {$start - 16 * $ui + [dict get $pad delay] - 0.5 * $ui}]
set changes [measure::line_changes $time $lane_lines $falls [expr {$vdd_cmos / 2}]]
set latency [measure::latency $keep $changes [dict get $alignment offset] $period $pad_start $ui]
figure latency_ui [expr {$latency / $ui}]

# SAMPLING EDGES

# where each sampling edge falls within its bit
foreach {level data clocks bit} {
    l1 {s0 s1 s2} c8 1
    l2 {a0 b0} c4 2
} {
    set transitions {}
    foreach name $data {
        lappend transitions {*}[measure::crossings $time [measure::column $table $name] 0 both]
    }
    set inside {}
    foreach edge [measure::crossings $time [measure::column $table $clocks] 0 both] {
        if {$edge > $first} {
            lappend inside $edge
        }
    }
    lassign [measure::extremes [measure::positions $inside $transitions [expr {$bit * $ui}]]] low high
    figure ${level}_edge_min_pct [expr {100 * $low}]
    figure ${level}_edge_max_pct [expr {100 * $high}]
}
set transitions {}
foreach line $lane_lines {
    lappend transitions {*}[measure::crossings $time $line [expr {$vdd_cmos / 2}] both]
}
set inside {}
foreach fall $falls {
    if {$fall > $first} {
        lappend inside $fall
    }
}
lassign [measure::extremes [measure::positions $inside $transitions [expr {4 * $ui}]]] low high
figure ck4_edge_min_pct [expr {100 * $low}]
figure ck4_edge_max_pct [expr {100 * $high}]

# ENERGY

# over the compared window, both supplies
set power {}
foreach t $time icc [measure::column $table icc] idd [measure::column $table idd] {
    if {$t > $first && $t < $stop} {
        lappend power [expr {$vcc * $icc + $vdd_cmos * $idd}]
    }
}
figure energy_pj_per_bit [expr {1e12 * [measure::mean $power] / (2.0 / $ui)}]
