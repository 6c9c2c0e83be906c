#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib blocks.tcl]
source [file join [file dirname [file normalize [info script]]] lib check.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc cases {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

# A flip-flop that keeps its previous decision within band volts around threshold, on
# inputs from start to each of the turning points in steps of step volts.
proc hysteresis {threshold band start turns step} {
    set decision [expr {$start > $threshold}]
    set records {}
    set input $start
    foreach turn $turns {
        set direction [expr {$turn > $input ? 1 : -1}]
        while {($turn - $input) * $direction > 1e-12} {
            set input [expr {$input + $direction * $step}]
            if {$decision && $input < $threshold - $band / 2} {
                set decision 0
            } elseif {!$decision && $input > $threshold + $band / 2} {
                set decision 1
            }
            lappend records $input [expr {$decision ? 0.1 : -0.1}]
        }
    }
    return $records
}

# DECISION BAND

set up_first [blocks::decision_band [hysteresis 1.2e-3 2.6e-3 -16e-3 {16e-3 -16e-3} 0.1e-3]]
check band_known {[near [dict get $up_first band_mv] 2.6 0.1]}
check band_middle {[near [dict get $up_first middle_mv] 1.2 0.1]}
check band_edges {[near [dict get $up_first up_mv] 2.5 0.1] && [near [dict get $up_first down_mv] -0.1 0.1]}
check band_resolution {[near [dict get $up_first resolution_mv] 0.1 1e-6]}

set down_first [blocks::decision_band [hysteresis -2.0e-3 4.0e-3 16e-3 {-16e-3 16e-3} 0.1e-3]]
check band_down_first {[near [dict get $down_first band_mv] 4.0 0.1] && [near [dict get $down_first middle_mv] -2.0 0.1]}

# a flip between outputs of equal size and unequal steps sits midway between the inputs
set uneven [blocks::decision_band {-3e-3 -1 1e-3 -1 3e-3 1 5e-3 1 2e-3 1 0.5e-3 1 -1e-3 -1 -4e-3 -1}]
check band_midway {[near [dict get $uneven up_mv] 2.0 1e-9] && [near [dict get $uneven down_mv] -0.25 1e-9]}
check band_uneven {[near [dict get $uneven band_mv] 2.25 1e-9] && [near [dict get $uneven resolution_mv] 2.0 1e-9]}

# a negative band, where the flip-flop flips early, keeps its sign
set early [blocks::decision_band {-3e-3 -1 -1e-3 -1 0 1 3e-3 1 1e-3 1 0.5e-3 -1 -3e-3 -1}]
check band_negative {[near [dict get $early band_mv] -1.25 1e-9]}

# a slave output that grows through the threshold flips where it crosses zero
set linear [blocks::decision_band {-3e-3 -0.1 1e-3 -0.02 2e-3 0.06 4e-3 0.1 1e-3 0.04 0 -0.04 -3e-3 -0.1}]
check band_interpolated {[near [dict get $linear up_mv] 1.25 1e-9] && [near [dict get $linear down_mv] 0.5 1e-9]}

fails band_no_flip {blocks::decision_band {-3e-3 -1 -1e-3 -1 1e-3 -1 -2e-3 -1}}
fails band_one_flip {blocks::decision_band {-3e-3 -1 -1e-3 -1 1e-3 1 3e-3 1}}
fails band_chatter {blocks::decision_band {-3e-3 -1 1e-3 1 2e-3 -1 3e-3 1 1e-3 1 -2e-3 -1}}
fails band_against_ramp {blocks::decision_band {3e-3 -1 1e-3 1 -1e-3 1 -3e-3 -1}}
fails band_standing_input {blocks::decision_band {-3e-3 -1 1e-3 -1 1e-3 1 3e-3 1 -3e-3 -1}}
fails band_not_a_number {blocks::decision_band {-3e-3 -1 x 1 3e-3 1 -3e-3 -1}}
fails band_bad_output {blocks::decision_band {-3e-3 -1 1e-3 high 3e-3 1 -3e-3 -1}}
fails band_zero_output {blocks::decision_band {-3e-3 -1 1e-3 0 3e-3 1 -3e-3 -1}}
fails band_odd_record {blocks::decision_band {-3e-3 -1 1e-3 1 3e-3}}
fails band_empty_record {blocks::decision_band {}}

# DECISION RECORD

# A 16 GHz clock rises through zero at 10 ps + k T. The output carries the decision of
# the edge before it in the second half of each period and its opposite in the first,
# so a reading taken after the falling crossing would invert every decision. Edges 4 on
# decide high. The input ramps at 1 mV a period.
set period 62.5e-12
proc table {period cycles {q_scale 0.1}} {
    set pi [expr {acos(-1)}]
    set time {}
    set ckd {}
    set q {}
    set vin {}
    set points [expr {$cycles * 50}]
    for {set i 0} {$i <= $points} {incr i} {
        set t [expr {$i * $period / 50}]
        lappend time $t
        lappend ckd [expr {0.3 * sin(2 * $pi * ($t - 10e-12) / $period)}]
        set phase [expr {($t - 10e-12) / $period}]
        set cycle [expr {int(floor($phase))}]
        set decision [expr {$cycle >= 4 ? 1 : -1}]
        set fraction [expr {$phase - $cycle}]
        lappend q [expr {($fraction < 0.5 ? -1 : 1) * $decision * $q_scale}]
        lappend vin [expr {1e-3 * ($t / $period)}]
    }
    return [dict create time $time ckd $ckd q $q vin $vin]
}
set records [blocks::decision_record [table $period 10] $period 0]
set inputs [lmap {input output} $records {set input}]
set decisions [lmap {input output} $records {expr {$output > 0}}]
check record_count {[llength $decisions] == 10}
check record_decisions {$decisions eq {0 0 0 0 1 1 1 1 1 1}}
check record_inputs {[near [lindex $inputs 0] 0.16e-3 1e-6] && [near [lindex $inputs 9] 9.16e-3 1e-6]}
set late [blocks::decision_record [table $period 10] $period 300e-12]
check record_start {[llength $late] == 2 * 5}
check record_outputs {[near [lindex $records 1] -0.1 1e-9] && [near [lindex $records end] 0.1 1e-9]}
fails record_dead_output {blocks::decision_record [table $period 10 0.01] $period 0}
fails record_no_column {blocks::decision_record [dict remove [table $period 10] q] $period 0}
fails record_garbled_table {measure::read_table [cases band_garbled.txt]}

# START FROM NODE VOLTAGES

set deck "* title\n.subckt inner a b\nrin a b 1k\n.ends inner\nxfe rxp eqp inner\nvsrc rxp 0 1\n"
append deck ".options noopiter\n.nodeset v(xfe.xq1.t)=0\n.nodeset v(s1p)=1\n.control\nac lin 2 1 2\n.endc\n.end\n"
set nodes [dict create 0 0.0 eqp 1.25 rxp 1.5 boardp 0.2 xfe.n1 0.75 xfe.xq1.t 0.5 xother.n1 0.1]
set ::env(SIGNOFF_TEMP) 27
set started [blocks::op_start $deck $nodes]
check op_start_own_nodes {[regexp -all -line {^\.nodeset } $started] == 4}
check op_start_values {[string match "*.nodeset v(eqp)=1.25\n*" $started] && [string match "*.nodeset v(xfe.n1)=0.75\n*" $started]}
check op_start_drops_plain {![string match "*v(s1p)*" $started] && ![string match "*boardp*" $started]
    && ![string match "*xother*" $started] && ![string match "*v(xfe.xq1.t)=0\n*" $started]}
check op_start_keeps_noopiter {[string match "*.options noopiter*" $started]}
check op_start_cold_no_off {![string match "*off = 1*" $started]}
set ::env(SIGNOFF_TEMP) 100
set hot [blocks::op_start $deck $nodes]
check op_start_hot_off {[string match "*.control\nalter q.xfe.xq1.qnpn13g2 off = 1\nac lin*" $hot]}
fails op_start_no_control {blocks::op_start "* title\nxfe rxp eqp inner\n.end\n" $nodes}

# COST LOG

set spice::workdir [file join [pwd] build test_band_cost]
file delete -force $spice::workdir
file mkdir $spice::workdir
blocks::charge ac_code0 20.5
blocks::charge slicer 100
blocks::charge ac_code0 1.25
set costs [blocks::costs]
check cost_names {[dict keys $costs] eq {ac_code0 slicer}}
check cost_sum {[near [dict get $costs ac_code0] 21.75 1e-9] && [near [dict get $costs slicer] 100 1e-9]}
set before [spice::children_cpu]
exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}
check cost_child_cpu {[spice::children_cpu] > $before}
set fd [open [file join $spice::workdir cost.log] a]
puts $fd "slicer ten"
close $fd
fails cost_garbled {blocks::costs}

# DECK NAMES
set names [blocks::deck_names "* title\nx1 a b sub\nr1 a c 1k\n.subckt sub p q\nx2 p q r\n.ends\n.end\n" x]
check names_instances {[lsort [dict keys $names]] eq {a b sub x1}}
set names [blocks::deck_names "* title\nx1 a b sub\nr1 a c 1k\n.end\n"]
check names_elements {[lsort [dict keys $names]] eq {1k a b c r1 sub x1}}
file delete -force $spice::workdir

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
