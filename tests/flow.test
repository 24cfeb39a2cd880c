# Flow report procs and the flow bench on known reports

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib flow.tcl]
set cases [file join $here cases flow]
set bench [file join $here .. benches flow.tcl]

proc case {name} { return [file join $::cases $name] }

# Lay out a finished run under a scratch root: sources first, reports a minute later
# flow/run.tcl there is a stand-in that exits with the given status and writes nothing
proc finished_run {root {slow slow.rpt} {fast fast_negative.rpt} {status 0}} {
    file delete -force $root
    set stage [file join ihp-sg13g2 pll_logic base]
    set work [file join $root build flow]
    foreach folder [list rtl flow [file join $work timing] [file join $work logs $stage] [file join $work reports $stage]] {
        file mkdir [file join $root $folder]
    }
    set sources [list [file join $root rtl pll_logic.sv] [file join $root flow config.mk] [file join $root flow run.tcl]]
    foreach path [lrange $sources 0 1] {
        set channel [open $path w]
        puts $channel "// stand-in"
        close $channel
    }
    set channel [open [file join $root flow run.tcl] w]
    puts $channel "puts stderr {stand-in flow}\nexit $status"
    close $channel
    set copies [list \
        $slow [file join $work timing slow.rpt] \
        $fast [file join $work timing fast.rpt] \
        design.rpt [file join $work timing design.rpt] \
        run_time.txt [file join $work run_time.txt] \
        route_clean.log [file join $work logs $stage 5_2_route.log] \
        drc_clean.rpt [file join $work reports $stage 5_route_drc.rpt]]
    set now [clock seconds]
    foreach path $sources { file mtime $path [expr {$now - 120}] }
    foreach {name path} $copies {
        file copy -force [case $name] $path
        file mtime $path [expr {$now - 60}]
    }
    return $root
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_test_[pid]]

puts "flow: name = number reports"

test report-known {a corner report gives its slacks and power} {
    flow::read_report [case slow.rpt] {setup_slack_ns hold_slack_ns power_mw}
} {setup_slack_ns 0.4261 hold_slack_ns 0.2489 power_mw 13.3712}

test report-negative {a negative slack is read with its sign} {
    dict get [flow::read_report [case fast_negative.rpt] {setup_slack_ns hold_slack_ns}] setup_slack_ns
} -0.1375

test report-missing {a missing report fails} -body {
    flow::read_report [case no_such.rpt] {setup_slack_ns}
} -returnCodes error -match glob -result {*no_such.rpt is missing}

test report-garbled {a garbled line fails, though the other lines are good} -body {
    flow::read_report [case slow_garbled.rpt] {setup_slack_ns}
} -returnCodes error -match glob -result {*line 2 is not 'name = number': hold_slack_ns = 0.2489 ns, met}

test report-nan {a NaN slack fails} -body {
    flow::read_report [case slow_nan.rpt] {setup_slack_ns hold_slack_ns}
} -returnCodes error -match glob -result {*'nan', which is not a finite number}

test report-absent-name {a report without a figure asked for fails} -body {
    flow::read_report [case slow_no_hold.rpt] {setup_slack_ns hold_slack_ns}
} -returnCodes error -match glob -result {*gives no hold_slack_ns}

test report-twice {a figure given twice fails} -body {
    flow::read_report [case slow_twice.rpt] {hold_slack_ns}
} -returnCodes error -match glob -result {*gives hold_slack_ns twice}

puts "flow: router violations"

test route-clean {a router that ends at no violation, with an empty DRC report, gives 0} {
    flow::route_violations [case route_clean.log] [case drc_clean.rpt]
} 0

test route-two {two violations left in the log and the report give 2} {
    flow::route_violations [case route_two.log] [case drc_two.rpt]
} 2

test route-disagree {a log whose last count differs from the report fails} -body {
    flow::route_violations [case route_stopped.log] [case drc_clean.rpt]
} -returnCodes error -match glob -result {*lists 0 violations, but the router's log ends with 2271}

test route-no-count {a log without a count fails} -body {
    flow::route_violations [case route_no_count.log] [case drc_clean.rpt]
} -returnCodes error -match glob -result {*holds no count of violations*}

test route-missing-drc {a missing DRC report fails} -body {
    flow::route_violations [case route_clean.log] [case no_such_drc.rpt]
} -returnCodes error -match glob -result {*no_such_drc.rpt is missing}

puts "flow: freshness of a finished run"

test stale-fresh {reports newer than every source are fresh} -body {
    flow::stale [finished_run $scratch]
} -result {}

test stale-source {an SDC edited after the run makes it stale} -body {
    set root [finished_run $scratch]
    set channel [open [file join $root flow constraint.sdc] w]
    close $channel
    flow::stale $root
} -match glob -result {build/flow/* is not newer than flow/constraint.sdc}

test stale-rtl {RTL touched after the run makes it stale} -body {
    set root [finished_run $scratch]
    file mtime [file join $root rtl pll_logic.sv] [clock seconds]
    flow::stale $root
} -match glob -result {* is not newer than rtl/pll_logic.sv}

test stale-missing {a missing corner report makes the run stale} -body {
    set root [finished_run $scratch]
    file delete [file join $root build flow timing fast.rpt]
    flow::stale $root
} -result {build/flow/timing/fast.rpt is missing}

puts "flow: figures and the bench"

test figures-known {a finished run gives every figure in order, negative slack and all} -body {
    flow::figures [finished_run $scratch]
} -result {setup_slack_slow_ns 0.4261 hold_slack_slow_ns 0.2489 setup_slack_fast_ns -0.1375 hold_slack_fast_ns 0.0958 route_violations 0 cells 8448 registers 942 cell_area_um2 126480.0 core_area_um2 293707.8 die_area_um2 335090.5 utilisation_pct 43.1 power_slow_mw 13.3712 power_fast_mw 20.7964 flow_cpu_s 1834.5 flow_wall_s 1032.8 flow_cores 2}

test bench-reads {the bench runs the flow, then reads its reports and prints name = number lines} -body {
    finished_run $scratch
    set env(ROOT) $scratch
    set output [exec tclsh $bench 2>@1]
    unset env(ROOT)
    list [string match "*running the flow*stand-in flow*" $output] \
        [regexp -line -inline {^setup_slack_fast_ns = .*$} $output] [regexp -line -inline {^route_violations = .*$} $output]
} -result {1 {{setup_slack_fast_ns = -0.1375}} {{route_violations = 0}}}

test bench-flow-fails {the bench exits non-zero when the flow fails, though old reports are there} -body {
    finished_run $scratch slow.rpt fast_negative.rpt 1
    set env(ROOT) $scratch
    set status [catch {exec tclsh $bench} output]
    unset env(ROOT)
    list $status [string match "*the flow failed*" $output] [regexp -line {^\w+ = } $output]
} -result {1 1 0}

test bench-garbled {the bench exits non-zero on a garbled report and prints no figure} -body {
    finished_run $scratch slow_garbled.rpt
    set env(ROOT) $scratch
    set status [catch {exec tclsh $bench} output]
    unset env(ROOT)
    list $status [string match "*flow bench:*line 2 is not 'name = number'*" $output] [regexp -line {^\w+ = } $output]
} -result {1 1 0}

test bench-nan {the bench exits non-zero on a NaN slack, never printing it as 0} -body {
    finished_run $scratch slow.rpt slow_nan.rpt
    set env(ROOT) $scratch
    set status [catch {exec tclsh $bench} output]
    unset env(ROOT)
    list $status [string match "*not a finite number*" $output] [regexp -line {^setup_slack_fast_ns} $output]
} -result {1 1 0}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
