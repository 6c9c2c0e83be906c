#!/usr/bin/env tclsh
foreach library {slice energy} {
    source [file join [file dirname [file normalize [info script]]] lib $library.tcl]
}

# The slice at rest with the clock stopped, at the lane's typical codes and CTLE code 2.
# Every instance of the SPICE levels draws vcc and vdd through its own 0 V meter, so the
# current of each leaf block is read where it enters the block's supply pin. A current
# that one block sources into another (the bias's idac and tail references) counts in
# the block whose supply pin delivers it.
set workdir [slice::setup energy [expr {[lsearch $argv --standin] >= 0}]]
set settle 2e-9
set level_cells {rx_slice slicer demux2 div2}

# METERS
set metered {}
set meters {}
foreach level $slice::levels {
    lassign [energy::meter_levels [spice::read_file $level]] text found
    set copy [file join $workdir [file tail $level]]
    spice::write_file $copy $text
    lappend metered $copy
    lappend meters {*}$found
}
set slice::levels $metered

set leaves [energy::leaf_paths $meters rx_slice .xdut "" $level_cells]
if {![llength $leaves]} {
    error "energy: no metered leaf in rx_slice"
}

# OPERATING POINT
set codes [lmap code {61 127 192} {slice::decode $code}]
set circuit [slice::circuit $codes 2]
append circuit [parts::link {} {} rxp rxn]
append circuit [parts::clock_stopped ckp ckn]
append circuit [parts::deserialiser_loads [slice::lines] ck4]
set extra "let last = length(time) - 1\n"
set index 0
foreach leaf $leaves {
    lassign $leaf path
    append extra "let meter$index = i($path)\[last\]\necho \"meter $index \$&meter$index\"\n"
    incr index
}
append extra "let supply_vcc = -i(vvcc)\[last\]\necho \"meter vcc \$&supply_vcc\"\n"
append extra "let supply_vdd = -i(vvdd)\[last\]\necho \"meter vdd \$&supply_vdd\"\n"
set log [slice::simulate energy $circuit ".control\ntran $settle $settle 0 3p\nrusage all\n$extra.endc\n.end\n"]

# SUPPLY CURRENT BY BLOCK
set read [energy::readings $log]
set blocks [energy::blocks $leaves $read]
foreach supply {vcc vdd} {
    if {![dict exists $read $supply]} {
        error "energy: no reading of the $supply supply"
    }
}

set vcc $slice::vcc
set vdd $slice::vdd_cmos
set sum_vcc 0.0
set sum_vdd 0.0
puts [format "%-20s %10s %10s %10s" block vcc_ma vdd_ma mw]
foreach block [lsort [dict keys $blocks]] {
    set i_vcc [dict get $blocks $block vcc]
    set i_vdd [dict get $blocks $block vdd]
    set sum_vcc [expr {$sum_vcc + $i_vcc}]
    set sum_vdd [expr {$sum_vdd + $i_vdd}]
    puts [format "%-20s %10.3f %10.3f %10.2f" $block [expr {$i_vcc * 1e3}] [expr {$i_vdd * 1e3}] \
            [expr {($i_vcc * $vcc + $i_vdd * $vdd) * 1e3}]]
}
set total_vcc [dict get $read vcc]
set total_vdd [dict get $read vdd]
puts "vcc_ma = [format %.3f [expr {$total_vcc * 1e3}]]"
puts "vdd_ma = [format %.3f [expr {$total_vdd * 1e3}]]"
puts "power_mw = [format %.2f [expr {($total_vcc * $vcc + $total_vdd * $vdd) * 1e3}]]"
puts "energy_pj_per_bit = [format %.3f [expr {($total_vcc * $vcc + $total_vdd * $vdd) / 32e9 * 1e12}]]"
puts "unmetered_vcc_ma = [format %.3f [expr {($total_vcc - $sum_vcc) * 1e3}]]"
puts "unmetered_vdd_ma = [format %.3f [expr {($total_vdd - $sum_vdd) * 1e3}]]"
puts "op_cpu_s = [format %.1f [dict get [measure::rusage $log] op]]"
