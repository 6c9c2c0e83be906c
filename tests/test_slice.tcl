#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib slice.tcl]

set passes 0
set failures 0

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc cases {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

# code of 19 line levels, u0 first, as the DAC weighs them
proc code_of {levels} {
    set code 0
    foreach level [lrange $levels 0 14] {
        incr code [expr {16 * $level}]
    }
    foreach level [lrange $levels 15 18] weight {1 2 4 8} {
        incr code [expr {$weight * $level}]
    }
    return $code
}

# DECODE

check decode_zero {[slice::decode 0] eq [lrepeat 19 0]}
check decode_full {[slice::decode 255] eq [lrepeat 19 1]}
check decode_191 {[slice::decode 191] eq [concat [lrepeat 11 1] [lrepeat 4 0] {1 1 1 1}]}
check decode_lsb_first {[lrange [slice::decode 1] 15 end] eq {1 0 0 0} &&
    [lrange [slice::decode 8] 15 end] eq {0 0 0 1}}
set same 1
set rising 1
for {set code 0} {$code < 256} {incr code} {
    set levels [slice::decode $code]
    if {[code_of $levels] != $code} {
        set same 0
    }
    if {$code > 0} {
        foreach now [lrange $levels 0 14] before [lrange [slice::decode [expr {$code - 1}]] 0 14] {
            if {$now < $before} {
                set rising 0
            }
        }
    }
}
check decode_every_code {$same}
check decode_thermometer {$rising}
fails decode_range {slice::decode 256}
fails decode_negative {slice::decode -1}
fails decode_garbled {slice::decode 12x}

# INPUTS

set inputs [slice::read_inputs [cases inputs_codes.txt]]
check inputs_codes {[dict get $inputs codes] eq {64 128 191} &&
    [lmap levels [dict get $inputs dac] {code_of $levels}] eq {64 128 191}}
check inputs_delay {abs([dict get $inputs delay] - 23.5e-12) < 1e-18}
check inputs_ctle_code {[dict get $inputs ctle_code] == 1}
set inputs [slice::read_inputs [cases inputs_lines.txt]]
check inputs_lines {[lmap levels [dict get $inputs dac] {code_of $levels}] eq {49 128 191} &&
    [dict get $inputs codes] eq {}}
check inputs_negative_delay {abs([dict get $inputs delay] + 4e-12) < 1e-18}
fails inputs_missing_file {slice::read_inputs [cases no_such_inputs.txt]}
fails inputs_codes_and_lines {slice::read_inputs [cases inputs_both.txt]}
fails inputs_no_delay {slice::read_inputs [cases inputs_no_delay.txt]}
fails inputs_bad_level {slice::read_inputs [cases inputs_bad_level.txt]}
fails inputs_short_line {slice::read_inputs [cases inputs_short_line.txt]}
fails inputs_unknown_entry {slice::read_inputs [cases inputs_unknown.txt]}
fails inputs_code_range {slice::read_inputs [cases inputs_code_range.txt]}
fails inputs_no_ctle_code {slice::read_inputs [cases inputs_no_ctle.txt]}
fails inputs_ctle_code_range {slice::read_inputs [cases inputs_ctle_range.txt]}

# CONTROLS

# each line of the middle slicer goes to the rail of its level
set dac [list [slice::decode 0] [slice::decode 49] [slice::decode 255]]
set text [slice::controls $dac 2]
check controls_high {[regexp -line {^rdac1_u2 ctl_high dac1_u2 1k$} $text] &&
    [regexp -line {^rdac1_b0 ctl_high dac1_b0 1k$} $text]}
check controls_low {[regexp -line {^rdac1_u3 ctl_low dac1_u3 1k$} $text] &&
    [regexp -line {^rdac1_b1 ctl_low dac1_b1 1k$} $text]}
check controls_count {[regexp -all -line {^rdac\d_[ub]\d+ } $text] == 57}
check controls_ctle_code {[regexp -line {^rcode0 ctl_low } $text] && [regexp -line {^rcode1 ctl_high } $text]}
fails controls_two_slicers {slice::controls [lrange $dac 0 1] 3}
fails controls_short_slicer {slice::controls [list [lrange [slice::decode 0] 0 17] [slice::decode 0] [slice::decode 0]] 3}
# from codes 59 and 1 at the operating point: 59 -> 0 drops u0..u2 and b0, b1, b3, and
# the CTLE code 1 -> 3 raises code1 only
set start [list [list [slice::decode 59] [slice::decode 49] [slice::decode 255]] 1 50e-12]
set text [slice::controls $dac 3 $start]
check controls_ramped_sources {[regexp -line {^vrise ctl_rise 0 pwl\(0 0 5e-11 \{vdd_cmos\}\)$} $text] &&
    [regexp -line {^vfall ctl_fall 0 pwl\(0 \{vdd_cmos\} 5e-11 0\)$} $text]}
check controls_falling_lines {[regexp -all -line {^r\S+ ctl_fall } $text] == 6 &&
    [regexp -line {^rdac0_u2 ctl_fall dac0_u2 1k$} $text] && [regexp -line {^rdac0_b2 ctl_low dac0_b2 1k$} $text]}
check controls_rising_lines {[regexp -all -line {^r\S+ ctl_rise } $text] == 1 &&
    [regexp -line {^rcode1 ctl_rise ctle_code1 1k$} $text] && [regexp -line {^rcode0 ctl_high } $text]}
check controls_unchanged_slicers {[regexp -all -line {^rdac[12]_\S+ ctl_(high|low) } $text] == 38}
set text [slice::controls $dac 1 [list [list [slice::decode 0] [slice::decode 49] [slice::decode 59]] 3 50e-12]]
# 59 -> 255 raises u3..u14 and b2
check controls_ramped_both_ways {[regexp -all -line {^r\S+ ctl_rise } $text] == 13 &&
    [regexp -line {^rcode1 ctl_fall ctle_code1 1k$} $text] && [regexp -line {^rdac0_u3 ctl_low } $text]}
check controls_static_without_start {![regexp {ctl_rise|ctl_fall} [slice::controls $dac 3]]}
fails controls_no_ramp {slice::controls $dac 3 [list $dac 1 0]}
fails controls_start_code_range {slice::controls $dac 3 [list $dac 4 50e-12]}
fails controls_start_short_slicer {slice::controls $dac 3 [list [lrange $dac 0 1] 1 50e-12]}
check instance_ports {[llength [regexp -all -inline {\S+} [slice::instance]]] == 2 + 4 + 13 + 57 + 6}

# DEVICES FLAGGED OFF

set slice::cells ".subckt stage inp inn outp outn vcc gnd
XQ1 outn inp tail gnd npn13G2 Nx=1
XQ2\[1\] outp inn tail gnd npn13G2 Nx=2
rtail tail gnd 1k
.ends
.subckt rx_slice rxp rxn out0 vcc gnd
xfront rxp rxn a b vcc gnd stage
xback a b out0 c vcc gnd stage
.ends
"
set slice::levels {}
set slice::subckts [levels::parse $slice::cells]
set slice::standin 0
set text [slice::junctions_off]
check off_count {[regexp -all -line {^alter q\.\S+\.qnpn13g2 off = 1$} $text] == 4}
check off_names {[lsort [regexp -all -inline {q\.\S+\.qnpn13g2} $text]] eq [lsort {
    q.xdut.xfront.xq1.qnpn13g2 q.xdut.xfront.xq2[1].qnpn13g2
    q.xdut.xback.xq1.qnpn13g2 q.xdut.xback.xq2[1].qnpn13g2}]}
set slice::standin 1
check off_standin {[slice::junctions_off] eq ""}
set slice::standin 0
set slice::cells [string map {npn13G2 resistor} $slice::cells]
fails off_no_device {slice::junctions_off}

# NGSPICE LOG
set stepping "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x1\nNote: Dynamic gmin stepping completed\n"
check log_stepping_warning {[spice::failure $stepping] eq ""}
check log_singular {[spice::failure "doAnalyses: singular matrix:  check node x1\n"] ne ""}
set interleaved "OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than sWarning: singular matrix:  check node x2\n"
check log_stepping_warning_interleaved {[spice::failure $interleaved] eq ""}
check log_error {[spice::failure "${stepping}Error: The operating point could not be simulated\n"] ne ""}
check log_timestep {[spice::failure "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"] ne ""}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
