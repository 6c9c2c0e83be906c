#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib slice.tcl]

set ui $parts::ui
set period 127                  ;# PRBS7 symbols
set idle 0.5e-9                 ;# operating point settles before the first symbol
set vernier_symbols 40
set calibration_symbols 120
set lane_symbols 316
set capture_skip 40             ;# symbols before the first compared ck4 cycle
set max_delay 1.6e-9            ;# search range from the transmitter to the slicer input
set ctle_code 1                 ;# flattest pulse through the bench channel at typical
set calibration_codes {64 128 192}

set workdir [slice::setup lane [expr {[lsearch $argv --standin] >= 0}]]
set lines [slice::lines]
set vcc $slice::vcc
set vdd_cmos $slice::vdd_cmos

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

proc transient {name symbols boundaries codes clock_delay stop} {
    global probes lines ctle_code
    set circuit [slice::circuit $codes $ctle_code]
    append circuit [parts::link $symbols $boundaries rxp rxn]
    append circuit [parts::clock ckp ckn $clock_delay]
    append circuit [parts::deserialiser_loads $lines ck4]
    append circuit [slice::latch_states]
    set control ".control\nset wr_singlescale\nset wr_vecnames\n"
    append control "tran 1p $stop 0 2p\n"
    set names {}
    foreach {probe expression} $probes {
        append control "let $probe = $expression\n"
        lappend names $probe
    }
    foreach line [concat $lines ck4] {
        append control "let $line = v($line)\n"
        lappend names $line
    }
    append control "linearize $names\nwrdata $name.txt $names\n.endc\n.end\n"
    spice::run $name [slice::deck "islenta lane, $name" $circuit $control] [list $name.txt]
    return [measure::read_table [file join $::workdir $name.txt]]
}

# DAC TRANSFER

# The summer's output crosses zero where its input equals the DAC's voltage, so the
# threshold of a code is V(refp, refn). Three codes in the calibration run give each
# corner's line V = offset + slope * code.
proc transfer {codes refs} {
    lassign $codes low middle high
    lassign $refs vlow vmiddle vhigh
    set slope [expr {($vhigh - $vlow) / double($high - $low)}]
    if {$slope <= 0} {
        error "transfer: the threshold does not rise with the code"
    }
    set offset [expr {$vlow - $low * $slope}]
    if {abs($offset + $middle * $slope - $vmiddle) > 2 * $slope} {
        error "transfer: the middle code lies off the line through the outer ones"
    }
    return [list $offset $slope]
}

proc code_for {volts transfer} {
    lassign $transfer offset slope
    set code [expr {round(($volts - $offset) / $slope)}]
    return [expr {max(0, min(255, $code))}]
}

proc threshold_of {code transfer} {
    lassign $transfer offset slope
    return [expr {$offset + $slope * $code}]
}

# PRINTING

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# CALIBRATION

# Alternating outer symbols whose period exceeds the unit interval by 1/40, so
# their edges walk once through the slicer's aperture, then a PRBS section.
set vernier_period [expr {$ui * (1 + 1.0 / $vernier_symbols)}]
set symbols {}
for {set k 0} {$k < $vernier_symbols} {incr k} {
    lappend symbols [expr {$k % 2 ? -3 : 3}]
}
set boundaries [parts::boundaries $vernier_symbols $idle $vernier_period]
set prbs_start [expr {$idle + ($vernier_symbols + 4) * $vernier_period}]
set sent [measure::pam4 [measure::prbs7 [expr {2 * $calibration_symbols}]]]
lappend symbols {*}$sent
lappend boundaries {*}[parts::boundaries $calibration_symbols $prbs_start]
set stop [expr {$prbs_start + ($calibration_symbols + 8) * $ui}]
set table [transient calibration $symbols $boundaries $calibration_codes 0 $stop]
set time [measure::column $table time]
set refs {}
foreach name {ref0 ref1 ref2} {
    lappend refs [lindex [measure::column $table $name] end]
}
set transfer [transfer $calibration_codes $refs]

# eye at the slicer input in the PRBS section, after 16 symbols of settling
set ctle [measure::column $table ctle]
set settled [lrange $sent 16 end-32]
set best [measure::best_delay $time $ctle $settled [expr {$prbs_start + 16 * $ui}] $ui 0 $max_delay 1e-12]
set eye_phase [expr {fmod($prbs_start + 16 * $ui + [dict get $best delay], $ui)}]
set centres {}
foreach eye [dict get $best eyes] {
    lappend centres [dict get $eye centre]
}
set codes {}
foreach centre $centres {
    lappend codes [code_for $centre $transfer]
}

# aperture of the middle slicer from the slip in its alternating decisions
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
set zero [measure::nearest [measure::crossings $time $ctle 0 both] $clock_edge]
set aperture [expr {$zero - $clock_edge}]
set clock_phase [expr {fmod([lindex [measure::crossings $time $ckd 0 rise] end], $ui)}]
set sample_phase [expr {fmod($clock_phase + $aperture + 10 * $ui, $ui)}]
set shift [expr {fmod($eye_phase - $sample_phase + 10 * $ui, $ui)}]

puts "calibration: aperture [format %.1f [expr {$aperture * 1e12}]] ps after the rising ckd crossing,\
clock moved [format %.1f [expr {$shift * 1e12}]] ps, codes $codes"

# LANE

set sent [measure::pam4 [measure::prbs7 [expr {2 * $lane_symbols}]]]
set boundaries [parts::boundaries $lane_symbols $idle]
set stop [expr {$idle + ($lane_symbols + 2) * $ui}]
set table [transient lane $sent $boundaries $codes $shift $stop]
set time [measure::column $table time]

# capture, decode, align
set lane_lines {}
foreach line $lines {
    lappend lane_lines [measure::column $table $line]
}
set ck4 [measure::column $table ck4]
lassign [measure::capture $time $ck4 $lane_lines [expr {$vdd_cmos / 2}]] falls captured
set first [expr {$idle + $capture_skip * $ui}]
set last [expr {$idle + $lane_symbols * $ui}]
set keep {}
set index 0
foreach fall $falls {
    if {$fall > $first && $fall < $last} {
        lappend keep $index
    }
    incr index
}
if {[llength $keep] < 64} {
    puts stderr "lane: only [llength $keep] ck4 cycles to compare"
    exit 1
}
set window {}
foreach bits $captured {
    lappend window [lrange $bits [lindex $keep 0] [lindex $keep end]]
}
set received [measure::decode $window]
set alignment [measure::align $received $sent $period]
figure symbol_errors [dict get $alignment errors] %d
figure symbols_compared [llength $received] %d
puts "alignment: offset [dict get $alignment offset], word shift [expr {[dict get $alignment offset] % 4}],\
next best [dict get $alignment second] errors"

# sub-eyes at the slicer input, at the instants the slicers sample
set ctle [measure::column $table ctle]
set ckd [measure::column $table ckd]
set settled [lrange $sent 16 end-32]
set start [expr {$idle + 16 * $ui}]
set best [measure::best_delay $time $ctle $settled $start $ui 0 $max_delay 1e-12]
set clock_phase [expr {fmod([lindex [measure::crossings $time $ckd 0 rise] end], $ui)}]
set sample_phase [expr {fmod($clock_phase + $aperture + 10 * $ui, $ui)}]
set best_phase [expr {fmod($start + [dict get $best delay], $ui)}]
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
foreach eye $eyes code $codes slicer {0 1 2} {
    set threshold [threshold_of $code $transfer]
    set centre [dict get $eye centre]
    set height [dict get $eye height]
    figure threshold${slicer}_mv [expr {1e3 * $threshold}]
    figure centre${slicer}_mv [expr {1e3 * $centre}]
    figure height${slicer}_mv [expr {1e3 * $height}]
    if {$height > 0} {
        figure centring${slicer}_pct [expr {100 * ($threshold - $centre) / $height}]
    }
}

# latency from a symbol's start at the pad to the change of its output line
set pad_wave [measure::column $table pad]
set pad [measure::best_delay $time $pad_wave $settled $start $ui 0 $max_delay 1e-12]
set pad_start [expr {$start - 16 * $ui + [dict get $pad delay] - 0.5 * $ui}]
set changes [measure::line_changes $time $lane_lines $falls [expr {$vdd_cmos / 2}]]
set latency [measure::latency $keep $changes [dict get $alignment offset] $period $pad_start $ui]
figure latency_ui [expr {$latency / $ui}]

# where each sampling edge falls within its bit
set positions {}
foreach {level data clocks bit direction} {
    l1 {s0 s1 s2} c8 1 both
    l2 {a0 b0} c4 2 both
} {
    set transitions {}
    foreach name $data {
        lappend transitions {*}[measure::crossings $time [measure::column $table $name] 0 both]
    }
    set clock [measure::crossings $time [measure::column $table $clocks] 0 $direction]
    set inside {}
    foreach edge $clock {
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

# energy over the compared window, both supplies
set power {}
foreach t $time icc [measure::column $table icc] idd [measure::column $table idd] {
    if {$t > $first && $t < $last} {
        lappend power [expr {$vcc * $icc + $vdd_cmos * $idd}]
    }
}
figure energy_pj_per_bit [expr {1e12 * [measure::mean $power] / (2.0 / $ui)}]
