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

test compose-two-bases {with a second base, bit 0 growing 2 % a segment is composed exactly} {
    set saved $dtc::weight_bases
    set dtc::weight_bases {0 1920}
    proc bit0_delay {code starts weights} {
        set delay [model_delay $code $starts $weights]
        if {$code & 1} { set delay [expr {$delay + 0.02 * [lindex $weights 0] * ($code >> 7)}] }
        return $delay
    }
    set at [dict create]
    foreach code [dtc::element_codes {}] { dict lappend at $code [bit0_delay $code $starts $weights] }
    set delays [dtc::compose $at]
    set dtc::weight_bases $saved
    set worst 0.0
    for {set code 0} {$code < 2048} {incr code} {
        set worst [expr {max($worst, abs([lindex $delays $code] - [bit0_delay $code $starts $weights]))}]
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
    dtc::compose [dict remove [model_at $starts $weights] 127]
} -returnCodes error -result {the measured delays lack code 127}

test compose-missing-segment-start {a missing segment start fails} -body {
    dtc::compose [dict remove [model_at $starts $weights] 768]
} -returnCodes error -result {the measured delays lack code 768}

test compose-missing-weight {a missing binary weight code fails} -body {
    dtc::compose [dict remove [model_at $starts $weights] 1928]
} -returnCodes error -result {the measured delays lack code 1928}

test compose-segment-15 {segment 15 is composed from its own weights, so its heavy bit 5 makes the step into 1984 fall} {
    # Segments 0 to 14 carry the weights, segment 15 its own, with bit 5 heavy and bit 6 light
    set own {0.23 0.47 0.93 1.86 3.71 7.95 14.38}
    proc split_delay {code starts weights own} {
        return [model_delay $code $starts [expr {$code >= 1920 ? $own : $weights}]]
    }
    set at [dict create]
    foreach code [dtc::element_codes [dtc::check_codes 8 5]] { dict lappend at $code [split_delay $code $starts $weights $own] }
    set delays [dtc::compose $at]
    set worst 0.0
    for {set code 1920} {$code < 2048} {incr code} {
        set worst [expr {max($worst, abs([lindex $delays $code] - [split_delay $code $starts $weights $own]))}]
    }
    list [expr {$worst < 1e-9}] [format %.3f [expr {[lindex $delays 1984] - [lindex $delays 1983]}]]
} {1 -0.770}

test compose-span-line {segments without a measured end take their span on the line through the measured ones} {
    # The binary part grows by 0.1 ps a segment, so every span lies on the line through 0, 8 and 15
    proc growing_delay {code starts weights} {
        set m [expr {$code >> 7}]
        return [expr {[model_delay $code $starts $weights] + 0.1 * $m * ($code & 127) / 127.0}]
    }
    set at [dict create]
    foreach code [dtc::element_codes {}] { dict lappend at $code [growing_delay $code $starts $weights] }
    set delays [dtc::compose $at]
    lmap code {127 511 767 1407 2047} { format %.3f [expr {[lindex $delays $code] - [growing_delay $code $starts $weights]}] }
} {0.000 0.000 0.000 0.000 0.000}

test compose-measured-span {a measured end of segment 5 sets its span, and the line to segment 8 the spans of 6 and 7} {
    set at [model_at $starts $weights]
    dict set at 767 [expr {[model_delay 767 $starts $weights] + 0.3}]
    set delays [dtc::compose $at]
    list [format %.3f [expr {[lindex $delays 767] - [model_delay 767 $starts $weights]}]] \
        [format %.3f [expr {[lindex $delays 895] - [model_delay 895 $starts $weights]}]]
} {0.300 0.200}

test compose-check-not-fitted {a checking code inside a weight segment does not enter the fit} {
    set at [model_at $starts $weights]
    dict set at 1976 [expr {[model_delay 1976 $starts $weights] + 2.0}]
    format %.3f [expr {[lindex [dtc::compose $at] 1976] - [model_delay 1976 $starts $weights]}]
} 0.000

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

test rises-cubic {a curved edge sampled unevenly is read within 0.002 ps, where the straight line misses by 0.08 ps} {
    # v = 0.6 + 0.01 (t - 100) - 2e-5 (t - 100)^2 + 1e-7 (t - 100)^3, t in ps, crosses 0.6 V at 100 ps
    set times {60 81 97 113 131 150}
    set values [lmap t $times { expr {0.6 + 0.01 * ($t - 100) - 2e-5 * ($t - 100) ** 2 + 1e-7 * ($t - 100) ** 3} }]
    set line [lindex [measure::crossings $times $values 0.6 rise] 0]
    list [expr {abs([lindex [dtc::rises $times $values 0.6] 0] - 100) < 0.002}] [format %.2f [expr {$line - 100}]]
} {1 0.08}

test rises-line {a crossing without two steady samples on either side is read on the straight line} {
    lmap t [dtc::rises {0 1 2 3 4} {0 1.2 1.2 0 1.2} 0.6] { format %.2f $t }
} {0.50 3.50}

test rises-garbled {a garbled sample fails} -body {
    dtc::rises {0 1 2} {0 x 1.2} 0.6
} -returnCodes error -match glob -result {*not a finite number}

puts "dtc: fixed predecessor"

test sequence-known {each code follows the predecessor, the memory codes last} {
    dtc::sequence {5 2047 9 0 1024}
} {2047 0 1024 5 1024 9 1024 1024 1024 2047 1024 0 1024}

test sequence-memory {with the memory figure, code 0 is followed by 0 2047 2047 0} {
    lrange [dtc::sequence {5 2047 1024 0} 1] 5 end
} {1024 1024 2047 1024 0 0 2047 2047 0 1024}

test sequence-settle {settling periods of the predecessor come after the warmup} {
    dtc::sequence {5 9} 0 2
} {2047 0 1024 1024 1024 5 1024 9 1024}

test element-checks-first {the checking codes lead, each composing code follows once} {
    set codes [dtc::element_codes {1976 282}]
    list [lrange $codes 0 1] [llength $codes] [llength [lsort -unique $codes]]
} {{1976 282} 28 28}

test sequence-memory-missing {the memory figure without code 2047 fails} -body {
    dtc::sequence {5 1024 0} 1
} -returnCodes error -result {the memory figure needs codes 1024, 2047, 0}

test sequence-garbled {a code outside 11 bits fails} -body {
    dtc::sequence {5 4096}
} -returnCodes error -result {'4096' is not an 11-bit code}

test pairs-known {delays are kept by code and by the code before} {
    dtc::pairs {0 1024 5 1024 5 5} {800.0 1056.0 801.0 1056.1 801.2 801.3}
} {1024 {0 1056.0 5 1056.1} 5 {1024 {801.0 801.2} 5 801.3}}

test pairs-lengths {codes and delays of different lengths fail} -body {
    dtc::pairs {0 1024 5} {800.0 1056.0}
} -returnCodes error -result {3 codes and 2 delays differ in length}

test after-known {the delays after one code} {
    dtc::after [dtc::pairs {0 1024 5 1024 7 0 7} {800 1056 801 1056 802 800 803}] 1024
} {5 801 7 802}

# Run of a model DTC: 800 ps + 0.25 ps a code, 0.08 ps more after code 2047 than after 0,
# and a drift of 0.6 ps decaying by e in 4 periods
proc memory_part {codes k} {
    expr {$k ? 0.08 * [lindex $codes $k-1] / 2047.0 : 0.0}
}
proc drifting {codes} {
    set k -1
    lmap code $codes { expr {800.0 + 0.25 * $code + [memory_part $codes [incr k]] + 0.6 * exp(-$k / 4.0)} }
}

test corrected-drift {a decaying drift is taken out of every period, and the memory is kept} {
    set codes [dtc::sequence {5 300 2000 77 1500 640 9}]
    set corrected [dtc::corrected $codes [drifting $codes]]
    set worst 0.0
    set k 0
    foreach code $codes delay $corrected {
        set worst [expr {max($worst, abs($delay - 800.0 - 0.25 * $code - [memory_part $codes $k]))}]
        incr k
    }
    expr {$worst < 1e-6}
} 1

test corrected-no-drift {delays that do not drift are left as they are} {
    set codes {2047 1024 5 1024 9 1024 1024}
    dtc::corrected $codes {1311.75 1056.0 801.25 1056.0 802.25 1056.0 1056.0}
} {1311.75 1056.0 801.25 1056.0 802.25 1056.0 1056.0}

test corrected-few-markers {a run with fewer than four periods of the predecessor past the first fails} -body {
    dtc::corrected {1024 5 1024 9 1024} {1056.0 801.0 1056.0 802.0 1056.0}
} -returnCodes error -result {the run holds 2 periods of the predecessor 1024 after its first period, not at least 4}

test corrected-garbled {a garbled delay fails} -body {
    dtc::corrected {2047 1024 5 1024 1024 1024} {1311.75 1056.0 abc 1056.0 1056.0 1056.0}
} -returnCodes error -match glob -result {*'abc'*}

puts "dtc: code memory"

# Code 0 after 0, 1024 and 2047 reads 800.00, 800.03 and 800.08 ps (the last twice, 800.07 and
# 800.09); code 2047 1311.80, 1311.78, 1311.75; code 1024 1056.02 after each
set table {
    0 {0 800.00 1024 800.03 2047 {800.07 800.09}}
    2047 {0 1311.80 1024 1311.78 2047 1311.75}
    1024 {0 1056.02 1024 1056.02 2047 1056.02}
}

test memory-known {the largest spread over the codes before is read at code 0} {
    format %.3f [dtc::memory $table {0 1024 2047} {0 1024 2047}]
} 0.080

test memory-two-before {two codes before, at 1024 and 2047 only} {
    format %.3f [dtc::memory $table {1024 2047} {0 2047}]
} 0.050

test memory-missing {a code not measured after one of the codes before fails} -body {
    dtc::memory [dict remove $table 2047] {0 2047} {0 2047}
} -returnCodes error -result {the delays lack code 2047 after code 0}

test memory-one-before {one code before is no memory} -body {
    dtc::memory $table {0} {1024}
} -returnCodes error -result {the memory needs at least two codes before}

test memory-garbled {a garbled delay fails} -body {
    dtc::memory {0 {0 800.0 2047 abc}} {0} {0 2047}
} -returnCodes error -match glob -result {*'abc'*}

test memory-slope-known {code 1024 after 0, 512, 1024 and 2047, on a line of 0.1 ps over the range} {
    set pairs {1024 {0 1056.00 512 {1056.02 1056.03} 1024 1056.05 2047 1056.10}}
    lmap value [dtc::memory_slope $pairs 1024] { format %.3f $value }
} {0.100 5.000}

test memory-slope-one-before {a code that follows one code only fails} -body {
    dtc::memory_slope {5 {1024 {801.0 801.1}}} 5
} -returnCodes error -result {code 5 follows fewer than two codes}

test memory-slope-missing {a code that was not measured fails} -body {
    dtc::memory_slope {5 {1024 801.0}} 7
} -returnCodes error -result {the delays lack code 7}

puts "dtc: largest steps"

test worst-falling-first {the falling step into segment 11 is picked before the rising one into 6} {
    dtc::worst_steps [dtc::compose [model_at $starts $weights]] 2
} {1408 768}

test worst-rising-first {with every delay negated, the same two steps are picked in the same order} {
    dtc::worst_steps [lmap delay [dtc::compose [model_at $starts $weights]] { expr {-$delay} }] 2
} {1408 768}

test worst-equal {of equal steps the lower code comes first} {
    dtc::worst_steps {0.0 0.5 0.5 1.0 1.0} 2
} {1 3}

test worst-garbled {a count of no steps fails} -body {
    dtc::worst_steps {0.0 0.5 1.0} 0
} -returnCodes error -result {'0' is not a count of steps}

test largest-measured-replaces {a measured step replaces the composed one, and the figure falls to the next} {
    set delays [dtc::compose [model_at $starts $weights]]
    lmap value [dtc::largest_step $delays {1408 -0.400}] { format %.3f $value }
} {0.870 768.000}

test largest-measured-larger {a measured step larger than every composed one sets the figure} {
    set delays [dtc::compose [model_at $starts $weights]]
    lmap value [dtc::largest_step $delays {768 1.200 1408 -0.400}] { format %.3f $value }
} {1.200 768.000}

test largest-either-order {the measured steps may come in either order} {
    set delays [dtc::compose [model_at $starts $weights]]
    expr {[dtc::largest_step $delays {768 0.9 1408 -1.1}] eq [dtc::largest_step $delays {1408 -1.1 768 0.9}]}
} 1

test largest-garbled {a measured step at code 0 or a garbled step fails} -body {
    list [catch {dtc::largest_step {0.0 0.5 1.0} {0 0.5}} a] $a [catch {dtc::largest_step {0.0 0.5 1.0} {2 x}} b] $b
} -match glob -result {1 {'0' is not the upper code of a step} 1 {*'x'*}}

test boundary-composed {a composed boundary step that stands 0.16 ps above the measured ones is measured} {
    set delays [dtc::compose [model_at $starts $weights]]
    dtc::boundary_to_measure $delays {1408 -0.400 1024 0.710}
} 768

test boundary-close {a composed boundary step within 0.05 ps of a measured one is kept} {
    set delays [dtc::compose [model_at $starts $weights]]
    dtc::boundary_to_measure $delays {1408 -0.400 1024 0.850}
} {}

test boundary-measured {a figure that rests on a measured step needs nothing more} {
    set delays [dtc::compose [model_at $starts $weights]]
    dtc::boundary_to_measure $delays {1408 -1.030 768 0.870}
} {}

test boundary-inside {a composed step inside a segment is not measured again} {
    # Bit 6 read 1.5 ps heavy at its base, so every step into 128m + 64 stands above the measured ones
    set at [model_at $starts $weights]
    dict set at 1984 [expr {[model_delay 1984 $starts $weights] + 1.5}]
    set delays [dtc::compose $at]
    set largest [dtc::largest_step $delays {1408 -0.4 768 0.5}]
    list [expr {[lindex $largest 1] % 128}] [expr {[lindex $largest 0] > 1.5}] [dtc::boundary_to_measure $delays {1408 -0.4 768 0.5}]
} {64 1 {}}

test boundary-garbled {a garbled measured step fails} -body {
    dtc::boundary_to_measure {0.0 0.5 1.0} {2 x}
} -returnCodes error -match glob -result {*'x'*}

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
proc mock_bench {extra {memory 0.0} {drift 0.0} {seed ""}} {
    set folder [makeDirectory dtc_bench_mock]
    set script [file join $::here cases dtc_bench_mock.tcl]
    set status [catch {exec [info nameofexecutable] $script $folder $extra $memory $drift $seed 2>@1} output]
    return [list $status $output]
}

proc mock_figures {output} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] { dict set figures $name $value }
    return $figures
}

test bench-known {the bench's figures of a DTC of 0.25 ps a code and 9 ps of detector load} {
    lassign [mock_bench 0.0] status output
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] { dict set figures $name $value }
    list $status [dict get $figures range_ps] [dict get $figures step_max_ps] [dict get $figures delay0_ps] \
        [dict get $figures load_shift_ps] [dict get $figures pushing_ps_per_mv] [dict get $figures ramp_margin_v] \
        [dict get $figures ramp_wiring_ff]
} {0 511.75 0.25 809 9 20.47 0.186 3}

test bench-memory {a DTC whose delay grows 0.08 ps with the code before from 0 to 2047 prints that memory} {
    lassign [mock_bench 0.0 0.08] status output
    list $status [format %.3f [dict get [mock_figures $output] memory_ps]]
} {0 0.080}

test bench-drift {a drift of 0.6 ps at the start of each run and 0.08 ps of memory leave the figures within 0.01 ps} {
    lassign [mock_bench 0.0 0.08 0.6] status output
    set figures [mock_figures $output]
    list $status [expr {abs([dict get $figures range_ps] - 511.75) < 0.01}] [expr {abs([dict get $figures step_max_ps] - 0.25) < 0.01}] \
        [expr {abs([dict get $figures memory_ps] - 0.08) < 0.01}]
} {0 1 1 1}

test bench-sample {a mismatch sample runs the sweep alone and prints its figures only} {
    lassign [mock_bench 0.0 0.0 0.0 3] status output
    list $status [lsort [dict keys [mock_figures $output]]] [string match *dtc_loaded* $output]
} {0 {inl_ps ramp_wiring_ff range_ps step_max_ps} 0}

test bench-delays-file {the bench writes every measured code with the detectors' shift} {
    mock_bench 0.0
    set channel [open [file join [temporaryDirectory] dtc_bench_mock dtc_delays.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} {29 {# code delay_ps (after code 1024, without the pfd and bbpd blocks, plus their 9.000 ps)} {0 809.0000} {2047 1320.7500}}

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
