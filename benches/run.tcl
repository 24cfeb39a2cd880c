#!/usr/bin/env tclsh
# Hand run of one bench at one corner
#
# Usage: tclsh benches/run.tcl CORNER BENCH [RUN_FOLDER]
# The corners are those of the locked limits. Signoff sets the same variables
# itself; this driver is for design work only, and its header follows signoff's.

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv corner bench folder
set corners {
    typ  {process tt vdd 1.2  temp 27  res typ cap typ hbt typ dio tt}
    slow {process ss vdd 1.14 temp 105 res wcs cap wcs hbt wcs dio ss}
    fast {process ff vdd 1.26 temp -40 res bcs cap bcs hbt bcs dio ff}
    cold {process ss vdd 1.14 temp -40 res wcs cap wcs hbt wcs dio ss}
    hot  {process ff vdd 1.14 temp 105 res bcs cap bcs hbt bcs dio ff}
}
if {![dict exists $corners $corner] || $bench eq ""} {
    puts stderr "usage: tclsh benches/run.tcl typ|slow|fast|cold|hot BENCH \[RUN_FOLDER\]"
    exit 2
}
set c [dict get $corners $corner]
if {$folder eq ""} { set folder [file join $root build hand $bench-$corner] }
set folder [file normalize $folder]
file mkdir $folder

# Write the header: models, temperature and supply of the corner
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set header [file join $folder header.spice]
set out [open $header w]
foreach {file section} [list MOSlv mos_[dict get $c process] MOShv mos_[dict get $c process] RES res_[dict get $c res] \
                            CAP cap_[dict get $c cap] HBT hbt_[dict get $c hbt] DIO dio_[dict get $c dio]] {
    puts $out ".lib $models/corner$file.lib $section"
}
puts $out ".include $models/sg13g2_bondpad.lib"
puts $out ".option seed=1"
puts $out ".temp [dict get $c temp]"
puts $out ".param vdd=[dict get $c vdd]"
close $out

# Write the netlist as signoff does: the text of every leaf block, then the kit's standard cells
set netlist [file join $folder cells.spice]
set out [open $netlist w]
foreach file [lsort [glob -nocomplain -directory [file join $root blocks] *.spice]] {
    if {[file tail $file] eq "pll.spice"} continue
    set in [open $file]
    puts $out [read $in]
    close $in
}
puts $out ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
close $out

# Write the start-up file that signoff would give ngspice
set init [file join $folder spiceinit]
file mkdir $init
set out [open [file join $init .spiceinit] w]
puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach osdi [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] { puts $out "osdi $osdi" }
puts $out "setcs sourcepath = ( \$sourcepath '$root' )"
close $out

array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_PROCESS [dict get $c process] SIGNOFF_VDD [dict get $c vdd] \
    SIGNOFF_TEMP [dict get $c temp] SIGNOFF_RES [dict get $c res] SIGNOFF_CAP [dict get $c cap] SIGNOFF_HBT [dict get $c hbt] \
    SIGNOFF_SEED "" SIGNOFF_DIR $folder SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header \
    SPICE_USERINIT_DIR $init PDK ihp-sg13g2]
cd $root
set argv {}
source [file join $root benches $bench.tcl]
