#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. bench lib energy.tcl]
source [file join [file dirname [file normalize [info script]]] lib check.tcl]

set levels {rx_slice slicer}
set text {.subckt slicer inp inn vtail vcc vdd gnd
xdac inp inn
+ idac vcc vdd gnd thr_dac
xff inp inn vtail vcc gnd slicer_ff nt=4
.ends slicer
.subckt rx_slice rxp rxn vcc vdd gnd
xbias vtail idac vcc vdd gnd bias
xs0 rxp rxn vtail vcc vdd gnd slicer
xl1_0 a b vtail vcc gnd demux2 nt=12
.ends rx_slice
}

# METERS
lassign [energy::meter_levels $text] metered meters
check meter_count {[llength $meters] == 8}
check meter_continuation {[string first "xdac inp inn idac vcc_xdac vdd_xdac gnd thr_dac" $metered] >= 0}
check meter_source {[string first "vm_xdac_vcc vcc vcc_xdac 0" $metered] >= 0}
check meter_parameter_kept {[string first "xff inp inn vtail vcc_xff gnd slicer_ff nt=4" $metered] >= 0}
check meter_entry {[lindex $meters 0] eq {slicer xdac thr_dac vcc vm_xdac_vcc}}

set leaves [energy::leaf_paths $meters rx_slice .xdut "" $levels]
set paths [lmap leaf $leaves {lindex $leaf 0}]
check leaf_paths {$paths eq {v.xdut.vm_xbias_vcc v.xdut.vm_xbias_vdd v.xdut.xs0.vm_xdac_vcc v.xdut.xs0.vm_xdac_vdd v.xdut.xs0.vm_xff_vcc v.xdut.vm_xl1_0_vcc}}
check leaf_top {[lindex $leaves 2 1] eq "xs0" && [lindex $leaves 5 1] eq "xl1_0"}

# BLOCKS
check block_slicer_leaf {[energy::block_name xs1 thr_adder] eq "thr_adder"}
check block_level_one {[energy::block_name xl1_2 demux2] eq "demux2, level one"}
check block_level_two {[energy::block_name xl2b_0 demux2] eq "demux2, level two"}
check block_divider {[energy::block_name xdiv4 div2] eq "div2, 4 GHz"}

# known currents: bias 1 mA and 0.2 mA, DAC 3 mA and 0.5 mA, flip-flop 12 mA, latches 6 mA
set log "meter 0 1e-3\nmeter 1 2e-4\nmeter 2 3e-3\nmeter 3 5e-4\nmeter 4 1.2e-2\nmeter 5 6e-3\nmeter vcc 2.2e-2\n"
set blocks [energy::blocks $leaves [energy::readings $log]]
check blocks_bias {abs([dict get $blocks bias vcc] - 1e-3) < 1e-12 && abs([dict get $blocks bias vdd] - 2e-4) < 1e-12}
check blocks_dac {abs([dict get $blocks thr_dac vcc] - 3e-3) < 1e-12 && abs([dict get $blocks thr_dac vdd] - 5e-4) < 1e-12}
check blocks_flip_flop {abs([dict get $blocks slicer_ff vcc] - 1.2e-2) < 1e-12 && [dict get $blocks slicer_ff vdd] == 0.0}
check blocks_level_one {abs([dict get $blocks "demux2, level one" vcc] - 6e-3) < 1e-12}
check readings_supply {[dict get [energy::readings $log] vcc] == 2.2e-2}

# a second instance of a block adds to it
set twice [list {*}$leaves [list v.xdut.vm_xl1_1_vcc xl1_1 demux2 vcc]]
set blocks [energy::blocks $twice [energy::readings "$log\nmeter 6 4e-3\n"]]
check blocks_sum {abs([dict get $blocks "demux2, level one" vcc] - 1e-2) < 1e-12}

# missing and garbled readings
fails readings_garbled {energy::readings "meter 0 nan\n"}
fails readings_twice {energy::readings "meter 0 1e-3\nmeter 0 2e-3\n"}
fails blocks_missing {energy::blocks $leaves [energy::readings "meter 0 1e-3\n"]}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
