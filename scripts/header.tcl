#!/usr/bin/env tclsh
# Usage: tclsh scripts/header.tcl OUTDIR
#
# Model headers for design runs outside signoff (one per corner, plus the
# .spiceinit that loads the kit's OSDI models). Sign-off benches never use
# these: signoff writes its own header for every run.

set outdir [lindex $argv 0]
if {$outdir eq ""} {
    puts stderr "usage: header.tcl OUTDIR"
    exit 2
}
file mkdir $outdir
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# CORNERS
# name      mos  res  cap  hbt  dio  temp  vcc    vdd
set corners {
    typical   tt   typ  typ  typ  tt   27    2.5    1.2
    slow      ss   wcs  wcs  wcs  ss   100   2.375  1.14
    slow_cold ss   wcs  wcs  wcs  ss   0     2.375  1.14
    fast      ff   bcs  bcs  bcs  ff   0     2.625  1.26
}
foreach {name mos res cap hbt dio temp vcc vdd} $corners {
    set fd [open [file join $outdir $name.sp] w]
    puts $fd "* $name corner, for design runs"
    puts $fd ".lib $models/cornerMOSlv.lib mos_$mos"
    puts $fd ".lib $models/cornerMOShv.lib mos_$mos"
    puts $fd ".lib $models/cornerRES.lib res_$res"
    puts $fd ".lib $models/cornerCAP.lib cap_$cap"
    puts $fd ".lib $models/cornerHBT.lib hbt_$hbt"
    puts $fd ".lib $models/cornerDIO.lib dio_$dio"
    puts $fd ".temp $temp"
    puts $fd ".param vdd=$vcc vdd_cmos=$vdd"
    close $fd
}

set fd [open [file join $outdir spiceinit] w]
puts $fd "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach f {mosvar psp103 psp103_nqs r3_cmc} {
    puts $fd "osdi $osdi/$f.osdi"
}
close $fd
