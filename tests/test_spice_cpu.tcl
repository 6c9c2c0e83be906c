#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib spice.tcl]
source [file join $here lib check.tcl]
set work [file join $here .. build tests spice_cpu]
file mkdir $work

# KNOWN ANSWER
# Fields 16 and 17 after a command name that holds spaces and a parenthesis, at the
# machine's tick rate.
set ticks [exec getconf CLK_TCK]
set stat [file join $work stat]
spice::write_file $stat "4242 (tcl sh) x) S 1 4242 4242 0 -1 4194304 100 200 0 0 7 3 [expr {5 * $ticks}] [expr {2 * $ticks}] 20 0 1 0\n"
check children_cpu_fields {abs([spice::children_cpu $stat] - 7.0) < 1e-9}
set garbled [file join $work garbled]
spice::write_file $garbled "4242 (tclsh) S 1 4242 4242 0 -1 4194304 100 200 0 0 7 3 five 2\n"
fails children_cpu_garbled {spice::children_cpu $garbled}
spice::write_file $garbled "4242 (tclsh) S 1 4242\n"
fails children_cpu_short {spice::children_cpu $garbled}

# A REAPED CHILD
# A child that counts to 5 million, about 0.25 CPU s, adds at least 0.1 s to this
# process's count, however loaded the machine is.
set before [spice::children_cpu]
exec tclsh << {proc spin {} {for {set i 0} {$i < 5000000} {incr i} {}}; spin}
check children_cpu_child {[spice::children_cpu] - $before >= 0.1}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
