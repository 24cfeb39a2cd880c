# Lock figures and fits of the loop bench on known answers

package require tcltest
namespace import ::tcltest::*
foreach library {spice measure logic behavioural loop} {
    source [file join [file dirname [info script]] .. benches lib $library.tcl]
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Make phase errors: a start, a ramp of slope seconds a cycle, and a step at cycle `at`
proc ramp {count start slope {at -1} {step 0.0}} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {$start + $slope * $k + ($at >= 0 && $k >= $at ? $step : 0.0)}]
    }
    return $errors
}

set ratios [lrepeat 32 30.25]

test window-slope-late {fb falling behind by 0.1 ps a cycle is slow by 12.5 ppm} -body {
    set figures [loop::window_figures [ramp 40 5e-12 0.1e-12] 0]
    list [near [dict get $figures ppm] -12.5 1e-9] [near [dict get $figures phase_ps] 8.2 1e-9]
} -result {1 1}

test window-slope-early {fb gaining 0.04 ps a cycle is fast by 5 ppm, and the worst error keeps its sign} -body {
    set figures [loop::window_figures [ramp 40 -3e-12 -0.04e-12] 0]
    list [near [dict get $figures ppm] 5.0 1e-9] [near [dict get $figures phase_ps] -4.28 1e-9]
} -result {1 1}

test window-short {a window without 33 errors fails} -body {
    loop::window_figures [ramp 20 0 0] 0
} -returnCodes error -match glob -result {*needs at least 33*}

test lock-both-windows-worse-last {the larger window wins when it is the last} -body {
    # flat before, then a ramp of 0.08 ps a cycle (10 ppm slow) over the last 33 errors
    set errors [concat [ramp 40 1e-12 0] [ramp 33 1e-12 0.08e-12]]
    set figures [loop::lock_figures $errors 10 10 $ratios 30.25]
    list [near [dict get $figures freq_error_ppm] 10.0 1e-6] [near [dict get $figures last_ppm] -10.0 1e-6] \
        [near [dict get $figures before_ppm] 0.0 1e-6]
} -result {1 1 1}

test lock-both-windows-worse-before {the larger window wins when it is the one before, and its sign is dropped} -body {
    # a ramp of -0.16 ps a cycle (20 ppm fast) in the window before, flat in the last
    set errors [concat [ramp 8 0 0] [ramp 33 3e-12 -0.16e-12] [ramp 32 -2.12e-12 0]]
    set figures [loop::lock_figures $errors 10 10 $ratios 30.25]
    list [near [dict get $figures freq_error_ppm] 20.0 0.5] [expr {[dict get $figures before_ppm] > 0}] \
        [near [dict get $figures last_ppm] 0.0 1e-6] [near [dict get $figures phase_error_ps] 3.0 1e-6]
} -result {1 1 1 1}

test lock-phase-negative {a negative worst error is judged by its magnitude} -body {
    set errors [concat [ramp 40 0 0] [ramp 33 0 0 20 -60e-12]]
    set figures [loop::lock_figures $errors 10 10 $ratios 30.25]
    list [near [dict get $figures phase_error_ps] 60.0 1e-6] [near [dict get $figures last_ps] -60.0 1e-6]
} -result {1 1}

test lock-slip {unequal ref and fb counts fail} -body {
    loop::lock_figures [ramp 80 0 0] 250 249 $ratios 30.25
} -returnCodes error -match glob -result {*250 ref edges and 249 fb edges*}

test lock-slip-other-way {more fb than ref edges fail too} -body {
    loop::lock_figures [ramp 80 0 0] 249 250 $ratios 30.25
} -returnCodes error -match glob -result {*249 ref edges and 250 fb edges*}

test lock-ratio {a held ratio that does not average N.f fails} -body {
    loop::lock_figures [ramp 80 0 0] 10 10 [lreplace $ratios 0 0 31.25] 30.25
} -returnCodes error -match glob -result {*averages 30.281250*}

test lock-garbled {a phase error that is not a number fails} -body {
    loop::lock_figures [lreplace [ramp 80 0 0] 70 70 nan] 10 10 $ratios 30.25
} -returnCodes error -match glob -result {*not a finite number*}

test settled-limits {the settling test needs both figures within their limits} -body {
    list [loop::settled {freq_error_ppm 2.4 phase_error_ps 24}] [loop::settled {freq_error_ppm 2.6 phase_error_ps 10}] \
        [loop::settled {freq_error_ppm 1.0 phase_error_ps 26}]
} -result {1 0 0}

test cycle-errors-missing {a ref edge without an fb edge fails} -body {
    loop::cycle_errors {0 8e-9 16e-9 24e-9} {0.1e-9 8.1e-9 24.1e-9}
} -returnCodes error -match glob -result {1 of 4 ref edges*}

test cycle-errors-signs {fb early is negative and late positive} -body {
    lmap e [loop::cycle_errors {0 8e-9 16e-9} {-0.2e-9 8.3e-9 16e-9}] { format %.1f [expr {$e * 1e12}] }
} -result {-200.0 300.0 0.0}

test chain-delays {each output edge walks back through its stages} -body {
    # tank crossings every 130 ps, pre 40 ps after a crossing, clock 80 ps after pre, div 100 ps after clock
    set tank {}
    for {set k 0} {$k < 40} {incr k} { lappend tank [expr {$k * 130e-12}] }
    set pre [list [expr {[lindex $tank 10] + 40e-12}] [expr {[lindex $tank 12] + 40e-12}]]
    set clock [list [expr {[lindex $pre 0] + 80e-12}] [expr {[lindex $pre 1] + 80e-12}]]
    set div [list [expr {[lindex $clock 1] + 100e-12}]]
    lmap d [loop::chain_delays [list $div $clock $pre $tank] 1e-12 260e-12] { format %.1f [expr {$d * 1e12}] }
} -result {220.0}

test chain-too-long {a stage longer than the limit fails} -body {
    loop::chain_delays {{1e-9} {0.5e-9}} 1e-12 260e-12
} -returnCodes error -match glob -result {*longer than*}

test fit-ac-values {pump currents, the follower's load and the filter from a log} -body {
    set pi [expr {acos(-1)}]
    set log "i(vpump) = 2.400000e-04\ni(vpump) = -2.300000e-04\n"
    set vco "Index   frequency       real(i(vvco))   imag(i(vvco))\n"
    set filter "Index   frequency       real(i(vfilter))   imag(i(vfilter))\n"
    foreach f {1e4 1e5 1e6 1e7 1e8 1e9} index {0 1 2 3 4 5} {
        set w [expr {2 * $pi * $f}]
        # follower 80 fF; filter R1 12k, C1 36p, C2 2p
        set z [expr {$w * 12e3 * 36e-12}]
        set re [expr {-$z * $z / 12e3 / (1 + $z * $z)}]
        set im [expr {-($w * 2e-12 + $w * 36e-12 / (1 + $z * $z))}]
        append vco "$index\t$f\t0\t[expr {-$w * 80e-15}]\n"
        append filter "$index\t$f\t$re\t$im\n"
    }
    set fit [loop::fit_ac_values "$log$vco\n$filter"]
    list [near [dict get $fit icp_a] 235e-6 1e-9] [near [dict get $fit icp_up_a] 240e-6 1e-9] [near [dict get $fit varactor_f] 80e-15 1e-18] \
        [near [dict get $fit r1_ohm] 12e3 1] [near [dict get $fit c1_f] 36e-12 0.1e-12] [near [dict get $fit c2_f] 2e-12 0.01e-12]
} -result {1 1 1 1 1 1}

test fit-ac-wrong-way {a pump current of the wrong sign fails} -body {
    loop::fit_ac_values "i(vpump) = -2.4e-04\ni(vpump) = -2.3e-04\n"
} -returnCodes error -match glob -result {*wrong way*}

test fit-ac-missing {a log without the AC rows fails} -body {
    loop::fit_ac_values "i(vpump) = 2.4e-04\ni(vpump) = -2.3e-04\n"
} -returnCodes error -match glob -result {*0 AC rows*}

test check-times {the settling test runs every eight reference cycles from 1.5 us and ends at 4 us} -body {
    set times [loop::check_times]
    list [llength $times] [format %.3f [expr {[lindex $times 0] * 1e6}]] [format %.0f [expr {([lindex $times 1] - [lindex $times 0]) * 1e9}]] \
        [format %.3f [expr {[lindex $times end] * 1e6}]] [expr {[lindex $times end] == $loop::settle_limit}]
} -result {41 1.500 64 4.000 1}

test check-times-bad {a settling step that is not positive fails} -body {
    set loop::settle_every 0
    loop::check_times
} -cleanup {
    set loop::settle_every 64e-9
} -returnCodes error -match glob -result {*settle_every > 0*}

test divider-delay-whole {the behavioural divider's inverter takes the divider delay less the bridge's} -body {
    set lines [split [behavioural::divided_oscillator_lines vctrl {p4 p3 p2 p1 p0} {s1 s0} div {{0.5 3.7e9} {0.7 3.9e9}} 10.0 \
        -delay 440p -bridge 126p -least 1p] \n]
    set invert [lsearch -inline -glob $lines ".model osc_invert *"]
    regexp {rise_delay=(\S+) fall_delay=(\S+)} $invert -> rise fall
    list [format %.3f [expr {$rise * 1e12}]] [format %.3f [expr {$fall * 1e12}]]
} -result {314.000 314.000}

test divider-delay-short {a divider delay within the bridge's fails} -body {
    behavioural::divided_oscillator_lines vctrl {p4 p3 p2 p1 p0} {s1 s0} div {{0.5 3.7e9} {0.7 3.9e9}} 10.0 -delay 126p -bridge 126p
} -returnCodes error -match glob -result {*must exceed the bridge's*}

# Decks of the two transistor runs, with the modulator's lines stood in for
proc twin_decks {} {
    set ::env(SIGNOFF_DIR) /tmp/loop-test
    set ::env(SIGNOFF_VDD) 1.2
    rename logic::modulator_lines real_modulator_lines
    proc logic::modulator_lines {args} { return "* modulator" }
    try {
        return [list [loop::transistor_deck twin 14 0.59 1139.0 1 171e-12] [loop::transistor_deck twin 14 0.59 1139.0 0 171e-12]]
    } finally {
        rename logic::modulator_lines {}
        rename real_modulator_lines logic::modulator_lines
    }
}

test transistor-twins {the pump-on and pump-off decks differ only in the enable} -body {
    lassign [twin_decks] on off
    set differ {}
    foreach a [split $on \n] b [split $off \n] { if {$a ne $b} { lappend differ $a $b } }
    set differ
} -result {{let enable = tref + 50p + 171e-12 + 1n} {let enable = 1}}

test transistor-start-order {the start's waveforms are written at the first stop, before ref is placed} -body {
    set lines [split [lindex [twin_decks] 0] \n]
    set stops [lsearch -all -glob $lines "stop when time > *"]
    set times [lmap index $stops { lindex [split [lindex $lines $index]] end }]
    set written [lsearch -glob $lines "wrdata /tmp/loop-test/twin_start.txt *"]
    set done [lsearch -glob $lines "wrdata /tmp/loop-test/twin_start.done *"]
    set placed [lsearch -glob $lines "meas tran tfb *"]
    lassign $stops first second
    list [lmap time $times { format %.0f [expr {$time * 1e9}] }] [expr {$first < $written && $written < $done && $done < $second && $second < $placed}]
} -result {{27 38} 1}

test transistor-start-late {a start file written after ref is placed fails} -body {
    set loop::divider_time 40e-9
    twin_decks
} -cleanup {
    set loop::divider_time 27e-9
} -returnCodes error -match glob -result {*before ref is placed*}

cleanupTests
