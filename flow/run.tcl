#!/usr/bin/env tclsh
# pll_logic through the stock OpenROAD flow
#
# Usage: tclsh flow/run.tcl ?TARGET?   (default: the whole flow, then the corner timing)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build flow]
set target [expr {$argc ? [lindex $argv 0] : "all"}]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Check the tools and the kit
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
    fail "PDK_ROOT does not hold ihp-sg13g2"
}
foreach tool {make openroad yosys bash} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
}
set cores [expr {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne "" ? $::env(NUM_CORES) : 2}]

# Start afresh for the whole flow, so that no stage is taken from an older run
if {$target eq "all"} {
    foreach name {results logs reports objects timing make.log make_times.txt timing.log timing_times.txt run_time.txt} {
        file delete -force [file join $work $name]
    }
}
file mkdir $work

# Run the flow's make from build/flow, never inside FLOW_HOME, and keep its
# CPU time: bash's times counts make and every tool below it
set timed {"$@" 2>&1 | tee "$FLOW_LOG"; status=${PIPESTATUS[0]}; times > "$FLOW_TIMES"; exit $status}
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=$cores]
if {$target ne "all"} { lappend make $target }
set ::env(FLOW_LOG) [file join $work make.log]
set ::env(FLOW_TIMES) [file join $work make_times.txt]
puts stderr "flow: make $target on $cores cores in $work"
set start [clock milliseconds]
set status [catch {exec bash -c $timed bash {*}$make >@stderr 2>@stderr} message]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} { fail "the flow stopped: $message (see $::env(FLOW_LOG))" }
if {$target ne "all"} { exit 0 }

# Time the routed design at each corner on its own
set ::env(FLOW_LOG) [file join $work timing.log]
set ::env(FLOW_TIMES) [file join $work timing_times.txt]
set start [clock milliseconds]
if {[catch {exec bash -c $timed bash tclsh [file join $here timing.tcl] $work >@stderr 2>@stderr} message]} {
    fail "the corner timing failed: $message (see $::env(FLOW_LOG))"
}
set wall [expr {$wall + ([clock milliseconds] - $start) / 1000.0}]

# Record the run time: CPU from bash's children, wall from here
set cpu 0.0
foreach name {make_times.txt timing_times.txt} {
    set channel [open [file join $work $name]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2} { fail "$name is not the output of times" }
    foreach field [lindex $lines 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} { fail "$name holds '$field'" }
        set cpu [expr {$cpu + 60 * $minutes + $seconds}]
    }
}
set channel [open [file join $work run_time.txt] w]
puts $channel "cpu_s = [format %.1f $cpu]"
puts $channel "wall_s = [format %.1f $wall]"
puts $channel "cores = $cores"
close $channel
puts stderr "flow: done in [format %.0f $wall] s wall, [format %.0f $cpu] s CPU"
