#!/usr/bin/env tclsh
namespace eval lane {}

# Largest change of any slicer's DAC code from one training to another.
proc lane::code_change {fresh old} {
    if {[llength $fresh] != 3 || [llength $old] != 3} {
        error "lane: codes '$fresh' and '$old' are not three a training"
    }
    set largest 0
    foreach new $fresh previous $old {
        if {![string is integer -strict $new] || ![string is integer -strict $previous]} {
            error "lane: codes '$fresh' and '$old' are not whole numbers"
        }
        set largest [expr {max($largest, abs($new - $previous))}]
    }
    return $largest
}

# Change of a clock phase from one training to another, folded into half a unit interval
# either side, because phases a whole unit interval apart sample alike.
proc lane::phase_change {from to unit} {
    foreach value [list $from $to $unit] {
        if {![string is double -strict $value]} {
            error "lane: phase '$value' is not a number"
        }
    }
    if {!($unit > 0)} {
        error "lane: a unit interval of $unit"
    }
    return [expr {fmod(fmod($to - $from, $unit) + 1.5 * $unit, $unit) - 0.5 * $unit}]
}

# The tests read the procedures above without running the bench.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set here [file dirname [file normalize [info script]]]
source [file join $here lib training.tcl]

set ui $parts::ui
set period 127                  ;# PRBS7 symbols
set idle 0.5e-9                 ;# transmitter rests before the first symbol
set vernier_symbols 40
set prbs_symbols 300
set settle_symbols 16           ;# PRBS symbols at the lines ahead of the first compared one
set arrival_symbols 64          ;# PRBS symbols that place the first one at the lines
set max_delay 1.6e-9            ;# search range from the transmitter to the slicer input

# OPTIONS
# Under signoff the lane takes its DAC lines, CTLE code and clock phase from the logic
# trained on the committed model of its corner, which the model bench checks against a
# fresh fit. --corner-file trains on another corner's committed file, as the lanes
# trained at one end of the temperature range and run at the other do. --inputs replaces
# the training by a file, for design runs and the behavioural stand-ins.
set usage "usage: lane.tcl model \[--fit-only\] | lane \[--inputs FILE | --corner-file NAME\] \[--clock sine|pwl\] \[--prbs SYMBOLS\] \[--standin\]"
set mode [lindex $argv 0]
if {$mode ni {model lane}} {
    puts stderr $usage
    exit 2
}
set inputs_file ""
set corner_file ""
set clock_shape sine
set standin 0
set fit_only 0
set arguments [lrange $argv 1 end]
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --standin {
            set standin 1
        }
        --fit-only {
            set fit_only 1
        }
        --inputs - --corner-file - --clock - --prbs {
            if {![llength $arguments]} {
                puts stderr "lane: $option needs a value"
                exit 2
            }
            set arguments [lassign $arguments value]
            switch -- $option {
                --inputs {set inputs_file $value}
                --corner-file {set corner_file $value}
                --clock {set clock_shape $value}
                --prbs {set prbs_symbols $value}
            }
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
if {![string is integer -strict $prbs_symbols] || $prbs_symbols < $settle_symbols + $arrival_symbols} {
    puts stderr "lane: --prbs needs at least [expr {$settle_symbols + $arrival_symbols}] symbols"
    exit 2
}
if {$inputs_file ne "" && $corner_file ne ""} {
    puts stderr "lane: --inputs and --corner-file exclude each other"
    exit 2
}
if {$standin && $inputs_file eq ""} {
    puts stderr "lane: the stand-ins have no model; give --inputs"
    exit 2
}

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# CPU seconds of each block run and model step of the model bench, and their sum.
proc cost {} {
    set total 0.0
    set parts {}
    dict for {name seconds} [blocks::costs] {
        lappend parts [format "%s %.1f" $name $seconds]
        set total [expr {$total + $seconds}]
    }
    puts "cost (CPU s): [join $parts {, }]"
    figure model_cpu_s $total %.1f
}

# MODEL AND TRAINING

# The model bench fits its corner from fresh block runs and trains on that fit. It also
# trains on the committed corner file, which the lane trains on in place of repeating the
# block runs, and prints how far that training lies from the fresh one.
if {$mode eq "model"} {
    set workdir [slice::setup model 0]
    set corner $::env(SIGNOFF_CORNER)
    set trained [training::train [training::fit $corner] $corner "" [file join $workdir eye.png]]
    set fitted [training::figures [spice::read_file [file join $workdir fit.log]]]
    figure band_mv [training::figure $fitted band_mv]
    puts [string trimright [dict get $trained eye_text]]
    figure ctle_code [dict get $trained ctle_code] %d
    figure model_ctle_code [dict get $trained model_ctle_code] %d
    foreach slicer {0 1 2} code [dict get $trained train codes] {
        figure code$slicer $code %d
    }
    figure training_us [dict get $trained train training_us]
    if {$fit_only} {
        cost
        exit 0
    }

    # Only the set-noise eye's figures are read from here on.
    set committed [training::train [training::committed $corner] $corner committed_ "" --set-noise-only]
    set applied [training::apply $committed [dict get $trained params] committed_on_fit --set-noise-only]
    set shift [lane::code_change [dict get $trained train codes] [dict get $committed train codes]]
    set phase_change [lane::phase_change [training::figure [dict get $trained eye] clock_source_phase_ps] \
            [training::figure [dict get $committed eye] clock_source_phase_ps] [expr {1e12 * $ui}]]
    figure corner_file_ctle_change [expr {abs([dict get $committed ctle_code] - [dict get $trained ctle_code])}] %d
    figure corner_file_code_change $shift %d
    figure corner_file_threshold_error_pct [training::figure $applied threshold_error_pct]
    # Rounded to 1 fs, so that equal phases print 0 and not the remainder of fmod
    figure corner_file_phase_ps [expr {round(1000 * abs($phase_change)) / 1000.0}]

    # The two slow corners are one part at 100 C and at 0 C. The codes trained on the
    # other's committed file are held and read on this fresh fit. Each slicer's offset,
    # which that training saw at the other's temperature, grows here in proportion to
    # absolute temperature, as a bipolar pair's does.
    set partners {slow {slow_cold 0} slow_cold {slow 100}}
    if {[dict exists $partners $corner]} {
        lassign [dict get $partners $corner] partner partner_celsius
        if {$partner_celsius == $::env(SIGNOFF_TEMP)} {
            puts stderr "lane: $corner and $partner both run at $partner_celsius C"
            exit 1
        }
        set other [training::train [training::committed $partner $partner] $partner ${partner}_ "" --set-noise-only]
        set held [training::apply $other [dict get $trained params] ${partner}_on_fit --set-noise-only \
                --offsets-kelvin [expr {$partner_celsius + 273.15}] [expr {$::env(SIGNOFF_TEMP) + 273.15}]]
        figure cross_temperature_threshold_error_pct [training::figure $held threshold_error_pct]
    }
    cost
    exit 0
}

set workdir [slice::setup lane $standin]
set slice::start_file [slice::start_file]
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

# LANE INPUTS

# The DAC lines that thr_decode holds after training, the trained CTLE code, and the
# bench clock placed so that the slicers sample the PRBS symbols where the model's eye
# is best.
if {$inputs_file ne ""} {
    set inputs [slice::read_inputs $inputs_file]
    set dac [dict get $inputs dac]
    set clock_delay [dict get $inputs delay]
    set ctle_code [dict get $inputs ctle_code]
} else {
    set corner [expr {$corner_file eq "" ? $::env(SIGNOFF_CORNER) : $corner_file}]
    set trained [training::train [training::committed $corner] $corner]
    set dac [dict get $trained train lines]
    set ctle_code [dict get $trained train ctle_code]
    set phase [expr {1e-12 * [training::figure [dict get $trained eye] clock_source_phase_ps]}]
    set clock_delay [expr {fmod(fmod($prbs_start + $phase, $ui) + $ui, $ui)}]
    figure ctle_code $ctle_code %d
    figure model_ctle_code [dict get $trained model_ctle_code] %d
    foreach slicer {0 1 2} code [dict get $trained train codes] {
        figure code$slicer $code %d
    }
    figure training_us [dict get $trained train training_us]
}
figure clock_delay_ps [expr {1e12 * $clock_delay}]

# TRANSIENT

set probes {
    pad     {v(rxp) - v(rxn)}
    ck      {v(ckp) - v(ckn)}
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

# The committed start holds the lane's operating point at the controls that the lane
# trains on the corner's committed model. From a start at other controls the direct
# Newton pass failed at every corner, so the plain start serves wherever the controls
# differ, as with --inputs or --corner-file.
if {$slice::start_file ne ""} {
    if {[slice::start_matches $slice::start_file $dac $ctle_code]} {
        puts "start: [file tail $slice::start_file]"
    } else {
        puts "start: the lane runs at other controls than [file tail $slice::start_file] (make slice-start), plain start"
        set slice::start_file ""
    }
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
set cpu [measure::cpu_split $log $usage $spice::cpu]
set bits [expr {2 * ($vernier_symbols + $prbs_symbols)}]
figure cpu_s_per_bit [expr {[dict get $cpu transient] / $bits}]
figure op_cpu_s [dict get $cpu op] %.1f
figure transient_cpu_s [dict get $cpu transient] %.1f
figure ngspice_cpu_s $spice::cpu %.1f
# ngspice's own analysis times, which are wall-clock seconds
figure op_wall_s [dict get $usage op] %.1f
figure transient_wall_s [dict get $usage transient] %.1f
figure time_points [dict get $usage points] %d
set iterations [spice::iterations $log]
figure op_iterations [dict get $iterations op] %d
figure transient_iterations [dict get $iterations transient] %d

# CAPTURE, DECODE, ALIGN

set lane_lines {}
foreach line $lines {
    lappend lane_lines [measure::column $table $line]
}
set ck4 [measure::column $table ck4]
lassign [measure::capture $time $ck4 $lane_lines [expr {$vdd_cmos / 2}]] falls captured

# The window starts where the first PRBS symbol reaches the lines, which the channel and
# the slice delay, and skips the settling symbols after it. No symbol reaches the lines
# before its launch, so the search starts at the first cycle after it.
set cycles 0
set launched 0
foreach fall $falls {
    if {$fall < $stop} {
        incr cycles
    }
    if {$fall <= $prbs_start} {
        incr launched
    }
}
set lines_before_stop {}
foreach line_bits $captured {
    lappend lines_before_stop [lrange $line_bits 0 [expr {$cycles - 1}]]
}
set decided [measure::decode $lines_before_stop]
set arrival [measure::arrival $decided $sent $arrival_symbols $period [expr {4 * $launched}]]
set window [measure::compared $decided [dict get $arrival index] $settle_symbols]
set keep [dict get $window cycles]
if {[llength $keep] < 16} {
    puts stderr "lane: only [llength $keep] ck4 cycles to compare"
    exit 1
}
set first [lindex $falls [expr {[lindex $keep 0] - 1}]]
set received [dict get $window symbols]
set alignment [measure::align $received $sent $period]
puts "arrival: the first PRBS symbol is line symbol [dict get $arrival index], at the ck4 fall at\
[format %.1f [expr {1e12 * [lindex $falls [expr {[dict get $arrival index] / 4}]]}]] ps, with\
[dict get $arrival errors] errors in its first $arrival_symbols symbols (next best [dict get $arrival second])"
if {[dict get $alignment offset] != $settle_symbols % $period} {
    puts stderr "lane: the symbols align at offset [dict get $alignment offset], not at symbol $settle_symbols after\
the arrival"
    exit 1
}
figure symbol_errors [dict get $alignment errors] %d
figure symbols_compared [llength $received] %d
puts "alignment: offset [dict get $alignment offset],\
word shift [expr {([dict get $window cycle_first] - [dict get $arrival index]) % 4}],\
next best [dict get $alignment second] errors"

# EYE AT THE SLICER INPUT

set ctle [measure::column $table ctle]
set settled [lrange $sent 16 [expr {$prbs_symbols - 32}]]
set start [expr {$prbs_start + 16 * $ui}]
set best [measure::best_delay $time $ctle $settled $start $ui 0 $max_delay 1e-12]

# APERTURE

# The middle slicer's alternating decisions slip once as the vernier edges walk through
# its aperture, which brackets its sampling instant to 1/40 of a unit interval. The
# middle of the bracket is taken.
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
lassign [measure::aperture $time $s1 $ctle [lindex $thresholds 1] $edges] aperture_low aperture_high
set aperture [expr {($aperture_low + $aperture_high) / 2}]
figure aperture_ps [expr {1e12 * $aperture}]
puts [format "aperture: between %.2f and %.2f ps" [expr {1e12 * $aperture_low}] [expr {1e12 * $aperture_high}]]

# SUB-EYES AT THE SAMPLING INSTANTS

set clock_edge [lindex [measure::crossings $time $ckd 0 rise] end]
set error [measure::sampling_offset $clock_edge $aperture $start [dict get $best delay] $ui]
set eyes [measure::eyes_at $time $ctle $settled $start $ui [expr {[dict get $best delay] + $error}]]
set sub_eye [expr {1e3 * [measure::smallest_height $eyes]}]
figure sub_eye_mv $sub_eye
if {$inputs_file eq ""} {
    set compared [training::compare $trained $sub_eye]
    figure model_sub_eye_mv [training::figure $compared prbs_sub_eye_mv]
    figure model_error_pct [training::figure $compared model_error_pct]
}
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

# from a symbol's start at the pad, half a symbol ahead of the centre of its widest eye
# there, to the change of its output line
set pad_wave [measure::column $table pad]
set pad_centre [measure::eye_centre $time $pad_wave $settled $start $ui $max_delay 1e-12]
set pad_start [expr {$pad_centre - 0.5 * $ui - 16 * $ui}]
set changes [measure::line_changes $time $lane_lines $falls [expr {$vdd_cmos / 2}]]
# the first kept cycle's first symbol lies after the window's first
set cycle_offset [expr {[dict get $alignment offset] + [dict get $window cycle_first] - [dict get $window first]}]
set latency [measure::latency $keep $changes $cycle_offset $period $pad_start $ui]
figure latency_ui [expr {$latency / $ui}]

# CLOCK AGAINST DATA AT THE PADS

# From the centre of the widest data eye at the receiver pads (rxp - rxn) to the next
# rising zero crossing of the clock at its pads (ckp - ckn), within one unit interval.
set pad_clock [lindex [measure::crossings $time [measure::column $table ck] 0 rise] end]
figure pad_clock_delay_ps [expr {1e12 * fmod(fmod($pad_clock - $pad_centre, $ui) + $ui, $ui)}]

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
set supplies [list $vcc [measure::column $table icc] $vdd_cmos [measure::column $table idd]]
set end [expr {min($stop, [lindex $time end])}]
figure energy_pj_per_bit [expr {1e12 * [measure::energy_per_bit $time $supplies $first $end $ui]}]
