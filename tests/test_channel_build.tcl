#!/usr/bin/env tclsh
# Rebuilds the channel model from its generator and checks it against its S-parameters.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PYTHON)]} {
    puts "FAIL channel_python_set"
    exit 1
}
set python $env(PYTHON)
set out [file join build channel]
file mkdir $out

set failures 0
proc result {name ok} {
    puts [expr {$ok ? "PASS" : "FAIL"}]\ $name
    if {!$ok} {
        incr ::failures
    }
}

set built [expr {![catch {exec $python channel/channel.py --model $out/channel.sp \
        --plot $out/channel_loss.png --touchstone $out/channel.s4p 2>@1} log]}]
puts $log
result channel_generator_runs $built

proc same {a b} {
    if {![file exists $a] || ![file exists $b]} {
        return 0
    }
    set fa [open $a rb]
    set fb [open $b rb]
    set same [expr {[read $fa] eq [read $fb]}]
    close $fa
    close $fb
    return $same
}
result channel_model_as_committed [same $out/channel.sp bench/parts/channel.sp]
result channel_plot_as_committed [same $out/channel_loss.png doc/channel_loss.png]

set checked [expr {![catch {exec $python channel/check.py --model bench/parts/channel.sp \
        --sparameters $out/channel.s4p 2>@1} log]}]
puts $log
result channel_pulse_within_2pct $checked

exit [expr {$failures > 0}]
