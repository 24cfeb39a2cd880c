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

test code-levels {code 26 is 11010, MSB first} {
    vco::code_levels 26 1
} {4 1 3 1 2 0 1 1 0 0}

test code-levels-range {a code of 32 fails} -body {
    vco::code_levels 32
} -returnCodes error -match glob -result {the tank current code must be*}

test code-mirror {the mirror's code for each band is a whole code, neighbours at most two codes apart} {
    set codes {}
    for {set band 0} {$band < 32} {incr band} { lappend codes [vco::code $band] }
    set close 1
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] { if {abs($b - $a) > 2} { set close 0 } }
    list [llength $codes] $close [expr {[tcl::mathfunc::min {*}$codes] >= 0 && [tcl::mathfunc::max {*}$codes] <= 31}]
} {32 1 1}

test code-garbled {a band that is not a whole number fails} -body {
    vco::code 3.5
} -returnCodes error -match glob -result {band must be an integer*}

# Retry of stopped points

proc with_sessions {replies script} {
    rename vco::session real_session
    set ::replies $replies
    set ::asked {}
    proc vco::session {pairs name temp} {
        lappend ::asked [list $pairs $vco::step]
        set reply [lindex $::replies 0]
        set ::replies [lrange $::replies 1 end]
        return $reply
    }
    try { uplevel 1 $script } finally {
        rename vco::session {}
        rename real_session vco::session
    }
}

test retry-stopped {a stopped point is run again with the finer step and merged} {
    with_sessions [list \
        [dict create frequencies {16,0.35 3.9e9} failures {{24 0.35 {the transient stopped at 0.050 ns of 1.798 ns}}}] \
        [dict create frequencies {24,0.35 4.17e9} failures {}]] {
        set result [vco::measure {{16 0.35} {24 0.35}} deck]
    }
    list [dict get $result frequencies] [dict get $result failures] $::asked $vco::step
} {{16,0.35 3.9e9 24,0.35 4.17e9} {} {{{{16 0.35} {24 0.35}} 5e-12} {{{24 0.35}} 4e-12}} 5e-12}

test retry-dead {a point that did not run is not retried, and a third stop is kept} {
    with_sessions [list \
        [dict create frequencies {} failures {{0 0.35 {the oscillator did not run (swing 0.080 V)}} {24 0.35 {the transient stopped at 0.050 ns of 1.8 ns}}}] \
        [dict create frequencies {} failures {{24 0.35 {the transient stopped at 0.040 ns of 1.8 ns}}}] \
        [dict create frequencies {} failures {{24 0.35 {the transient stopped at 0.030 ns of 1.8 ns}}}]] {
        set result [vco::measure {{0 0.35} {24 0.35}} deck]
    }
    list [lmap failure [dict get $result failures] { lrange $failure 0 1 }] [lmap ask $::asked { lindex $ask 1 }]
} {{{0 0.35} {24 0.35}} {5e-12 4e-12 2.5e-12}}

# Bands below the search's reach

test reach-slow {low bands that stop under band 16 and under the bands in use are set aside} {
    set failures [lmap band {0 5 13} { list $band 0.35 "the oscillator did not run (swing 0.06 V)" }]
    lassign [vco::below_reach $failures {21 22 23}] first kept
    list $first $kept
} {14 {}}

test reach-band-16 {a stopped band at 16 or above is kept as a failure} {
    set failures [list [list 3 0.35 "the oscillator did not run (swing 0.06 V)"] [list 17 0.85 "the oscillator did not run (swing 0.07 V)"]]
    lassign [vco::below_reach $failures {21 22}] first kept
    list $first [llength $kept]
} {0 2}

test reach-in-use {a stopped band above the lowest band in use is kept} {
    set failures [list [list 12 0.35 "the oscillator did not run (swing 0.06 V)"]]
    lassign [vco::below_reach $failures {10 11 12}] first kept
    list $first [llength $kept]
} {0 1}

test reach-stop-kept {a transient that stopped is never set aside} {
    set failures [list [list 2 0.35 "the oscillator did not run (swing 0.06 V)"] [list 24 0.35 "the transient stopped at 0.050 ns of 1.8 ns"]]
    lassign [vco::below_reach $failures {21}] first kept
    list $first $kept
} {3 {{24 0.35 {the transient stopped at 0.050 ns of 1.8 ns}}}}

# Collector junction over the bands in use

test junction-known {the margin is the least on-voltage less the largest junction voltage} {
    set result [vco::junction_margin [dict create 3 0.41 4 0.45 5 0.43] [dict create 3 0.80 4 0.79 5 0.78]]
    list [dict get $result vbc_max] [dict get $result vbe_on] [format %.2f [dict get $result margin]]
} {0.45 0.78 0.33}

test junction-orders {the worst is found whatever the order of the bands} {
    set a [vco::junction_margin [dict create 5 0.43 4 0.45 3 0.41] [dict create 5 0.78 3 0.80 4 0.79]]
    set b [vco::junction_margin [dict create 4 0.45 3 0.41 5 0.43] [dict create 4 0.79 5 0.78 3 0.80]]
    expr {[dict get $a margin] == [dict get $b margin] && abs([dict get $a margin] - 0.33) < 1e-9}
} 1

test junction-negative {a junction reverse-biased at its worst still counts as the largest} {
    dict get [vco::junction_margin [dict create 3 -0.05 4 -0.02] [dict create 3 0.80 4 0.80]] vbc_max
} -0.02

test junction-missing {a band without an on-voltage fails} -body {
    vco::junction_margin [dict create 3 0.41 4 0.45] [dict create 3 0.80]
} -returnCodes error -match glob -result {band 4 has no on-voltage}

test junction-garbled {a junction voltage that is not a number fails} -body {
    vco::junction_margin [dict create 3 nan] [dict create 3 0.80]
} -returnCodes error -match glob -result {*not a finite number*}

test on-collect {on-voltages are read by band} {
    vco::on_collect "x\nvco_on 22 0.804376\nvco_on 23 0.80512\n" {22 23}
} {22 0.804376 23 0.80512}

test on-collect-missing {a band whose on-voltage was not printed fails} -body {
    vco::on_collect "vco_on 22 0.804376\n" {22 23}
} -returnCodes error -match glob -result {no on-voltage was printed for band 23}

test on-collect-garbled {an on-voltage outside 0.3 to 1.2 V fails} -body {
    vco::on_collect "vco_on 22 5.2e-13\n" {22}
} -returnCodes error -match glob -result {band 22 gave an on-voltage of*}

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
