#!/usr/bin/env tclsh
# Corner timing of the routed pll_logic, one Liberty corner a session
#
# Usage: tclsh flow/timing.tcl WORK   (WORK is the flow's WORK_HOME, build/flow)

set here [file dirname [file normalize [info script]]]
if {$argc != 1} {
    puts stderr "usage: tclsh flow/timing.tcl WORK"
    exit 2
}
set work [file normalize [lindex $argv 0]]
set results [file join $work results ihp-sg13g2 pll_logic base]
set folder [file join $work timing]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]

# Liberty of each corner, and the spread of wire capacitance that goes with it:
# the kit's extraction rules are nominal, and its max and min sets of the
# other extractor lie about 12 % either side
set corners {
    slow {lib sg13g2_stdcell_slow_1p08V_125C.lib scale 1.12}
    fast {lib sg13g2_stdcell_fast_1p32V_m40C.lib scale 0.88}
}

proc fail {message} {
    puts stderr "flow timing: $message"
    exit 1
}

# Run one openroad script with its settings in the environment
proc openroad {script log settings} {
    foreach {name value} $settings { set ::env($name) $value }
    if {[catch {exec openroad -no_init -exit $script > $log 2>@1} message]} {
        fail "[file tail $script] failed ($message); see $log"
    }
}

set odb [file join $results 6_final.odb]
if {![file exists $odb]} { fail "$odb is missing: the flow has not finished" }
file delete -force $folder
file mkdir $folder

# Extract the nominal parasitics and count the design
puts stderr "flow timing: extracting $odb"
set nominal [file join $folder nominal.spef]
openroad [file join $here extract.tcl] [file join $folder extract.log] [list \
    FLOW_ODB $odb \
    FLOW_TECH_LEF [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_tech.lef] \
    FLOW_RCX_RULES [file join $kit libs.tech librelane openrcx IHP_rcx_patterns.rules] \
    FLOW_SPEF $nominal \
    FLOW_DESIGN_REPORT [file join $folder design.rpt]]
set channel [open $nominal]
set spef [read $channel]
close $channel
if {[string first "*D_NET" $spef] < 0 || [string first "*C_UNIT 1 PF" $spef] < 0} {
    fail "the extraction found no routed net; see [file join $folder extract.log]"
}

# Time each corner in a session of its own
dict for {corner settings} $corners {
    puts stderr "flow timing: $corner corner"
    set path [file join $folder $corner.spef]
    set channel [open $path w]
    puts -nonewline $channel [string map [list "*C_UNIT 1 PF" "*C_UNIT [dict get $settings scale] PF"] $spef]
    close $channel
    openroad [file join $here corner.tcl] [file join $folder $corner.log] [list \
        FLOW_LIBERTY [file join $kit libs.ref sg13g2_stdcell lib [dict get $settings lib]] \
        FLOW_ODB $odb \
        FLOW_SPEF $path \
        FLOW_SDC [file join $here constraint.sdc] \
        FLOW_CORNER_REPORT [file join $folder $corner.rpt]]
}
