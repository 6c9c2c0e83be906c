namespace eval parts {
    variable ui 62.5e-12
    variable edge 12e-12           ;# transmitter and clock edges, 0 to 100%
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
# (level -3 to 3) starts at boundary k and ramps over one edge time; before the
# first boundary the output idles at zero.
proc parts::tx_points {symbols boundaries side} {
    variable edge
    variable swing
    # open circuit is twice the matched swing, shared by two sides over 3 levels
    set scale [expr {$side * $swing / 6.0}]
    set points [list 0 0]
    set previous 0.0
    foreach level $symbols t $boundaries {
        set value [expr {$level * $scale}]
        lappend points [format %.4e $t] [format %.5f $previous]
        lappend points [format %.4e [expr {$t + $edge}]] [format %.5f $value]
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
proc parts::link {symbols boundaries rxp rxn} {
    variable pad
    variable coupling
    set text "* transmitter: 50 ohm per side, 150 fF pad, 100 nF board coupling\n"
    append text "vtxp txsp 0 [pwl [tx_points $symbols $boundaries 1]]\n"
    append text "vtxn txsn 0 [pwl [tx_points $symbols $boundaries -1]]\n"
    append text "rtxp txsp txp 50\nrtxn txsn txn 50\n"
    append text "ctxpadp txp 0 $pad\nctxpadn txn 0 $pad\n"
    append text "cbrdp txp chp $coupling\ncbrdn txn chn $coupling\n"
    append text "xchannel chp chn $rxp $rxn channel\n"
    append text "crxpadp $rxp 0 $pad\ncrxpadn $rxn 0 $pad\n"
    return $text
}

# CLOCK

# 16 GHz clock with real edges, 50 ohm per side. It starts from zero, so the board
# capacitors charge to the mean; the first rising edge is centred on delay.
proc parts::clock {ckp ckn delay} {
    variable ui
    variable edge
    variable clock_swing
    variable pad
    variable coupling
    set high [expr {$clock_swing / 2.0}]
    set half [expr {$edge / 2.0}]
    if {$delay < $edge} {
        set delay [expr {$delay + $ui}]
    }
    set points [list 0 0 [expr {$delay}] 0]
    foreach {t v} [list $half $high [expr {$ui / 2 - $half}] $high [expr {$ui / 2 + $half}] -$high \
            [expr {$ui - $half}] -$high [expr {$ui + $half}] $high] {
        lappend points [format %.4e [expr {$delay + $t}]] $v
    }
    set repeat [format %.4e [expr {$delay + $half}]]
    set text "* bench clock: 50 ohm per side, 150 fF pad, 100 nF board coupling\n"
    set negative {}
    foreach {t v} $points {
        lappend negative $t [expr {-$v}]
    }
    append text "vckp cksp 0 pwl($points) r=$repeat\n"
    append text "vckn cksn 0 pwl($negative) r=$repeat\n"
    append text "rckp cksp ckbp 50\nrckn cksn ckbn 50\n"
    append text "cckpadp ckbp 0 $pad\ncckpadn ckbn 0 $pad\n"
    append text "cckp ckbp $ckp $coupling\ncckn ckbn $ckn $coupling\n"
    append text "cckrxpadp $ckp 0 $pad\ncckrxpadn $ckn 0 $pad\n"
    return $text
}

# The clock input stopped high: its source idle behind the board capacitors, and a
# differential current that holds the pads 300 mV apart, so no latch rests at balance
# and the dividers do not free-run.
proc parts::clock_stopped {ckp ckn} {
    variable pad
    variable coupling
    set text "* bench clock, stopped: 50 ohm per side, 150 fF pad, 100 nF board coupling\n"
    append text "rckp ckbp 0 50\nrckn ckbn 0 50\niheld $ckn $ckp dc 3m\n"
    append text "cckpadp ckbp 0 $pad\ncckpadn ckbn 0 $pad\n"
    append text "cckp ckbp $ckp $coupling\ncckn ckbn $ckn $coupling\n"
    append text "cckrxpadp $ckp 0 $pad\ncckrxpadn $ckn 0 $pad\n"
    return $text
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
