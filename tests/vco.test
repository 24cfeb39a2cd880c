# Oscillator measurements on known answers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib vco.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Make rising edges of f0 + deviation sin(2 pi fm t + angle) + drift t over span
proc fm_edges {f0 deviation fm span {angle 0.4} {drift 0.0}} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $fm}]
    set edges {}
    set t 0.0
    for {set k 1} {$k <= int($f0 * $span)} {incr k} {
        set t [expr {$t + 1.0 / $f0}]
        for {set i 0} {$i < 6} {incr i} {
            set phase [expr {$f0 * $t + $drift * $t * $t / 2 - $deviation / $w * cos($w * $t + $angle) + $deviation / $w * cos($angle)}]
            set frequency [expr {$f0 + $drift * $t + $deviation * sin($w * $t + $angle)}]
            set t [expr {$t - ($phase - $k) / $frequency}]
        }
        lappend edges $t
    }
    return $edges
}

test phase-pushing-known {64 kHz of deviation under 10 mV reads 6.4 MHz/V} {
    set k [vco::phase_pushing [fm_edges 3.85e9 64e3 10e6 100e-9] 10e6 0.01]
    near $k 6.4e6 0.03e6
} 1

test phase-pushing-scales {twice the deviation reads twice, half the ripple reads twice} {
    set edges [fm_edges 3.85e9 128e3 10e6 100e-9 2.0]
    list [near [vco::phase_pushing $edges 10e6 0.01] 12.8e6 0.06e6] [near [vco::phase_pushing $edges 10e6 0.02] 6.4e6 0.03e6]
} {1 1}

test phase-pushing-drift {a settling drift of 2 MHz over the window leaves the tone} {
    set k [vco::phase_pushing [fm_edges 3.85e9 64e3 10e6 100e-9 1.0 2e13] 10e6 0.01]
    near $k 6.4e6 0.2e6
} 1

test phase-pushing-none {no ripple reads nearly nothing} {
    expr {[vco::phase_pushing [fm_edges 3.85e9 0.0 10e6 100e-9] 10e6 0.01] < 0.05e6}
} 1

test phase-pushing-garbled {a garbled edge fails} -body {
    vco::phase_pushing {1e-9 2e-9 x 4e-9 5e-9 6e-9 7e-9 8e-9} 10e6 0.01
} -returnCodes error -match glob -result {*not a finite number*}

test phase-pushing-order {edges out of order fail} -body {
    vco::phase_pushing {1e-9 2e-9 3e-9 2.5e-9 5e-9 6e-9 7e-9 8e-9} 10e6 0.01
} -returnCodes error -match glob -result {*not in time order*}

test phase-pushing-ripple {a ripple of zero volts fails} -body {
    vco::phase_pushing [fm_edges 3.85e9 64e3 10e6 100e-9] 10e6 0
} -returnCodes error -match glob -result {*must be positive*}

test band-levels {band 22 is 10110, MSB first} {
    vco::band_levels 22 1
} {4 1 3 0 2 1 1 1 0 0}

test band-levels-range {band 32 fails} -body {
    vco::band_levels 32
} -returnCodes error -match glob -result {band must be an integer*}

# Points of a session's log

set good_point "vco_point 16 0.6 6.0e-10 1.9e-09 0.30 -0.0024 0.25 0.81 0.29 2.2e-09 2.2e-09"
set second_point "vco_point 17 0.6 6.0e-10 1.8e-09 0.31 -0.0024 0.26 0.81 0.29 2.2e-09 2.2e-09"

test collect-good {two points that ran give their cycles over their timed spans} {
    set log "vco_begin 16 0.6\n$good_point\nvco_begin 16 0.6\n$good_point\nvco_begin 17 0.6\n$second_point\n"
    set found [vco::collect deck $log {{16 0.6} {17 0.6}}]
    set f16 [dict get $found frequencies 16,0.6]
    set f17 [dict get $found frequencies 17,0.6]
    list [near $f16 [expr {$vco::cycles / 1.3e-9}] 1e3] [near $f17 [expr {$vco::cycles / 1.2e-9}] 1e3] [llength [dict get $found failures]] [dict get $vco::extra(16,0.6) vbc]
} {1 1 0 0.25}

test collect-timestep {a transient that stopped names its band and vctrl and keeps the others} {
    set log "vco_begin 16 0.6\n$good_point\nvco_begin 16 0.6\n$good_point\nvco_begin 17 0.6\n"
    append log "doAnalyses: TRAN:  Timestep too small; time = 2.0e-10\ntran simulation(s) aborted\n"
    append log "vco_point 17 0.6 0 0 0 0 0 0 0 2.0e-10 2.2e-09\n"
    set found [vco::collect deck $log {{16 0.6} {17 0.6}} "ngspice reported 'Timestep too small'"]
    set failure [lindex [dict get $found failures] 0]
    list [dict exists [dict get $found frequencies] 16,0.6] [lrange $failure 0 1] [string match "the transient stopped at 0.200 ns of 2.200 ns (*Timestep too small*" [lindex $failure 2]]
} {1 {17 0.6} 1}

test collect-dead {an oscillator that died is a failure} {
    set log "vco_begin 16 0.6\n$good_point\nvco_begin 16 0.6\n"
    append log "vco_point 16 0.6 6.0e-10 1.9e-09 0.02 -0.0024 0.01 0.81 0.29 2.2e-09 2.2e-09\n"
    set found [vco::collect deck $log {{16 0.6}}]
    lindex [dict get $found failures] 0 2
} {the oscillator did not run (swing 0.020 V)}

test collect-garbled {a point whose measure printed no number is a failure} {
    set log "vco_begin 16 0.6\n$good_point\nvco_begin 16 0.6\n"
    append log "vco_point 16 0.6 6.0e-10 failed 0.30 -0.0024 0.25 0.81 0.29 2.2e-09 2.2e-09\n"
    lindex [dict get [vco::collect deck $log {{16 0.6}}] failures] 0 2
} {a measure of the point failed}

test collect-unexplained {an ngspice error with every point good fails the session} -body {
    set log "vco_begin 16 0.6\n$good_point\nvco_begin 16 0.6\n$good_point\n"
    vco::collect deck $log {{16 0.6}} "ngspice reported 'Error: no such vector'"
} -returnCodes error -result {ngspice reported 'Error: no such vector'}

test collect-missing {a log short of points fails} -body {
    vco::collect deck "vco_begin 16 0.6\n$good_point\n" {{16 0.6}}
} -returnCodes error -result {deck gave 0 points, not 1}

test collect-swapped {a point that came back as another fails} -body {
    vco::collect deck "$good_point\n$second_point\n" {{16 0.6}}
} -returnCodes error -match glob -result {deck: point 16,0.6 came back as 17,0.6}

cleanupTests
