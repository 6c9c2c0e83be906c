#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

if {[llength $argv] > 2} {
    puts stderr "usage: regs.tcl \[BUILD_DIR \[TABLE\]\]"
    exit 2
}
set out [file join $root build logic]
set table [file join $here registers.txt]
if {[llength $argv] > 0} {
    set out [file normalize [lindex $argv 0]]
}
if {[llength $argv] > 1} {
    set table [file normalize [lindex $argv 1]]
}
if {![file readable $table]} {
    puts stderr "regs.tcl: cannot read $table"
    exit 1
}

proc fail {message} {
    puts stderr "regs.tcl: $message"
    exit 1
}

# TO_TRIM -> ToTrim, trim_short -> TrimShort
proc camel {name} {
    set word ""
    foreach part [split [string tolower $name] _] {
        append word [string totitle $part]
    }
    return $word
}

# NoExpected -> NO_EXPECTED
proc upper {name} {
    return [string toupper [regsub -all {([a-z0-9])([A-Z])} $name {\1_\2}]]
}

proc hex32 {value} {
    return [format 0x%08X $value]
}

# READING
set fd [open $table]
set lines [split [read $fd] \n]
close $fd

set registers {}
set fields {}
set values {}
set number 0
foreach line $lines {
    incr number
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {[catch {llength $line} count]} {
        fail "$table:$number: not a Tcl list"
    }
    set where "$table:$number"
    if {$count == 7} {
        lassign $line register offset access field bits reset meaning
        if {![regexp {^[A-Z][A-Z0-9_]*$} $register] || ![regexp {^[a-z][a-z0-9_]*$} $field]} {
            fail "$where: register '$register' or field '$field' is badly named"
        }
        if {![string is wideinteger -strict $offset] || $offset % 4 || $offset < 0 || $offset > 0xFC} {
            fail "$where: offset '$offset' is not a word address below 0x100"
        }
        if {$access ni {rw ro}} {
            fail "$where: access '$access' is neither rw nor ro"
        }
        if {[regexp {^\d+$} $bits]} {
            set bits $bits:$bits
        }
        if {![regexp {^(\d+):(\d+)$} $bits -> msb lsb]} {
            fail "$where: bits '$bits' are not MSB:LSB"
        }
        set msb [scan $msb %d]
        set lsb [scan $lsb %d]
        if {$msb > 31 || $msb < $lsb} {
            fail "$where: bits '$bits' lie outside 31:0"
        }
        set width [expr {$msb - $lsb + 1}]
        if {![string is wideinteger -strict $reset] || $reset < 0 || $reset >= (1 << $width)} {
            fail "$where: reset '$reset' does not fit $width bits"
        }
        if {[dict exists $registers $register]} {
            set known [dict get $registers $register]
            if {[dict get $known offset] != $offset || [dict get $known access] ne $access} {
                fail "$where: $register changes its offset or access"
            }
        } else {
            dict for {other known} $registers {
                if {[dict get $known offset] == $offset} {
                    fail "$where: $register and $other share offset $offset"
                }
            }
            dict set registers $register [dict create offset [expr {$offset}] access $access mask 0 reset 0]
        }
        if {[dict exists $fields $register $field]} {
            fail "$where: $register.$field is given twice"
        }
        set mask [expr {((1 << $width) - 1) << $lsb}]
        if {[dict get $registers $register mask] & $mask} {
            fail "$where: $register.$field overlaps another field"
        }
        dict set registers $register mask [expr {[dict get $registers $register mask] | $mask}]
        dict set registers $register reset [expr {[dict get $registers $register reset] | ($reset << $lsb)}]
        dict set fields $register $field [dict create lsb $lsb width $width reset [expr {$reset}] meaning $meaning]
    } elseif {$count == 5} {
        lassign $line register field value name meaning
        if {![dict exists $fields $register $field]} {
            fail "$where: value of unknown field $register.$field"
        }
        if {![regexp {^[A-Z][A-Za-z0-9]*$} $name]} {
            fail "$where: value name '$name' is not UpperCamelCase"
        }
        set width [dict get $fields $register $field width]
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            fail "$where: value '$value' does not fit $register.$field"
        }
        if {[dict exists $values $field]} {
            if {[dict get $values $field register] ne $register} {
                fail "$where: field name '$field' has values in two registers"
            }
        } else {
            dict set values $field [dict create register $register width $width names {}]
        }
        dict for {other known} [dict get $values $field names] {
            if {$other eq $name || [lindex $known 0] == $value} {
                fail "$where: $register.$field repeats '$name' or $value"
            }
        }
        dict set values $field names $name [list [expr {$value}] $meaning]
    } else {
        fail "$where: $count columns, expected 7 for a field or 5 for a value"
    }
}
if {[dict size $registers] == 0} {
    fail "$table: no registers"
}

set source $table
if {[string first $root/ $table] == 0} {
    set source [string range $table [string length $root/] end]
}
set banner "Generated by logic/regs.tcl from $source"
file mkdir $out

# SYSTEMVERILOG PACKAGE
set sv [list "// $banner." "`timescale 1ns / 1ps" "" "package islenta_regs_pkg;" ""]
dict for {register known} $registers {
    set name [camel $register]
    lappend sv "  // [string tolower $register]"
    lappend sv [format "  localparam logic \[7:0\] %sOffset = 8'h%02X;" $name [dict get $known offset]]
    dict for {field about} [dict get $fields $register] {
        set prefix $name[camel $field]
        set width [dict get $about width]
        lappend sv "  localparam int unsigned ${prefix}Lsb = [dict get $about lsb];"
        lappend sv "  localparam int unsigned ${prefix}Width = $width;"
        lappend sv [format "  localparam logic \[%d:0\] %sReset = %d'h%X;" \
            [expr {$width - 1}] $prefix $width [dict get $about reset]]
    }
    lappend sv ""
}
dict for {field about} $values {
    set width [dict get $about width]
    set items {}
    dict for {name known} [dict get $about names] {
        lappend items [format "    %s%s = %d'd%d" [camel $field] $name $width [lindex $known 0]]
    }
    lappend sv "  typedef enum logic \[[expr {$width - 1}]:0\] \{"
    lappend sv [join $items ",\n"]
    lappend sv "  \} ${field}_e;"
    lappend sv ""
}
lappend sv "endpackage"

# C HEADER
set c [list "/* $banner. */" "#ifndef ISLENTA_REGS_H" "#define ISLENTA_REGS_H" ""]
dict for {register known} $registers {
    lappend c [format "#define ISLENTA_%s 0x%02Xu" $register [dict get $known offset]]
    lappend c [format "#define ISLENTA_%s_RESET %su" $register [hex32 [dict get $known reset]]]
    dict for {field about} [dict get $fields $register] {
        set prefix ISLENTA_${register}_[string toupper $field]
        set lsb [dict get $about lsb]
        set mask [expr {((1 << [dict get $about width]) - 1) << $lsb}]
        lappend c "#define ${prefix}_SHIFT ${lsb}u"
        lappend c "#define ${prefix}_MASK [hex32 $mask]u"
    }
    lappend c ""
}
dict for {field about} $values {
    dict for {name known} [dict get $about names] {
        lappend c "#define ISLENTA_[string toupper $field]_[upper $name] [lindex $known 0]u"
    }
    lappend c ""
}
lappend c "#endif"

# PYTHON CONSTANTS
set py [list "# $banner." ""]
set table_rows {}
dict for {register known} $registers {
    lappend py [format "%s = 0x%02X" $register [dict get $known offset]]
    dict for {field about} [dict get $fields $register] {
        set prefix ${register}_[string toupper $field]
        set lsb [dict get $about lsb]
        lappend py "${prefix}_SHIFT = $lsb"
        lappend py "${prefix}_MASK = [hex32 [expr {((1 << [dict get $about width]) - 1) << $lsb}]]"
    }
    lappend table_rows [format "    \"%s\": (0x%02X, \"%s\", %s)," $register \
        [dict get $known offset] [dict get $known access] [hex32 [dict get $known reset]]]
    lappend py ""
}
lappend py "# name: (offset, access, reset)"
lappend py "REGISTERS = \{"
lappend py {*}$table_rows
lappend py "\}"
dict for {field about} $values {
    lappend py ""
    set names {}
    dict for {name known} [dict get $about names] {
        lappend py "[string toupper $field]_[upper $name] = [lindex $known 0]"
        lappend names "    [lindex $known 0]: \"[lindex $known 1]\","
    }
    lappend py "[string toupper $field]_NAMES = \{"
    lappend py {*}$names
    lappend py "\}"
}

# MARKDOWN TABLE
set md [list "<!-- $banner. -->" "" "| Register | Offset | Access | Reset | Fields |" "|---|---|---|---|---|"]
dict for {register known} $registers {
    set parts {}
    dict for {field about} [dict get $fields $register] {
        set lsb [dict get $about lsb]
        set msb [expr {$lsb + [dict get $about width] - 1}]
        lappend parts [expr {$msb == $lsb ? "$field \[$lsb\]" : "$field \[$msb:$lsb\]"}]
    }
    lappend md [format "| %s | 0x%02X | %s | %s | %s |" $register [dict get $known offset] \
        [string toupper [dict get $known access]] [hex32 [dict get $known reset]] [join $parts ", "]]
}

# WRITING
foreach {file text} [list islenta_regs_pkg.sv $sv islenta_regs.h $c islenta_regs.py $py islenta_regs.md $md] {
    set fd [open [file join $out $file] w]
    puts $fd [join $text \n]
    close $fd
}
