namespace eval measure {
    variable levels {-3 -1 1 3}
}

# READING

# An ngspice wrdata table written with wr_singlescale and wr_vecnames: a header of
# names, then one row of numbers per time point. Returns a dict of columns.
proc measure::read_table {file} {
    if {![file exists $file]} {
        error "measure: no file $file"
    }
    set fd [open $file]
    set text [read $fd]
    close $fd
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $file holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "measure: $file has no header line starting with time"
    }
    set columns [llength $names]
    foreach name $names {
        set data($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "measure: $file line $row has [llength $values] values, not $columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "measure: $file line $row: '$value' is not a number"
            }
            lappend data($name) $value
        }
    }
    set table {}
    foreach name $names {
        dict set table $name $data($name)
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name"
    }
    return [dict get $table $name]
}

# WAVEFORMS

# Value of a waveform at time t, by linear interpolation; time must rise.
proc measure::value_at {time values t} {
    set last [expr {[llength $time] - 1}]
    if {$last < 0 || [llength $values] != $last + 1} {
        error "measure: a waveform of [llength $time] times and [llength $values] values"
    }
    if {$t < [lindex $time 0] || $t > [lindex $time $last]} {
        error "measure: time $t lies outside the waveform"
    }
    set i [lsearch -sorted -real -bisect $time $t]
    if {$i >= $last} {
        return [lindex $values $last]
    }
    set t0 [lindex $time $i]
    set t1 [lindex $time [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which a waveform crosses level: direction rise, fall or both.
proc measure::crossings {time values level {direction both}} {
    if {$direction ni {rise fall both}} {
        error "measure: direction $direction is not rise, fall or both"
    }
    set result {}
    set t0 [lindex $time 0]
    set v0 [expr {[lindex $values 0] - $level}]
    foreach t1 [lrange $time 1 end] v [lrange $values 1 end] {
        set v1 [expr {$v - $level}]
        if {$v0 < 0 && $v1 >= 0 && $direction ne "fall"} {
            lappend result [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
        } elseif {$v0 >= 0 && $v1 < 0 && $direction ne "rise"} {
            lappend result [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# PRBS7 AND PAM4

# PRBS7, x^7 + x^6 + 1, from a non-zero seed; bits as 0 and 1.
proc measure::prbs7 {count {seed 127}} {
    if {($seed & 127) == 0} {
        error "measure: a PRBS7 seed must not be zero"
    }
    set state [expr {$seed & 127}]
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 127}]
        lappend bits $bit
    }
    return $bits
}

# Gray-coded PAM4, two bits a symbol, MSB first: 00 -3, 01 -1, 11 +1, 10 +3.
proc measure::pam4 {bits} {
    if {[llength $bits] % 2} {
        error "measure: PAM4 needs an even number of bits"
    }
    set symbols {}
    foreach {msb lsb} $bits {
        lappend symbols [dict get {00 -3 01 -1 11 1 10 3} $msb$lsb]
    }
    return $symbols
}

# Thermometer bits of the lower, middle and upper slicer back to a level.
proc measure::level_of {t0 t1 t2} {
    return [expr {2 * ($t0 + $t1 + $t2) - 3}]
}

# EYES

# The three sub-eyes of PAM4 samples whose sent levels are known. Returns a list of
# three dicts (lower, middle, upper) with height and centre; a closed eye has a
# negative height.
proc measure::subeyes {sent samples} {
    variable levels
    if {[llength $sent] != [llength $samples] || [llength $sent] == 0} {
        error "measure: sent levels and samples differ in number or are empty"
    }
    foreach level $levels {
        set low($level) {}
        set high($level) {}
    }
    foreach level $sent sample $samples {
        if {$level ni $levels} {
            error "measure: $level is not a PAM4 level"
        }
        if {$low($level) eq "" || $sample < $low($level)} {
            set low($level) $sample
        }
        if {$high($level) eq "" || $sample > $high($level)} {
            set high($level) $sample
        }
    }
    foreach level $levels {
        if {$low($level) eq ""} {
            error "measure: no sample of level $level"
        }
    }
    set eyes {}
    foreach lower {-3 -1 1} upper {-1 1 3} {
        set top $low($upper)
        set bottom $high($lower)
        lappend eyes [dict create height [expr {$top - $bottom}] \
                centre [expr {($top + $bottom) / 2.0}]]
    }
    return $eyes
}

proc measure::smallest_height {eyes} {
    set smallest {}
    foreach eye $eyes {
        set height [dict get $eye height]
        if {$smallest eq "" || $height < $smallest} {
            set smallest $height
        }
    }
    return $smallest
}

# Search the delay from sent symbols to a received waveform. Symbol k is taken at
# start + k * ui + delay. Returns the delay with the widest smallest sub-eye and
# its eyes, searching from first to last in steps of step.
proc measure::best_delay {time values sent start ui first last step} {
    set best {}
    for {set delay $first} {$delay <= $last + 1e-18} {set delay [expr {$delay + $step}]} {
        set eyes [eyes_at $time $values $sent $start $ui $delay]
        set height [smallest_height $eyes]
        if {$best eq "" || $height > [dict get $best height]} {
            set best [dict create delay $delay height $height eyes $eyes]
        }
    }
    return $best
}

# Sub-eyes of a waveform with sent symbol k taken at start + k * ui + delay.
proc measure::eyes_at {time values sent start ui delay} {
    set samples {}
    set k 0
    foreach level $sent {
        lappend samples [value_at $time $values [expr {$start + $k * $ui + $delay}]]
        incr k
    }
    return [subeyes $sent $samples]
}

# Time at which the first sent symbol sits at the centre of its widest eye at a node; the
# delay is searched from 0 to last.
proc measure::eye_centre {time values sent start ui last step} {
    set best [best_delay $time $values $sent $start $ui 0 $last $step]
    return [expr {$start + [dict get $best delay]}]
}

# Offset of a clock's sampling instants from the delay of the widest eye, within half a
# symbol. The clock samples aperture after each rising edge, one of which falls at
# clock_edge, and sent symbol k is taken at start + k * ui + delay.
proc measure::sampling_offset {clock_edge aperture start delay ui} {
    set lag [expr {$clock_edge + $aperture - $start - $delay}]
    return [expr {$lag - $ui * round($lag / $ui)}]
}

# CAPTURE

# Line levels at each falling crossing of the sampling clock at half its swing.
# Returns one list of bits per line.
proc measure::capture {time clock lines threshold} {
    set edges [crossings $time $clock $threshold fall]
    if {[llength $edges] == 0} {
        error "measure: the sampling clock never falls"
    }
    set captured {}
    foreach line $lines {
        set bits {}
        foreach edge $edges {
            lappend bits [expr {[value_at $time $line $edge] > $threshold ? 1 : 0}]
        }
        lappend captured $bits
    }
    return [list $edges $captured]
}

# Sampling edges after first against one each period up to stop. Lines that alternate
# every cycle show a missed or extra edge as a repeated bit. Returns the indices of the
# judged edges, the edges missed, the repeated bits and the shortest and longest spacing.
proc measure::clock_cycles {falls captured first stop period} {
    set judged {}
    set index 0
    foreach fall $falls {
        if {$fall > $first && $fall <= $stop} {
            lappend judged $index
        }
        incr index
    }
    if {[llength $judged] < 2} {
        error "measure: [llength $judged] sampling edges after $first s"
    }
    set expected [expr {int(floor(($stop - $first) / $period))}]
    set repeats 0
    foreach bits $captured {
        if {[llength $bits] != [llength $falls]} {
            error "measure: a line holds [llength $bits] bits for [llength $falls] edges"
        }
        foreach i [lrange $judged 1 end] {
            if {[lindex $bits $i] == [lindex $bits [expr {$i - 1}]]} {
                incr repeats
            }
        }
    }
    set spacings {}
    foreach i [lrange $judged 1 end] {
        lappend spacings [expr {[lindex $falls $i] - [lindex $falls [expr {$i - 1}]]}]
    }
    lassign [extremes $spacings] shortest longest
    return [dict create judged $judged missed [expr {max(0, $expected - [llength $judged])}] \
            repeats $repeats shortest $shortest longest $longest]
}

# Received levels in time order from twelve captured lines: slicer s drives lines
# 4s to 4s+3, which hold four consecutive symbols in each clock period.
proc measure::decode {captured} {
    if {[llength $captured] != 12} {
        error "measure: decode needs twelve lines, got [llength $captured]"
    }
    set count [llength [lindex $captured 0]]
    if {$count == 0} {
        error "measure: the captured lines hold no bits"
    }
    foreach line $captured {
        if {[llength $line] != $count} {
            error "measure: the captured lines differ in length"
        }
        foreach bit $line {
            if {$bit ni {0 1}} {
                error "measure: captured bit '$bit' is not 0 or 1"
            }
        }
    }
    set received {}
    for {set n 0} {$n < $count} {incr n} {
        for {set j 0} {$j < 4} {incr j} {
            set t0 [lindex $captured $j $n]
            set t1 [lindex $captured [expr {4 + $j}] $n]
            set t2 [lindex $captured [expr {8 + $j}] $n]
            lappend received [level_of $t0 $t1 $t2]
        }
    }
    return $received
}

# ALIGNMENT

# Find where the received levels sit in the sent sequence, which repeats every
# period symbols. Returns the offset (received symbol i is sent symbol
# offset + i), its error count and the next best count. Two offsets with the same
# count leave the alignment undecided, which is an error.
proc measure::align {received sent period} {
    variable levels
    if {![string is integer -strict $period] || $period < 2} {
        error "measure: cannot align to a period of '$period' symbols"
    }
    if {[llength $received] == 0} {
        error "measure: no received symbols to align"
    }
    if {[llength $sent] < $period} {
        error "measure: fewer sent symbols than one period"
    }
    foreach level [concat $received [lrange $sent 0 [expr {$period - 1}]]] {
        if {$level ni $levels} {
            error "measure: '$level' is not a PAM4 level"
        }
    }
    set best {}
    set second {}
    for {set offset 0} {$offset < $period} {incr offset} {
        set errors 0
        set i 0
        foreach level $received {
            if {$level != [lindex $sent [expr {($offset + $i) % $period}]]} {
                incr errors
            }
            incr i
        }
        if {$best eq "" || $errors < [dict get $best errors]} {
            if {$best ne ""} {
                set second [dict get $best errors]
            }
            set best [dict create offset $offset errors $errors]
        } elseif {$second eq "" || $errors < $second} {
            set second $errors
        }
    }
    if {$second == [dict get $best errors]} {
        error "measure: two offsets fit the received symbols with $second errors"
    }
    dict set best second $second
    return $best
}

# COMPARISON WINDOW

# Where the first sent symbol arrives in the received levels: the index, from first on
# and within one period of the sent symbols, from which the next count received levels
# differ least from the first count sent. The first symbol cannot arrive before it was
# sent, and starts a whole period apart fit alike. Returns the index, its error count and
# the next best count. Two starts with the same count leave the arrival undecided, which
# is an error.
proc measure::arrival {received sent count period {first 0}} {
    variable levels
    if {![string is integer -strict $count] || $count < 16} {
        error "measure: an arrival needs at least 16 symbols, not '$count'"
    }
    if {![string is integer -strict $period] || $period < $count} {
        error "measure: a period of '$period' symbols is shorter than the $count compared"
    }
    if {![string is integer -strict $first] || $first < 0} {
        error "measure: an arrival searched from symbol '$first'"
    }
    if {[llength $sent] < $count} {
        error "measure: [llength $sent] sent symbols, $count needed for the arrival"
    }
    if {[llength $received] < $first + $count + 1} {
        error "measure: [llength $received] received symbols, [expr {$first + $count + 1}] needed for the arrival"
    }
    foreach level [concat $received [lrange $sent 0 [expr {$count - 1}]]] {
        if {$level ni $levels} {
            error "measure: '$level' is not a PAM4 level"
        }
    }
    set reference [lrange $sent 0 [expr {$count - 1}]]
    set best {}
    set second {}
    for {set index $first} {$index < $first + $period && $index + $count <= [llength $received]} {incr index} {
        set errors 0
        foreach got [lrange $received $index [expr {$index + $count - 1}]] expected $reference {
            if {$got != $expected} {
                incr errors
            }
        }
        if {$best eq "" || $errors < [dict get $best errors]} {
            if {$best ne ""} {
                set second [dict get $best errors]
            }
            set best [dict create index $index errors $errors]
        } elseif {$second eq "" || $errors < $second} {
            set second $errors
        }
    }
    if {$second == [dict get $best errors]} {
        error "measure: two starts fit the first sent symbols with $second errors"
    }
    dict set best second $second
    return $best
}

# The received levels compared with the sent ones: from the arrival of the first sent
# symbol plus settle symbols to the end. Received symbol 4 n + j is line bit j of clock
# cycle n. Returns the first compared index, the compared levels, and the cycles whose
# four symbols are all compared, with the index of the first symbol of the first.
proc measure::compared {received arrival settle} {
    if {![string is integer -strict $settle] || $settle < 0} {
        error "measure: '$settle' settling symbols"
    }
    set first [expr {$arrival + $settle}]
    if {$first >= [llength $received]} {
        error "measure: the window starts at symbol $first of [llength $received] received"
    }
    set cycles {}
    for {set cycle [expr {($first + 3) / 4}]} {4 * $cycle + 3 < [llength $received]} {incr cycle} {
        lappend cycles $cycle
    }
    if {![llength $cycles]} {
        error "measure: no whole clock cycle after symbol $first"
    }
    return [dict create first $first symbols [lrange $received $first end] cycles $cycles \
            cycle_first [expr {4 * [lindex $cycles 0]}]]
}

# TIMING

# Where edges fall within bits whose boundaries lie on a grid of the given period,
# as a fraction of the bit. The grid's phase is the circular mean of the data
# transitions.
proc measure::grid_phase {transitions period} {
    if {[llength $transitions] == 0} {
        error "measure: no data transitions to place the bit grid"
    }
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach t $transitions {
        set angle [expr {2 * $pi * fmod($t, $period) / $period}]
        set x [expr {$x + cos($angle)}]
        set y [expr {$y + sin($angle)}]
    }
    set phase [expr {atan2($y, $x) * $period / (2 * $pi)}]
    if {$phase < 0} {
        set phase [expr {$phase + $period}]
    }
    return $phase
}

proc measure::positions {edges transitions period} {
    set phase [grid_phase $transitions $period]
    set result {}
    foreach edge $edges {
        set position [expr {fmod($edge - $phase, $period) / $period}]
        if {$position < 0} {
            set position [expr {$position + 1}]
        }
        lappend result $position
    }
    return $result
}

proc measure::extremes {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::nearest {values target} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) < abs($best - $target)} {
            set best $value
        }
    }
    return $best
}

# APERTURE

# First place where alternating decisions repeat, as the index of the first of the
# two equal decisions.
proc measure::slip {decisions} {
    set count [llength $decisions]
    if {$count < 3} {
        error "measure: too few decisions to find a slip"
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set decision [lindex $decisions $i]
        if {$decision ni {0 1}} {
            error "measure: decision '$decision' is not 0 or 1"
        }
        if {$decision == [lindex $decisions [expr {$i + 1}]]} {
            return $i
        }
    }
    error "measure: the decisions never slip"
}

# Where a slicer samples, from alternating symbols a little longer than the clock
# period. edges are the rising clock edges; the slicer's output changes soon after
# each, so the level read just before an edge is the decision of the edge before.
# The slip's two equal decisions come from edges n and n + 1 in one symbol, so the
# sampling instant lies after edge n by at least the input's threshold crossing
# nearest edge n less edge n, and by less than the next crossing less edge n + 1.
# Returns those two bounds.
proc measure::aperture {time decision input threshold edges {read 2e-12}} {
    if {[llength $edges] < 4} {
        error "measure: [llength $edges] clock edges are too few to find the aperture"
    }
    set decisions {}
    foreach edge [lrange $edges 1 end] {
        lappend decisions [expr {[value_at $time $decision [expr {$edge - $read}]] > 0}]
    }
    set slip [slip $decisions]
    set early [lindex $edges $slip]
    set late [lindex $edges [expr {$slip + 1}]]
    set crossings [crossings $time $input $threshold both]
    set first [nearest $crossings $early]
    set next [lindex $crossings [expr {[lsearch -exact $crossings $first] + 1}]]
    if {$next eq ""} {
        error "measure: the input does not cross its threshold after the slip"
    }
    set low [expr {$first - $early}]
    set high [expr {$next - $late}]
    if {$high <= $low} {
        error "measure: the aperture bounds $low s and $high s are out of order"
    }
    return [list $low $high]
}

# LATENCY

# Mean time at which the lines change between consecutive sampling edges; the first
# entry is empty, and so is a period in which no line changes.
proc measure::line_changes {time lines falls threshold} {
    set all {}
    foreach line $lines {
        lappend all {*}[crossings $time $line $threshold both]
    }
    set all [lsort -real $all]
    set changes [list {}]
    foreach previous [lrange $falls 0 end-1] fall [lrange $falls 1 end] {
        set inside {}
        foreach t $all {
            if {$t > $previous && $t <= $fall} {
                lappend inside $t
            }
        }
        lappend changes [expr {[llength $inside] ? [mean $inside] : ""}]
    }
    return $changes
}

# Worst time from a symbol's start at the pad to the change of the lines that carry
# it. cycles are the indices of the compared sampling edges in order, received symbol
# i (four a cycle) is sent symbol offset + i modulo period, and sent symbol k starts
# at the pad at start + k * ui.
proc measure::latency {cycles changes offset period start ui} {
    set worst {}
    set i 0
    foreach cycle $cycles {
        set change [lindex $changes $cycle]
        if {$change eq ""} {
            incr i 4
            continue
        }
        for {set j 0} {$j < 4} {incr j} {
            set k [expr {($offset + $i + $j) % $period}]
            set count [expr {floor(($change - $start - $k * $ui) / ($period * $ui))}]
            set symbol [expr {$k + $count * $period}]
            if {$symbol < 0} {
                error "measure: symbol [expr {$i + $j}] changes the lines before it reaches the pad"
            }
            set latency [expr {$change - $start - $symbol * $ui}]
            if {$worst eq "" || $latency > $worst} {
                set worst $latency
            }
        }
        incr i 4
    }
    if {$worst eq ""} {
        error "measure: no line changed in the compared cycles"
    }
    return $worst
}

# ENERGY

# Time average of a waveform from t0 to t1, by the trapezoid rule, so that an uneven
# time step does not weight the average.
proc measure::average {time values t0 t1} {
    if {!($t1 > $t0)} {
        error "measure: an average from $t0 s to $t1 s"
    }
    set previous $t0
    set before [value_at $time $values $t0]
    set after [value_at $time $values $t1]
    set sum 0.0
    foreach t $time value $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set sum [expr {$sum + ($t - $previous) * ($value + $before) / 2.0}]
        set previous $t
        set before $value
    }
    set sum [expr {$sum + ($t1 - $previous) * ($after + $before) / 2.0}]
    return [expr {$sum / ($t1 - $t0)}]
}

# Energy a bit from t0 to t1, two bits a symbol. supplies holds a voltage and the
# current drawn from it, for each supply.
proc measure::energy_per_bit {time supplies t0 t1 ui} {
    if {[llength $supplies] == 0 || [llength $supplies] % 2} {
        error "measure: supplies must pair each voltage with its current"
    }
    set power 0.0
    foreach {volts current} $supplies {
        set power [expr {$power + $volts * [average $time $current $t0 $t1]}]
    }
    if {$power <= 0} {
        error "measure: the supplies deliver $power W"
    }
    return [expr {$power * $ui / 2.0}]
}

# COST

# CPU seconds of a run's operating point and transient, from the CPU seconds of its
# ngspice process (cpu) and the rusage dict of its log. ngspice times its analyses by the
# wall clock, so on a loaded machine they include the time that it waits for a core. A
# run that shared its core with a busy loop read 39.3 s of analysis on 13.2 CPU s. The
# process's CPU is split in proportion to the analyses' shares of the elapsed time. The
# CPU spent after the report (the lane's linearize and wrdata) is shared out with it, so
# the split errs high.
proc measure::cpu_split {log usage cpu} {
    set found [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)} $log]
    set elapsed [lindex $found end]
    if {![llength $found] || ![string is double -strict $elapsed] || $elapsed <= 0} {
        error "measure: the log gives no elapsed time"
    }
    if {![string is double -strict $cpu] || $cpu <= 0} {
        error "measure: a run of '$cpu' CPU seconds"
    }
    set analyses [expr {[dict get $usage op] + [dict get $usage transient]}]
    if {$analyses > $elapsed * 1.001} {
        error "measure: analyses of $analyses s in an elapsed time of $elapsed s"
    }
    set share [expr {$cpu / $elapsed}]
    return [dict create op [expr {$share * [dict get $usage op]}] transient [expr {$share * [dict get $usage transient]}] \
            share $share]
}

# Seconds of the operating point and of the transient by ngspice's own clock, which is
# the wall clock (see measure::cpu_split), and the transient's time points, from the
# `rusage all` report in an ngspice log. The report's total covers both analyses; the
# operating point is the rest.
proc measure::rusage {log} {
    foreach {key pattern} {
        total {^Total analysis time \(seconds\) = (\S+)}
        transient {^Transient analysis time = (\S+)}
        points {^Transient timepoints = (\S+)}
    } {
        set found [regexp -all -inline -line $pattern $log]
        if {![llength $found]} {
            error "measure: the log holds no rusage report of the $key"
        }
        set value [lindex $found end]
        if {![string is double -strict $value] || $value < 0} {
            error "measure: rusage $key '$value' is not a number"
        }
        set usage($key) $value
    }
    if {$usage(transient) <= 0 || $usage(transient) > $usage(total)} {
        error "measure: rusage gives a transient of $usage(transient) s in a total of $usage(total) s"
    }
    return [dict create op [expr {$usage(total) - $usage(transient)}] \
            transient $usage(transient) points [expr {int($usage(points))}]]
}

# The value that ngspice printed for one name (`print`, `meas`) in a log, as a number.
# A name printed twice or not as a number is an error.
proc measure::printed {log name} {
    set pattern [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    set found [regexp -all -inline -line "^$pattern\\s*=\\s*(\\S+)\\s*\$" $log]
    if {![llength $found]} {
        error "measure: the log prints no value of $name"
    }
    if {[llength $found] > 2} {
        error "measure: the log prints $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "measure: $name is '$value', not a number"
    }
    return $value
}

# NOISE

# Input current at which a master's input crosses zero on a sweep, by one secant step
# between the two points around the first change of sign. currents and inputs are given
# in sweep order. Returns a dict with current, index (the point before the crossing) and
# fraction (how far the crossing lies towards the next point).
proc measure::balance_current {currents inputs} {
    if {[llength $currents] != [llength $inputs] || [llength $currents] < 2} {
        error "measure: [llength $currents] currents for [llength $inputs] master inputs"
    }
    foreach value [concat $currents $inputs] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "measure: '$value' in a balance sweep is not a number"
        }
    }
    for {set k 0} {$k < [llength $inputs] - 1} {incr k} {
        set before [lindex $inputs $k]
        set after [lindex $inputs $k+1]
        if {$before == 0} {
            return [dict create current [lindex $currents $k] index $k fraction 0.0]
        }
        if {$before * $after <= 0} {
            set fraction [expr {$before / ($before - $after)}]
            set low [lindex $currents $k]
            set current [expr {$low + $fraction * ([lindex $currents $k+1] - $low)}]
            return [dict create current $current index $k fraction $fraction]
        }
    }
    error "measure: the master input keeps its sign from [lindex $inputs 0] to [lindex $inputs end] V"
}

# Input-referred noise of the three slicers from the noise bench's log: one line
# `noise_result S GAIN TOTAL RESIDUAL` for each slicer S, giving the gain from the slicer
# input to the master's decision node, the output noise there in V rms and what is left
# of the master's input in V after it was balanced. Returns a dict with input_mv (one a
# slicer, in slicer order), worst_mv and worst (the slicer).
proc measure::input_noise {log {largest_residual 0.01}} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^noise_result\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "measure: cannot read '$line'"
        }
        lassign $fields -> slicer gain total residual
        if {$slicer ni {0 1 2}} {
            error "measure: '$line' names no slicer 0, 1 or 2"
        }
        if {[dict exists $found $slicer]} {
            error "measure: slicer $slicer has two noise results"
        }
        foreach value [list $gain $total $residual] {
            if {![string is double -strict $value]} {
                error "measure: '$value' in '$line' is not a number"
            }
        }
        if {$gain <= 0 || $total <= 0} {
            error "measure: slicer $slicer has a gain of $gain and a noise of $total V"
        }
        if {abs($residual) > $largest_residual} {
            error "measure: slicer $slicer master input is $residual V off balance"
        }
        dict set found $slicer [expr {1e3 * $total / $gain}]
    }
    set input {}
    set worst {}
    foreach slicer {0 1 2} {
        if {![dict exists $found $slicer]} {
            error "measure: the log holds no noise result of slicer $slicer"
        }
        set value [dict get $found $slicer]
        lappend input $value
        if {$worst eq "" || $value > [lindex $input $worst]} {
            set worst $slicer
        }
    }
    return [dict create input_mv $input worst_mv [lindex $input $worst] worst $worst]
}

# Shares of a noise analysis's output noise power by block, from its integrated noise
# printed in full (`print all` after `noise ... pts_per_summary`). A device belongs to its
# slicer's block (xdut.xs1.xdac), to a block of the slice (xdut.xctle) or to the bench.
# A device that lists its sources counts as their sum, because the totals that ngspice
# prints for the kit's OSDI devices are not. The devices must add up to the printed total
# within 1%.
proc measure::noise_shares {log} {
    set entries {}
    set names [dict create]
    foreach line [split $log \n] {
        if {![regexp {^onoise_total(?:_([^=]*[^=\s]))?\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "measure: cannot read '$line'"
        }
        if {$name eq ""} {
            set total $value
        } else {
            lappend entries $name $value
            dict set names $name {}
        }
    }
    if {![info exists total] || $total <= 0 || ![llength $entries]} {
        error "measure: the log holds no integrated noise by device"
    }

    # the device of each source, where the line is a source
    set owner [dict create]
    set listed [dict create]
    foreach {name value} $entries {
        for {set at [string first _ $name]} {$at > 0} {set at [string first _ $name [expr {$at + 1}]]} {
            set device [string range $name 0 $at-1]
            if {[dict exists $names $device]} {
                dict set owner $name $device
                dict set listed $device {}
                break
            }
        }
    }

    set shares [dict create]
    foreach {name value} $entries {
        if {[dict exists $owner $name]} {
            set device [dict get $owner $name]
        } elseif {[dict exists $listed $name]} {
            continue
        } else {
            set device $name
        }
        set path [join [lrange [split $device .] 1 end-1] .]
        if {![regexp {^xdut\.xs\d\.x[^.]+} $path block] && ![regexp {^xdut\.x[^.]+} $path block]} {
            set block bench
        }
        set power [expr {$value * $value / ($total * $total)}]
        if {[dict exists $shares $block]} {
            set power [expr {$power + [dict get $shares $block]}]
        }
        dict set shares $block $power
    }
    set sum 0.0
    foreach power [dict values $shares] {
        set sum [expr {$sum + $power}]
    }
    if {abs($sum - 1.0) > 0.01} {
        error "measure: the devices give [format %.4f $sum] of the printed noise power"
    }
    return $shares
}
