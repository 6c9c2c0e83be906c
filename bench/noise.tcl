#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib slice.tcl]

# Noise at each summer's output, from 10 MHz to 32 GHz at the top CTLE code, referred to
# the slicer input by the summer's gain at 100 MHz. The pads see a 50 ohm source per
# side behind the board capacitors. Thresholds sit near the three sub-eye centres.
set workdir [slice::setup noise [expr {[lsearch $argv --standin] >= 0}]]
set circuit [slice::circuit [lmap code {44 128 212} {slice::decode $code}] 3]
append circuit "vinp srcp 0 dc 0 ac 0.5\nvinn srcn 0 dc 0 ac -0.5\n"
append circuit "rsrcp srcp boardp 50\nrsrcn srcn boardn 50\n"
append circuit "cboardp boardp rxp $parts::coupling\ncboardn boardn rxn $parts::coupling\n"
append circuit "cpadp rxp 0 $parts::pad\ncpadn rxn 0 $parts::pad\n"
append circuit [parts::clock_stopped ckp ckn]
append circuit [parts::deserialiser_loads [slice::lines] ck4]

# The ac and noise analyses cannot hold an .ic, so their operating points start from
# the node voltages of the settled slice, thermal nodes included. Gmin stepping holds
# them until its first step converges; a direct Newton pass would start every junction
# afresh and fail at 100 C.
lassign [slice::settle noise_settle $circuit 400p] nodes op_cpu
set nodesets ".options noopiter\n"
dict for {node value} $nodes {
    if {$node ne "0"} {
        append nodesets ".nodeset v($node)=$value\n"
    }
}

# Totals go through shell variables, because each analysis starts a plot of its own.
set control ".control\nac dec 20 10meg 32g\n"
foreach slicer {0 1 2} {
    append control "let gain = mag((v(xdut.xs$slicer.dp) - v(xdut.xs$slicer.dn)) / (v(xdut.eqp) - v(xdut.eqn)))\n"
    append control "meas ac summer_gain$slicer find gain at=100meg\n"
    append control "set gain$slicer = \"\$&summer_gain$slicer\"\n"
}
foreach slicer {0 1 2} {
    append control "noise v(xdut.xs$slicer.dp, xdut.xs$slicer.dn) vinp dec 20 10meg 32g\n"
    append control "print onoise_total\n"
}
append control ".endc\n.end\n"
set log [spice::run noise [slice::deck "islenta noise" "$circuit$nodesets" $control]]

set gains [regexp -all -inline -line {^summer_gain\d\s*=\s*(\S+)} $log]
set totals [regexp -all -inline -line {^onoise_total\s*=\s*(\S+)} $log]
if {[llength $gains] != 6 || [llength $totals] != 6} {
    puts stderr "noise: expected three gains and three totals in the log"
    exit 1
}
set worst 0.0
foreach slicer {0 1 2} {
    set gain [lindex $gains [expr {2 * $slicer + 1}]]
    set total [lindex $totals [expr {2 * $slicer + 1}]]
    set input [expr {1e3 * $total / $gain}]
    puts "summer_gain$slicer = [format %.4f $gain]"
    puts "output_mv_rms$slicer = [format %.4f [expr {1e3 * $total}]]"
    puts "input_mv_rms$slicer = [format %.4f $input]"
    set worst [expr {max($worst, $input)}]
}
puts "input_mv_rms = [format %.4f $worst]"
puts "settle_op_cpu_s = [format %.1f $op_cpu]"
