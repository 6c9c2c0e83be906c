yosys -import

set build $::env(BUILD)

# READING
read_slang -DSYNTHESIS {*}$::env(RTL) --top islenta_logic
hierarchy -check -top islenta_logic

# GENERIC CELLS
synth -top islenta_logic
check -assert
select -assert-none {t:$_DLATCH*} {t:$_SR_*} {t:$dlatch*} {t:$adlatch*} {t:$sr}
tee -q -o $build/synth_stat.txt stat

# CELL COUNT
set fd [open $build/synth_stat.txt]
set stat [read $fd]
close $fd
if {![regexp -line {^\s+(\d+) cells$} $stat -> cells]} {
    error "synth.tcl: no cell count in $build/synth_stat.txt"
}
puts "cells = $cells"

# LONGEST PATH
flatten
tee -q -o $build/synth_ltp.txt ltp -noff
set fd [open $build/synth_ltp.txt]
set ltp [read $fd]
close $fd
if {![regexp {Longest topological path in \S+ \(length=(\d+)\)} $ltp -> levels]} {
    error "synth.tcl: no longest path in $build/synth_ltp.txt"
}
puts "longest_path = $levels"
