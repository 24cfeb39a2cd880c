# DTC bench procs on known answers

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib dtc.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Delay of a model DTC: each 128-code segment has its own start, and the seven binary bits
# their own weights, so the delay is affine in the bits within a segment
proc model_delay {code starts weights} {
    set delay [lindex $starts [expr {$code >> 7}]]
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} { set delay [expr {$delay + [lindex $weights $bit]}] }
    }
    return $delay
}

# Measured delays of the model DTC at the codes that the bench runs
proc model_at {starts weights} {
    set at [dict create]
    foreach code [dtc::element_codes [dtc::check_codes 8 5]] {
        dict lappend at $code [model_delay $code $starts $weights]
    }
    return $at
}

# Segment starts 30 ps apart, segment 5 early by 0.4 ps and segments 11 to 15 by 1.5 ps,
# and weights that are not exact powers of two
set starts {}
for {set m 0} {$m < 16} {incr m} { lappend starts [expr {800.0 + 30.0 * $m - ($m == 5 ? 0.4 : 0.0) - ($m >= 11 ? 1.5 : 0.0)}] }
set weights {0.23 0.47 0.93 1.86 3.71 7.45 14.88}

puts "dtc: composition"

test compose-exact {the composition gives back every code of a DTC that is affine in its bits} {
    set delays [dtc::compose [model_at $starts $weights]]
    set worst 0.0
    for {set code 0} {$code < 2048} {incr code} {
        set worst [expr {max($worst, abs([lindex $delays $code] - [model_delay $code $starts $weights]))}]
    }
    list [llength $delays] [expr {$worst < 1e-9}]
} {2048 1}

test compose-segment-steps {the steps into segments 5, 6 and 11 carry the segments' errors with their signs} {
    set delays [dtc::compose [model_at $starts $weights]]
    lmap code {640 768 1408} { format %.3f [expr {[lindex $delays $code] - [lindex $delays $code-1]}] }
} {0.070 0.870 -1.030}

test compose-step-figure {the largest step is the falling step into segment 11, not the rising one into 6} {
    format %.3f [measure::dtc_step_max_ps [dtc::compose [model_at $starts $weights]]]
} 1.030

test compose-weights-by-segment {binary weights that grow by 1 % a segment are composed exactly} {
    set at [dict create]
    set codes [dtc::element_codes [dtc::check_codes 8 5]]
    proc scaled_delay {code starts weights} {
        set m [expr {$code >> 7}]
        set delay [lindex $starts $m]
        for {set bit 0} {$bit < 7} {incr bit} {
            if {($code >> $bit) & 1} { set delay [expr {$delay + [lindex $weights $bit] * (1 + 0.01 * $m)}] }
        }
        return $delay
    }
    foreach code $codes { dict lappend at $code [scaled_delay $code $starts $weights] }
    set delays [dtc::compose $at]
    set worst 0.0
    foreach code {5 300 1000 1500 2040} {
        set worst [expr {max($worst, abs([lindex $delays $code] - [scaled_delay $code $starts $weights]))}]
    }
    expr {$worst < 1e-9}
} 1

test compose-repeats {repeated measures of a code are averaged} {
    set at [model_at $starts $weights]
    dict set at 0 [list 799.0 801.0]
    format %.3f [lindex [dtc::compose $at] 0]
} 800.000

test compose-weights {the fit finds the binary weights from the codes above the base} {
    lmap weight [dtc::binary_weights [model_at $starts $weights]] { format %.2f $weight }
} {0.23 0.47 0.93 1.86 3.71 7.45 14.88}

test compose-missing-segment-end {a missing segment end fails} -body {
    dtc::compose [dict remove [model_at $starts $weights] 767]
} -returnCodes error -result {the measured delays lack code 767}

test compose-missing-weight {a missing binary weight code fails} -body {
    dtc::compose [dict remove [model_at $starts $weights] 264]
} -returnCodes error -result {the measured delays lack code 264}

test compose-garbled-delay {a garbled delay fails} -body {
    set at [model_at $starts $weights]
    dict set at 384 {900.1 abc}
    dtc::compose $at
} -returnCodes error -match glob -result {code 384 holds 'abc'*}

test compose-garbled-code {a code outside 11 bits fails} -body {
    set at [model_at $starts $weights]
    dict set at 2048 {1300.0}
    dtc::compose $at
} -returnCodes error -result {'2048' is not an 11-bit code}

test compose-empty {an empty set of delays fails} -body {
    dtc::compose {}
} -returnCodes error -result {the measured delays lack code 0}

test compose-not-dictionary {a list of odd length fails} -body {
    dtc::compose {0 800.0 127}
} -returnCodes error -result {the measured delays are not a dictionary of codes}

puts "dtc: edge delays"

test edge-delays-known {fb 0.8 ns and 1.1 ns after div, the first edge skipped} {
    set times {0 1e-9 2e-9 8e-9 9e-9 10e-9 16e-9 17e-9 18e-9}
    set div {0 1.2 1.2 0 1.2 1.2 0 1.2 1.2}
    set fb {0 0 1.2 0 0 1.2 0 0 1.2}
    # div crosses 0.6 V at 0.5, 8.5 and 16.5 ns; fb at 1.5, 9.5 and 17.5 ns
    lmap delay [dtc::edge_delays $times $div $fb 0.6 3 1 test] { format %.1f $delay }
} {1000.0 1000.0}

test edge-delays-missing-fb {a missing fb edge fails} -body {
    dtc::edge_delays {0 1e-9 2e-9 8e-9 9e-9} {0 1.2 1.2 0 1.2} {0 0 1.2 1.2 1.2} 0.6 2 0 test
} -returnCodes error -result {test: fb rose 1 times for 2 div edges}

test edge-delays-fb-before {an fb edge before its div edge fails} -body {
    dtc::edge_delays {0 1e-9 2e-9} {0 0 1.2} {0 1.2 1.2} 0.6 1 0 test
} -returnCodes error -match glob -result {test: fb at * does not follow div at *}

puts "dtc: ramp margin"

# Ramp from 1.16 V with plates falling at 0.1 and 0.2 ns, and a sense that rises at 0.6 ns
set times {0 0.1e-9 0.2e-9 0.3e-9 0.6e-9 1e-9}
set ramp {1.16 1.10 0.84 0.80 0.68 0.52}
set plate_a {1.2 1.2 0.0 0.0 0.0 0.0}
set plate_b {1.2 1.2 0.6 0.0 0.0 0.0}

test ramp-start-known {the ramp is read where the last plate falls below vdd/10} {
    # plate_a crosses 0.12 V at 0.18 ns and plate_b at 0.28 ns, where the ramp is at 0.808 V
    format %.3f [dtc::ramp_start $times $ramp [list $plate_a $plate_b] 1.2 0.05e-9]
} 0.808

test ramp-start-order {the plates may come in any order} {
    format %.3f [dtc::ramp_start $times $ramp [list $plate_b $plate_a] 1.2 0.05e-9]
} 0.808

test ramp-start-no-fall {a plate that never falls fails} -body {
    dtc::ramp_start $times $ramp [list $plate_a {1.2 1.2 1.2 1.2 1.2 1.2}] 1.2 0.05e-9
} -returnCodes error -match glob -result {a bottom plate does not fall*}

test ramp-start-no-plates {no plates fail} -body {
    dtc::ramp_start $times $ramp {} 1.2 0.05e-9
} -returnCodes error -match glob -result {*at least one bottom plate}

test ramp-start-garbled {a garbled supply fails} -body {
    dtc::ramp_start $times $ramp [list $plate_a] x 0.05e-9
} -returnCodes error -match glob -result {*not a finite number}

test trip-known {sense falls through 0.6 V where the ramp is at 0.70 V} {
    format %.3f [dtc::trip_level {0.5 0.6 0.7 0.8 0.9} {1.2 1.1 0.6 0.1 0.0} 1.2]
} 0.700

test trip-never {a comparator that never switches fails} -body {
    dtc::trip_level {0.5 0.6 0.7 0.8} {1.2 1.2 1.1 1.0} 1.2
} -returnCodes error -result {sense crosses vdd/2 0 times over the ramp sweep, not once}

test trip-garbled {a garbled sense sample fails} -body {
    dtc::trip_level {0.5 0.6 0.7} {1.2 nan 0.0} 1.2
} -returnCodes error -match glob -result {*not a finite number}

puts "dtc: bench on synthetic waveforms"

# Run the bench on the model DTC of tests/cases/dtc_bench_mock.tcl and return its figures
proc mock_bench {extra} {
    set folder [makeDirectory dtc_bench_mock]
    set script [file join $::here cases dtc_bench_mock.tcl]
    set status [catch {exec [info nameofexecutable] $script $folder $extra 2>@1} output]
    return [list $status $output]
}

test bench-known {the bench's figures of a DTC of 0.25 ps a code and 9 ps of detector load} {
    lassign [mock_bench 0.0] status output
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] { dict set figures $name $value }
    list $status [dict get $figures range_ps] [dict get $figures step_max_ps] [dict get $figures delay0_ps] \
        [dict get $figures load_shift_ps] [dict get $figures pushing_ps_per_mv] [dict get $figures ramp_margin_v] \
        [dict get $figures ramp_wiring_ff]
} {0 511.75 0.25 809 9 20.47 0.186 3}

test bench-delays-file {the bench writes every measured code with the detectors' shift} {
    mock_bench 0.0
    set channel [open [file join [temporaryDirectory] dtc_bench_mock dtc_delays.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} {58 {# code delay_ps (measured without the pfd and bbpd blocks, plus their 9.000 ps)} {0 809.0000} {2047 1320.7500}}

test bench-load-changes-range {detectors that shift full scale 1 ps more than code 0 fail the bench} {
    lassign [mock_bench 1.0] status output
    list $status [string match {*the pfd and bbpd blocks change the DTC's range by 1.0*} $output]
} {1 1}

test bench-load-small-shift {detectors that shift full scale 0.3 ps more than code 0 pass the check} {
    lassign [mock_bench 0.3] status output
    list $status [regexp -line {^load_shift_ps = 9.15$} $output]
} {0 1}

puts "dtc: run length"

test stop-after-last-code {a run of four codes stops as div falls after the fourth edge} {
    format %.1f [expr {[dtc::stop_time 4] * 1e9}]
} 30.0

test stop-no-codes {a run of no codes, or of a count that is not a number, fails} -body {
    list [catch {dtc::stop_time 0}] [catch {dtc::stop_time four}]
} -result {1 1}

test ramp-wiring-sum {the capacitors on ramp inside the dtc are summed, in either order and with suffixes} -body {
    set netlist ".subckt other ramp vss\nC1 ramp vss 9f\n.ends\n.subckt dtc div ramp vss\nCw1 ramp vss 1.5e-15\nCw2 mid0 RAMP 2f\nCw3 mid0 vss 7f\nC4 ramp x 500a\nXc ramp vss cap_cmim w=2u l=2u\n.ends\n"
    format %.3f [dtc::ramp_wiring_ff $netlist]
} -result 4.000

test ramp-wiring-garbled {a capacitor value that cannot be read fails} -body {
    dtc::ramp_wiring_ff ".subckt dtc ramp vss\nCw1 ramp vss abc\n.ends\n"
} -returnCodes error -match glob -result {ramp wiring: cannot read*}

# Report in the plain form that CI reads
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "dtc: $passed passed, $failed failed"
exit [expr {$failed > 0}]
