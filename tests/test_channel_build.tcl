#!/usr/bin/env tclsh
# Rebuilds the channel model from its generator and checks it against its S-parameters.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PYTHON)]} {
    puts "FAIL channel_python_set"
    puts "0 passed, 1 failed"
    exit 1
}
set python $env(PYTHON)
set out [file join build channel]
file mkdir $out

set passes 0
set failures 0
proc result {name ok} {
    puts [expr {$ok ? "PASS" : "FAIL"}]\ $name
    incr [expr {$ok ? "::passes" : "::failures"}]
}

set built [expr {![catch {exec $python channel/channel.py --model $out/channel.sp \
        --plot $out/channel_loss.png --touchstone $out/channel.s4p 2>@1} log]}]
puts $log
result channel_generator_runs $built

# A fresh fit is compared with the committed one by its response, never by its bytes.
set same [expr {![catch {exec $python channel/check.py --model $out/channel.sp \
        --against bench/parts/channel.sp 2>@1} log]}]
puts $log
result channel_model_as_committed $same
set same [expr {![catch {exec $python channel/check.py --plot $out/channel_loss.png \
        --plot-against doc/channel_loss.png 2>@1} log]}]
puts $log
result channel_plot_as_committed $same

set checked [expr {![catch {exec $python channel/check.py --model bench/parts/channel.sp \
        --sparameters $out/channel.s4p 2>@1} log]}]
puts $log
result channel_pulse_within_2pct $checked

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
