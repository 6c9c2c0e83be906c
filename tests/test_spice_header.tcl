#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib spice.tcl]
source [file join $here lib check.tcl]

set header [spice::read_file [file join $here cases header_crossed.sp]]
set typical [spice::typical_header $header]

# CORNER TO TYPICAL
foreach {library section} {cornerMOSlv mos_tt cornerMOShv mos_tt cornerRES res_typ cornerCAP cap_typ cornerHBT hbt_typ cornerDIO dio_tt} {
    check typical_$library {[regexp -line "^\\.lib \\S+/$library\\.lib $section\$" $typical]}
}
check typical_no_corner_left {![regexp {mos_ss|res_bcs|cap_bcs|hbt_wcs|dio_ss} $typical]}
check typical_supplies {[regexp -line {^\.param vdd=2\.5$} $typical] && [regexp -line {^\.param vdd_cmos=1\.2$} $typical]}
check typical_bondpad_kept {[string match "*sg13g2_bondpad.lib*" $typical]}

# TEMPERATURE
check temperature_corner {[spice::temperature $header] == 100}
check temperature_typical {[spice::temperature $typical] == 27}
check temperature_cold {[spice::temperature [string map {".temp 100" ".temp 0"} $header]] == 0}

# MISSING OR GARBLED LINES
fails temperature_missing {spice::temperature [string map {".temp 100" ""} $header]}
fails temperature_garbled {spice::temperature [string map {".temp 100" ".temp hot"} $header]}
fails typical_no_hbt {spice::typical_header [regsub -line {^.*cornerHBT.*$} $header ""]}
fails typical_no_supply {spice::typical_header [string map {".param vdd_cmos=1.14" ""} $header]}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
