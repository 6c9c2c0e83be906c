#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench sweep.tcl]
source [file join $here lib check.tcl]

proc read_text {name} {
    set fd [open $name]
    set text [read $fd]
    close $fd
    return $text
}

# ERROR-FREE SPAN

set phases {-0.1 -0.05 0 0.05 0.1}
set span [sweep::span $phases {0 0 0 0 0}]
check span_whole_sweep {[dict get $span span] == 0.2 && [dict get $span first] == -0.1 && [dict get $span open]}
set span [sweep::span $phases {3 0 0 0 2}]
check span_closed_run {abs([dict get $span span] - 0.1) < 1e-12 && [dict get $span first] == -0.05 &&
    [dict get $span last] == 0.05 && ![dict get $span open]}
set span [sweep::span $phases {0 4 0 0 1}]
check span_widest_of_two {abs([dict get $span span] - 0.05) < 1e-12 && [dict get $span first] == 0}
set span [sweep::span $phases {5 4 0 6 1}]
check span_single_phase {[dict get $span span] == 0 && [dict get $span first] == 0 && [dict get $span last] == 0}
set span [sweep::span $phases {5 4 2 6 1}]
check span_none {[dict get $span span] == 0 && [dict get $span first] eq ""}
set span [sweep::span {-0.1 0 0.1} {0 0 7}]
check span_open_at_start {abs([dict get $span span] - 0.1) < 1e-12 && [dict get $span open]}
fails span_unequal {sweep::span $phases {0 0 0}}
fails span_descending {sweep::span {0.1 0 -0.1} {0 0 0}}
fails span_negative_count {sweep::span $phases {0 -1 0 0 0}}
fails span_garbled_count {sweep::span $phases {0 1x 0 0 0}}
fails span_empty {sweep::span {} {}}

# WINDOW BOUND AT 1E-12

set ui 62.5e-12
set phases {-0.1 -0.0875 -0.075 0 0.2 0.2125 0.225}
set bound [sweep::bound $phases {5 4 0 0 0 1 2} $ui]
check bound_tails {abs([dict get $bound tails_ui] - 0.1008) < 1e-12}
check bound_known {[dict get $bound early] == -0.0875 && [dict get $bound late] == 0.2125 &&
    abs([dict get $bound bound_ui] - (0.3 - 0.1008)) < 1e-12 && ![dict get $bound open]}
set bound [sweep::bound $phases {5 0 0 0 0 0 2} $ui]
check bound_nearest_early {[dict get $bound early] == -0.1 && [dict get $bound late] == 0.225}
set bound [sweep::bound $phases {0 0 3 0 1 0 0} $ui]
check bound_nearest_late {[dict get $bound early] == -0.075 && [dict get $bound late] == 0.2 &&
    abs([dict get $bound bound_ui] - (0.275 - 0.1008)) < 1e-12}
set bound [sweep::bound $phases {0 0 0 0 0 1 0} $ui]
check bound_open_early {[dict get $bound early] eq "" && [dict get $bound open] &&
    abs([dict get $bound bound_ui] - (0.3125 - 0.1008)) < 1e-12}
set bound [sweep::bound $phases {1 0 0 0 0 0 0} $ui]
check bound_open_late {[dict get $bound late] eq "" && [dict get $bound open]}
set bound [sweep::bound $phases {1 0 0 0 0 0 0} 31.25e-12]
check bound_tails_in_unit_intervals {abs([dict get $bound tails_ui] - 0.2016) < 1e-12}
fails bound_no_set_instant {sweep::bound {-0.1 0.1} {0 0} $ui}
fails bound_set_instant_errs {sweep::bound {-0.1 0 0.1} {0 1 0} $ui}
fails bound_garbled_count {sweep::bound {-0.1 0 0.1} {0 0 x} $ui}

# PHASE LINES OF SWEEP LOGS

set cases [file join $here cases phase_bound]
proc case_log {name bench} {
    return [read_text [file join $::cases $name spec $bench slow command.log]]
}
lassign [sweep::read_phases [list [case_log late_20_80 late_20_80] [case_log early_20_80 early_20_80]]] phases errors
check read_phases_sorted {$phases eq {-0.1 -0.0875 -0.075 -0.0625 0.0 0.2 0.2125 0.225} && $errors eq {5 4 2 0 0 0 1 1}}
lassign [sweep::read_phases [list [case_log early_20_80 early_20_80] [case_log early_20_80 early_20_80]]] phases errors
check read_phases_twice {[llength $phases] == 4}
fails read_phases_conflict {sweep::read_phases [list [case_log early_20_80 early_20_80] \
        [string map {": 2 symbol" ": 3 symbol"} [case_log early_20_80 early_20_80]]]}
fails read_phases_garbled {sweep::read_phases [list [case_log garbled early_20_80]]}
fails read_phases_none {sweep::read_phases [list "span_ui = 0.2\n"]}

# BOUND OF SWEEP RUNS

proc bound_script {args} {
    set script [file join $::here .. scripts phase_bound.tcl]
    set status [catch {exec tclsh $script {*}[lmap name $args {file join $::cases $name}] 2>@1} output]
    return [list $status $output]
}
lassign [bound_script early_20_80 late_20_80] status output
check bound_script_missed {$status != 0 && [regexp {phase_bound_ui \(20-80%\) = 0\.1867, at least 0\.2: missed} $output]}
lassign [bound_script wide_0_100] status output
check bound_script_met {$status == 0 && [regexp {phase_bound_ui \(0-100%\) = at least 0\.2242, at least 0\.2: met} $output]}
lassign [bound_script wide_0_100 late_20_80 early_20_80] status output
check bound_script_each_reading {$status != 0 && [regexp {\(0-100%\) = at least 0\.2242} $output] && [regexp {\(20-80%\) = 0\.1867} $output]}
lassign [bound_script late_20_80] status output
check bound_script_open_below {$status != 0 && [regexp {= at least 0\.1117, at least 0\.2: not shown} $output]}
lassign [bound_script early_20_80 late_other_code] status output
check bound_script_other_controls {$status != 0 && [regexp {different controls} $output]}
lassign [bound_script no_edges late_20_80] status output
check bound_script_no_edges {$status != 0 && [regexp {no reading of the edges} $output]}
lassign [bound_script garbled late_20_80] status output
check bound_script_garbled {$status != 0 && [regexp {cannot read} $output]}
lassign [bound_script] status output
check bound_script_no_runs {$status != 0}
lassign [bound_script nothing_here] status output
check bound_script_missing_run {$status != 0 && [regexp {holds 0 sweep logs} $output]}

# FRONT END CUT FROM THE SLICE

set front [sweep::front_subckt [read_text [file join $here .. spice rx_slice.sp]]]
check front_named {[regexp {^\.subckt rx_front rxp rxn ckp ckn dac0_u0 } $front]}
check front_ports_without_lines {![regexp {\mout[0-9]+\M|\mck4\M} [lindex [split $front \n] 0]] &&
    [regexp {ctle_code0 ctle_code1 trim_short vcc vdd gnd$} [lindex [split $front \n] 0]]}
check front_keeps_level_one {[regexp -line {^xl1_2 } $front] && [regexp -line {^xdiv4 } $front]}
check front_drops_level_two {![regexp -line {^xl2} $front] && ![regexp -line {^xo[0-9]} $front] &&
    ![regexp -line {^xck4 } $front]}
check front_ends {[regexp {\n\.ends rx_front\n$} $front]}
fails front_no_level_two {sweep::front_subckt [read_text [file join $here cases rx_slice_no_level_two.sp]]}
fails front_no_subckt {sweep::front_subckt "* LEVEL TWO\n.ends rx_slice\n"}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
