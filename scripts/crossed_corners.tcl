#!/usr/bin/env tclsh
# Usage: tclsh scripts/crossed_corners.tcl OUT.toml
#
# Writes a configuration, outside the repository's signoff folder, that includes
# signoff/islenta.toml and adds the clock-path and energy benches and every crossing of MOS process
# (the npn13G2 following it) with the passives, temperature and supplies that the
# specification allows. It prints the corner names, joined by commas, for --corner.

set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: crossed_corners.tcl OUT.toml"
    exit 2
}
file mkdir [file dirname $out]

set fd [open $out w]
puts $fd "include = \"signoff/islenta.toml\""
puts $fd "name = \"crossed\""
puts $fd ""
puts $fd "\[\[bench\]\]"
puts $fd "name = \"clock_path\""
puts $fd "command = \"tclsh bench/clock_path.tcl\""
puts $fd "cell = \[\"bias\", \"clk_rx\", \"slicer_ff\", \"cml_latch\", \"cml_latch_bare\", \"cml2cmos\", \"ck4_drv\"\]"
puts $fd ""
puts $fd "\[\[bench\]\]"
puts $fd "name = \"energy\""
puts $fd "command = \"tclsh bench/energy.tcl\""
puts $fd "cell = \[\"rx_term\", \"ctle\", \"thr_adder\", \"thr_dac\", \"thr_dac_cell\", \"slicer_ff\", \"cml_latch\", \"cml_latch_bare\", \"clk_rx\", \"cml2cmos\", \"ck4_drv\", \"bias\", \"lvl_up\"\]"

# CROSSINGS
set names {}
foreach {process hbt} {ss wcs tt typ ff bcs} {
    foreach passives {wcs bcs} {
        foreach {heat temp} {cold 0 hot 100} {
            foreach {supply vdd vdd_cmos} {low 2.375 1.14 high 2.625 1.26} {
                set name ${process}_${passives}_${heat}_${supply}
                lappend names $name
                puts $fd ""
                puts $fd "\[\[corner\]\]"
                puts $fd "name = \"$name\""
                puts $fd "process = \"$process\""
                puts $fd "vdd = $vdd"
                puts $fd "temp = $temp"
                puts $fd "res = \"$passives\""
                puts $fd "cap = \"$passives\""
                if {$hbt ne "typ"} {
                    puts $fd "hbt = \"$hbt\""
                }
                puts $fd "params = {vdd_cmos = $vdd_cmos}"
            }
        }
    }
}
close $fd
puts [join $names ,]
