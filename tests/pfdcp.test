# Detector-and-pump measurements on known answers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib pfdcp.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Make a ripple of amplitude a at f on a ramp, n samples a period, over whole periods
proc ripple {a f periods n slope {offset 0.6}} {
    set times {}; set values {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= $periods * $n} {incr i} {
        set t [expr {$i / ($f * $n)}]
        lappend times $t
        lappend values [expr {$offset + $slope * $t + $a * sin(2 * $pi * $f * $t + 0.3)}]
    }
    return [list $times $values]
}

# Overlap of up and dn pulses

test overlap-later-dn {dn rising 20 ps after up, both falling together: the overlap is the dn pulse} {
    set found [pfdcp::overlaps {1.00e-9 9.00e-9} {1.18e-9 9.18e-9} {1.02e-9 9.02e-9} {1.18e-9 9.18e-9}]
    list [llength $found] [near [lindex $found 0] 160e-12 1e-15] [near [lindex $found 1] 160e-12 1e-15]
} {2 1 1}

test overlap-later-up {up rising 30 ps after dn and falling 10 ps before it} {
    set found [pfdcp::overlaps {1.03e-9} {1.17e-9} {1.00e-9} {1.18e-9}]
    near [lindex $found 0] 140e-12 1e-15
} 1

test overlap-open-pulse {an up pulse still high at the end is skipped} {
    set found [pfdcp::overlaps {1.0e-9 9.0e-9} {1.2e-9} {1.0e-9 9.0e-9} {1.2e-9 9.2e-9}]
    llength $found
} 1

test overlap-none {pulses that never meet fail} -body {
    pfdcp::overlaps {1.0e-9} {1.2e-9} {2.0e-9} {2.2e-9}
} -returnCodes error -match glob -result {*no up pulse overlaps*}

test overlap-garbled {a garbled crossing fails} -body {
    pfdcp::overlaps {1.0e-9 x} {1.2e-9} {1.0e-9} {1.2e-9}
} -returnCodes error -match glob -result {*not a finite number*}

# Tone over one period

test tone-amplitude {a 100 uV ripple at 125 MHz reads 100 uV} {
    lassign [ripple 100e-6 125e6 4 400 0.0] times values
    near [pfdcp::period_tone $times $values 16e-9 125e6] 100e-6 0.5e-6
} 1

test tone-ramp {a ramp of 1 mV a period under the ripple is taken out} {
    lassign [ripple 100e-6 125e6 4 400 [expr {1e-3 / 8e-9}]] times values
    near [pfdcp::period_tone $times $values 16e-9 125e6] 100e-6 2e-6
} 1

test tone-ramp-only {a bare ramp reads almost no tone} {
    lassign [ripple 0.0 125e6 4 400 [expr {1e-3 / 8e-9}]] times values
    expr {[pfdcp::period_tone $times $values 16e-9 125e6] < 2e-6}
} 1

test tone-half-amplitude {half the ripple reads half, not the same} {
    lassign [ripple 50e-6 125e6 4 400 0.0] times values
    near [pfdcp::period_tone $times $values 16e-9 125e6] 50e-6 0.5e-6
} 1

test tone-short-record {a record without the period before fails} -body {
    lassign [ripple 100e-6 125e6 1 400 0.0] times values
    pfdcp::period_tone $times $values 0.0 125e6
} -returnCodes error -match glob -result {*two whole periods*}

# Secant step of the locked-phase search

test secant-line {charge 2 fC at 10 ps and -1 fC at 4 ps gives 6 ps} {
    near [pfdcp::secant {10e-12 4e-12} {2e-15 -1e-15}] 6e-12 1e-18
} 1

test secant-order {the same runs in the other order give the same offset} {
    near [pfdcp::secant {4e-12 10e-12} {-1e-15 2e-15}] 6e-12 1e-18
} 1

test secant-flat {equal charges fail} -body {
    pfdcp::secant {4e-12 10e-12} {1e-15 1e-15}
} -returnCodes error -match glob -result {*same charge*}

test secant-missing {one run is not enough} -body {
    pfdcp::secant {4e-12} {1e-15}
} -returnCodes error -match glob -result {*at least 2*}

# Pump mismatch

test mismatch-worst {the worst point of the sweep is found, up high or down high} {
    format %.3f [pfdcp::mismatch_pct {240 245 250} {240 240 255}]
} 2.062

test mismatch-order {swapping up and down gives the same figure} {
    format %.3f [pfdcp::mismatch_pct {240 240 255} {240 245 250}]
} 2.062

test mismatch-sign {a current of the wrong sign fails} -body {
    pfdcp::mismatch_pct {240 -240} {240 240}
} -returnCodes error -match glob -result {*not positive*}

test mismatch-length {sweeps of different length fail} -body {
    pfdcp::mismatch_pct {240 240} {240}
} -returnCodes error -match glob -result {*differ in length*}

# Interpolation in a sweep

test at-middle {0.6 V between 0.55 and 0.65 V} {
    near [pfdcp::at {0.55 0.65} {240 250} 0.6] 245 1e-9
} 1

test at-outside {a point outside the sweep fails} -body {
    pfdcp::at {0.35 0.85} {240 250} 0.9
} -returnCodes error -match glob -result {*outside the sweep*}

# Range of the pump current over the window

test range-ends {the least current at 0.35 V on up and the greatest at 0.85 V on down} {
    pfdcp::current_range {0.35 0.6 0.85} {203 211 213} {204 212 214.5} {0.35 0.6 0.85}
} {203.0 214.5}

test range-order {up and down swapped give the same range} {
    pfdcp::current_range {0.35 0.6 0.85} {204 212 214.5} {203 211 213} {0.35 0.6 0.85}
} {203.0 214.5}

test range-between {a point between two sweep steps is interpolated} {
    pfdcp::current_range {0.3 0.4} {200 210} {220 230} {0.35}
} {205.0 225.0}

test range-half-pump {a halved pump reads half} {
    pfdcp::current_range {0.35 0.85} {120 124} {121 125} {0.35 0.85}
} {120.0 125.0}

test range-reversed {a current of the wrong sign fails} -body {
    pfdcp::current_range {0.35 0.85} {203 213} {-204 -214} {0.35 0.85}
} -returnCodes error -match glob -result {*not positive*}

test range-garbled {a garbled current fails} -body {
    pfdcp::current_range {0.35 0.85} {203 nan} {204 214} {0.35 0.85}
} -returnCodes error -match glob -result {*not a finite number*}

test range-short {a sweep shorter than its voltages fails} -body {
    pfdcp::current_range {0.35 0.6 0.85} {203 213} {204 214} {0.35 0.85}
} -returnCodes error -match glob -result {*differ in length*}

# Feedback clock of the held-vctrl runs

test pulse-train-points {two pulses of 2 ns with 100 ps edges} {
    pfdcp::pulse_train {1e-9 9e-9} 2e-9 100e-12 1.2
} {PWL(0 0 1e-09 0 1.1e-09 1.2 3.1e-09 1.2 3.2e-09 0 9e-09 0 9.1e-09 1.2 1.11e-08 1.2 1.12e-08 0)}

test pulse-train-close {an edge before the pulse ahead of it has fallen fails} -body {
    pfdcp::pulse_train {1e-9 3e-9} 2e-9 100e-12 1.2
} -returnCodes error -match glob -result {*does not follow*}

test pulse-train-garbled {a garbled edge time fails} -body {
    pfdcp::pulse_train {1e-9 nan} 2e-9 100e-12 1.2
} -returnCodes error -match glob -result {*not a finite number*}

# Pulse widths by window

test widths-in {one pulse a window, widths 0.2, 1.7 and 0.25 ns} {
    set found [pfdcp::widths_in {{1e-9 1.2e-9} {9e-9 10.7e-9} {17e-9 17.25e-9}} {0 8e-9 16e-9} 8e-9]
    list [near [lindex $found 0] 0.2e-9 1e-18] [near [lindex $found 1] 1.7e-9 1e-18] [near [lindex $found 2] 0.25e-9 1e-18]
} {1 1 1}

test widths-missing {a window without a pulse fails} -body {
    pfdcp::widths_in {{1e-9 1.2e-9} {17e-9 17.25e-9}} {0 8e-9 16e-9} 8e-9
} -returnCodes error -match glob -result {*0 pulses start*}

test widths-double {a window with two pulses fails} -body {
    pfdcp::widths_in {{1e-9 1.2e-9} {3e-9 3.2e-9}} {0} 8e-9
} -returnCodes error -match glob -result {*2 pulses start*}

# Pump currents from two late and two early cycles

# Make the charges of four cycles from their currents and edge charges
proc cycle_charges {up down up_widths down_widths late_edge early_edge} {
    set charges {}
    foreach up_width $up_widths down_width $down_widths edge [list $late_edge $late_edge $early_edge $early_edge] {
        lappend charges [expr {$up * $up_width - $down * $down_width + $edge}]
    }
    return $charges
}

set up_widths {1.20e-9 2.20e-9 0.21e-9 0.22e-9}
set down_widths {0.27e-9 0.28e-9 1.27e-9 2.27e-9}

test currents-up-high {up 240 uA and down 235 uA come back, whatever the edge charges} {
    lassign [pfdcp::pump_currents [cycle_charges 240e-6 235e-6 $up_widths $down_widths 3e-15 -2e-15] $up_widths $down_widths] up down
    list [near $up 240e-6 1e-12] [near $down 235e-6 1e-12]
} {1 1}

test currents-down-high {up 230 uA and down 250 uA come back with negative late edges} {
    lassign [pfdcp::pump_currents [cycle_charges 230e-6 250e-6 $up_widths $down_widths -4e-15 5e-15] $up_widths $down_widths] up down
    list [near $up 230e-6 1e-12] [near $down 250e-6 1e-12]
} {1 1}

test currents-mismatch {240 and 235 uA give 2.105 % either way round} {
    lassign [pfdcp::pump_currents [cycle_charges 240e-6 235e-6 $up_widths $down_widths 3e-15 -2e-15] $up_widths $down_widths] up down
    list [format %.3f [pfdcp::mismatch_pct [list $up] [list $down]]] [format %.3f [pfdcp::mismatch_pct [list $down] [list $up]]]
} {2.105 2.105}

test currents-swapped {charges of a pump with swapped sides give negative currents, which the mismatch refuses} -body {
    lassign [pfdcp::pump_currents [cycle_charges -240e-6 -235e-6 $up_widths $down_widths 0 0] $up_widths $down_widths] up down
    pfdcp::mismatch_pct [list $up] [list $down]
} -returnCodes error -match glob -result {*not positive*}

test currents-same-widths {pairs of equal widths fail} -body {
    pfdcp::pump_currents {1e-15 2e-15 3e-15 4e-15} {1.2e-9 1.2e-9 0.21e-9 0.21e-9} {0.27e-9 0.27e-9 1.27e-9 1.27e-9}
} -returnCodes error -match glob -result {*cannot be told apart*}

test currents-short {three cycles fail} -body {
    pfdcp::pump_currents {1e-15 2e-15 3e-15} {1.2e-9 2.2e-9 0.21e-9} {0.27e-9 0.28e-9 1.27e-9}
} -returnCodes error -match glob -result {*at least 4*}

test currents-long {five cycles fail} -body {
    pfdcp::pump_currents {1e-15 2e-15 3e-15 4e-15 5e-15} {1.2e-9 2.2e-9 0.21e-9 0.22e-9 0.2e-9} {0.27e-9 0.28e-9 1.27e-9 2.27e-9 0.2e-9}
} -returnCodes error -match glob -result {*not 4*}

test currents-garbled {a failed measure fails} -body {
    pfdcp::pump_currents {1e-15 failed 3e-15 4e-15} $up_widths $down_widths
} -returnCodes error -match glob -result {*not a finite number*}

# Largest excursion of the dummy node

proc excursion_record {deviations} {
    set times {}; set vctrl {}; set dummy {}
    set i 0
    foreach deviation $deviations {
        lappend times [expr {$i * 1e-9}] [expr {$i * 1e-9 + 0.5e-9}]
        lappend vctrl 0.35 0.35
        lappend dummy 0.352 [expr {0.35 + $deviation}]
        incr i
    }
    return [list $times $vctrl $dummy]
}

test excursion-low-worst {+30 mV then -50 mV reads 50 mV} {
    lassign [excursion_record {0.03 -0.05 0.0}] times vctrl dummy
    near [pfdcp::largest_excursion $times $vctrl $dummy 0 2.5e-9] 0.05 1e-12
} 1

test excursion-high-worst {-30 mV then +50 mV reads 50 mV} {
    lassign [excursion_record {-0.03 0.05 0.0}] times vctrl dummy
    near [pfdcp::largest_excursion $times $vctrl $dummy 0 2.5e-9] 0.05 1e-12
} 1

test excursion-window {a larger excursion outside the window is left out} {
    lassign [excursion_record {0.2 -0.02 0.01}] times vctrl dummy
    near [pfdcp::largest_excursion $times $vctrl $dummy 1e-9 2.5e-9] 0.02 1e-12
} 1

test excursion-short {a window past the record fails} -body {
    lassign [excursion_record {0.01 0.02}] times vctrl dummy
    pfdcp::largest_excursion $times $vctrl $dummy 0 5e-9
} -returnCodes error -match glob -result {*does not cover*}

test excursion-garbled {a garbled sample fails} -body {
    pfdcp::largest_excursion {0 1e-9 2e-9} {0.35 0.35 0.35} {0.35 x 0.35} 0 2e-9
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
