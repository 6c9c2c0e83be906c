namespace eval parts {
    variable ui 62.5e-12
    variable edge 12e-12           ;# clock edges, 0 to 100%
    variable tx_edge 12e-12        ;# transmitter edges, 0 to 100%
    variable swing 0.8             ;# transmitter, differential peak to peak into a matched load
    variable clock_swing 0.6       ;# bench clock, differential peak to peak into a matched load
    variable pad 150e-15
    variable coupling 100e-9

    # Deserialiser inputs. A line drives the D pin of sg13g2_dfrbpq_1 (1.42 fF in the
    # kit's typical Liberty) and 50 um of wire; ck4 drives the A pin of one
    # sg13g2_buf_8 (8.57 fF) in each of the twelve deserialisers and 80 fF of wire.
    variable line_load 11.4e-15
    variable clock_load 183e-15
}

# TRANSMITTER

# PWL points of one side of the transmitter's open-circuit voltage. Symbol k
# (level -3 to 3) starts at boundary k and ramps over one edge time. Before the first
# boundary the output rests at the idle level, so the board capacitors charge to it.
# Times carry seven significant digits, because rounded breakpoints a few fs apart
# stopped runs with "timestep too small".
proc parts::tx_points {symbols boundaries side {idle 0.0}} {
    variable tx_edge
    variable swing
    # open circuit is twice the matched swing, shared by two sides over 3 levels
    set scale [expr {$side * $swing / 6.0}]
    if {[llength $symbols] != [llength $boundaries]} {
        error "parts: [llength $symbols] symbols on [llength $boundaries] boundaries"
    }
    set previous [expr {$idle * $scale}]
    set points [list 0 [format %.6f $previous]]
    set last [expr {-$tx_edge}]
    foreach level $symbols t $boundaries {
        if {$level ni {-3 -1 1 3}} {
            error "parts: '$level' is not a PAM4 level"
        }
        if {!($t > $last + $tx_edge)} {
            error "parts: boundary $t s comes within an edge of the one before"
        }
        set last $t
        set value [expr {$level * $scale}]
        lappend points [format %.7g $t] [format %.6f $previous]
        lappend points [format %.7g [expr {$t + $tx_edge}]] [format %.6f $value]
        set previous $value
    }
    return $points
}

proc parts::boundaries {count start {period ""}} {
    variable ui
    if {$period eq ""} {
        set period $ui
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$start + $k * $period}]
    }
    return $result
}

proc parts::pwl {points} {
    set text "pwl("
    set n 0
    foreach {t v} $points {
        if {$n % 4 == 0} {
            append text "\n+ "
        }
        append text "$t $v "
        incr n
    }
    append text ")"
    return $text
}

# Bench transmitter, channel and pads up to the receiver's pad nodes.
proc parts::link {symbols boundaries rxp rxn {idle 0.0}} {
    set text "* transmitter: 50 ohm per side, 150 fF pad, 100 nF board coupling\n"
    append text "vtxp txsp 0 [pwl [tx_points $symbols $boundaries 1 $idle]]\n"
    append text "vtxn txsn 0 [pwl [tx_points $symbols $boundaries -1 $idle]]\n"
    append text [link_network $rxp $rxn]
    return $text
}

# Everything of the link after the transmitter's sources txsp and txsn.
proc parts::link_network {rxp rxn} {
    variable pad
    variable coupling
    set text "rtxp txsp txp 50\nrtxn txsn txn 50\n"
    append text "ctxpadp txp 0 $pad\nctxpadn txn 0 $pad\n"
    append text "cbrdp txp chp $coupling\ncbrdn txn chn $coupling\n"
    append text "xchannel chp chn $rxp $rxn channel\n"
    append text "crxpadp $rxp 0 $pad\ncrxpadn $rxn 0 $pad\n"
    return $text
}

# CLOCK

# 16 GHz clock through 50 ohm per side, its first rising crossing at delay (at least one
# edge time). The sine shape is a 12 ps trapezoid's Fourier series up to the third
# harmonic (the fifth is 1% of the fundamental), so the time step control sees no
# breakpoints. The pwl shape is the trapezoid itself, whose four vertices a period hold
# the time steps under 1 ps. Both rest at zero until the first edge, so the board
# capacitors charge to the clock's mean.
proc parts::clock {ckp ckn delay {shape sine}} {
    variable ui
    variable edge
    variable clock_swing
    if {$delay < $edge} {
        set delay [expr {$delay + $ui}]
    }
    set high [expr {$clock_swing / 2.0}]
    set text "* bench clock ($shape): 50 ohm per side, 150 fF pad, 100 nF board coupling\n"
    switch -- $shape {
        sine {
            set pi [expr {acos(-1)}]
            foreach side {p n} sign {1 -1} {
                set node 0
                foreach harmonic {1 3} {
                    set x [expr {$pi * $harmonic * $edge / $ui}]
                    set amplitude [expr {$sign * $high * 4 / ($pi * $harmonic) * sin($x) / $x}]
                    set next [expr {$harmonic == 3 ? "cks$side" : "cks${side}_$harmonic"}]
                    append text "vck${side}_$harmonic $next $node sin(0 [format %.6f $amplitude]\
                            [format %.7g [expr {$harmonic / $ui}]] [format %.7g $delay] 0 0)\n"
                    set node $next
                }
            }
        }
        pwl {
            set half [expr {$edge / 2.0}]
            set points [list 0 0 [format %.7g $delay] 0]
            foreach {t v} [list $half $high [expr {$ui / 2 - $half}] $high [expr {$ui / 2 + $half}] -$high \
                    [expr {$ui - $half}] -$high [expr {$ui + $half}] $high] {
                lappend points [format %.7g [expr {$delay + $t}]] $v
            }
            set negative {}
            foreach {t v} $points {
                lappend negative $t [expr {-$v}]
            }
            set repeat [format %.7g [expr {$delay + $half}]]
            append text "vckp cksp 0 pwl($points) r=$repeat\n"
            append text "vckn cksn 0 pwl($negative) r=$repeat\n"
        }
        default {
            error "parts: clock shape '$shape' is not sine or pwl"
        }
    }
    append text [clock_network $ckp $ckn]
    return $text
}

proc parts::clock_network {ckp ckn} {
    variable pad
    variable coupling
    set text "rckp cksp ckbp 50\nrckn cksn ckbn 50\n"
    append text "cckpadp ckbp 0 $pad\ncckpadn ckbn 0 $pad\n"
    append text "cckp ckbp $ckp $coupling\ncckn ckbn $ckn $coupling\n"
    append text "cckrxpadp $ckp 0 $pad\ncckrxpadn $ckn 0 $pad\n"
    return $text
}

# The clock input stopped: its source idle behind the board capacitors, and a
# differential current that holds the pads about 300 mV apart, so no latch rests at
# balance and the dividers do not free-run. A positive current holds ckp high.
proc parts::clock_stopped {ckp ckn {held "dc 3m"}} {
    variable pad
    variable coupling
    set text "* bench clock, stopped: 50 ohm per side, 150 fF pad, 100 nF board coupling\n"
    append text "rckp ckbp 0 50\nrckn ckbn 0 50\niheld $ckn $ckp $held\n"
    append text "cckpadp ckbp 0 $pad\ncckpadn ckbn 0 $pad\n"
    append text "cckp ckbp $ckp $coupling\ncckn ckbn $ckn $coupling\n"
    append text "cckrxpadp $ckp 0 $pad\ncckrxpadn $ckn 0 $pad\n"
    return $text
}

# HELD LEVELS

# PWL current through values, the first at the operating point, each later one reached
# by a ramp that starts at its time.
proc parts::steps {values times ramp} {
    if {[llength $values] != [llength $times] || ![llength $values]} {
        error "parts: [llength $values] values for [llength $times] times"
    }
    set points [list 0 [format %.6g [lindex $values 0]]]
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] t [lrange $times 1 end] {
        if {$t > 0} {
            lappend points [format %.7g $t] [format %.6g $previous]
        }
        lappend points [format %.7g [expr {$t + $ramp}]] [format %.6g $value]
        set previous $value
    }
    return "pwl($points)"
}

# The bench clock held in one phase after another (+1 holds ckp high). The couplings keep
# the operating point's charge through the run, so each step sees the bench's 50 ohm per
# side through them beside the termination, and the matched clock level in current
# (6 mA) moves the pads by 0.3 V. From rest, each phase is that level. With stopped, the
# first phase is the stopped clock's 3 mA at the operating point, which sees only the
# termination, and each later phase is reached by a step of twice the level (12 mA).
proc parts::clock_held {ckp ckn phases times ramp {stopped 0}} {
    variable clock_swing
    if {$stopped} {
        set first [lindex $phases 0]
        set values [lmap phase $phases {expr {$first * 3e-3 + ($phase - $first) * $clock_swing / 100.0}}]
    } else {
        set values [list 0 {*}[lmap phase $phases {expr {$phase * $clock_swing / 100.0}}]]
        set times [list 0 {*}$times]
    }
    return [clock_stopped $ckp $ckn [steps $values $times $ramp]]
}

# The receiver input held at transmitter levels (-3 to 3) at the pads, from rest at the
# operating point. As for the clock, the current sees the transmitter's 50 ohm per side
# through the couplings, so the pads reach the level of a matched transmitter.
proc parts::input_held {rxp rxn levels times ramp} {
    variable swing
    set values [list 0 {*}[lmap level $levels {expr {$level * $swing / 300.0}}]]
    set times [list 0 {*}$times]
    return "* input held at the pads\niinput $rxn $rxp [steps $values $times $ramp]\n"
}

# CAPTURE LOADS

proc parts::deserialiser_loads {lines clock} {
    variable line_load
    variable clock_load
    set text "* deserialiser inputs\n"
    foreach line $lines {
        append text "cload_$line $line 0 $line_load\n"
    }
    append text "cload_$clock $clock 0 $clock_load\n"
    return $text
}
