# Lock figures and fits of the loop bench on known answers

package require tcltest
namespace import ::tcltest::*
foreach library {spice measure logic behavioural vco loop} {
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

test divider-first-eighth {a first div edge within the first eighth of the count fails, since d_osc would take it at the operating point} -body {
    behavioural::divided_oscillator_lines vctrl {p4 p3 p2 p1 p0} {s1 s0} div {{0.5 3.7e9} {0.7 3.9e9}} 3.6 -delay 440p -bridge 126p
} -returnCodes error -match glob -result {*0.120 of the first count would be taken at the operating point*}

test settle-start-cold {the first div edge comes at 0.3 of the first count, and ref starts so that fb trails it by 0.8 ns} -body {
    set start [loop::settle_start 3.78125e9 1740.4e-12 224.2e-12 374.8e-12]
    list [format %.4f [expr {[dict get $start ref_start] * 1e9}]] [format %.6f [dict get $start initial_phase]]
} -result {3.4212 9.000000}

test settle-start-early {a start that would put ref before 0.5 ns fails} -body {
    loop::settle_start 3.78125e9 1e-12 1.2e-9 1e-12
} -returnCodes error -match glob -result {*before 0.5 ns*}

# Place ref on made-up edges: div from 0.5 ns, fb 1.2 ns after each
proc place {now} {
    set ::env(SIGNOFF_VDD) 1.2
    return [loop::placement {0.5e-9 17.4e-9 25.3e-9 33.2e-9 41.1e-9} {1.7e-9 18.6e-9 26.5e-9 34.6e-9 42.6e-9} $now 171e-12]
}

test placement-steady-edge {ref leads the fb edge after the steady one by 40 ps, and the enable follows it by 1 ns} -body {
    set placed [place 35e-9]
    list [format %.3f [expr {[dict get $placed fb] * 1e9}]] [format %.3f [expr {[dict get $placed edge] * 1e9}]] \
        [format %.3f [expr {[dict get $placed source] * 1e9}]] [format %.3f [expr {[dict get $placed enable] * 1e9}]]
} -result {34.600 42.560 42.339 43.560}

test placement-lead {the first compared ref edge comes at least 30 ns after the enable, and the run stops half a period after the tenth} -body {
    set placed [place 35e-9]
    set first [dict get $placed first]
    set compared [expr {[dict get $placed edge] + $first * 8e-9}]
    list $first [expr {$compared - [dict get $placed enable] >= 30e-9}] \
        [format %.3f [expr {([dict get $placed stop] - [dict get $placed edge]) * 1e9}]]
} -result {4 1 108.000}

test placement-late-look {a look after the next fb edge places ref a period later} -body {
    set placed [place 42.3e-9]
    format %.3f [expr {[dict get $placed edge] * 1e9}]
} -result {50.560}

test placement-not-yet {no fb edge after the fourth div edge gives no placement} -body {
    list [loop::placement {0.5e-9 17.4e-9 25.3e-9} {1.7e-9 18.6e-9 26.5e-9} 27e-9 171e-12] \
        [loop::placement {0.5e-9 17.4e-9 25.3e-9 33.2e-9} {1.7e-9 18.6e-9 26.5e-9} 34e-9 171e-12]
} -result {{} {}}

# Make a sampled sine of frequency f from 0 to span in steps of dt
proc sine {f span dt {phase 0.3}} {
    set times {}
    set values {}
    for {set k 0} {$k * $dt <= $span} {incr k} {
        lappend times [expr {$k * $dt}]
        lappend values [expr {sin(2 * acos(-1) * $f * $k * $dt + $phase)}]
    }
    return [list $times $values]
}

test tank-frequency {a 3.78125 GHz sine sampled every 5 ps reads within 1 ppm} -body {
    lassign [sine 3.78125e9 12e-9 5e-12] times values
    set measured [loop::tank_frequency $times $values 2e-9 10e-9]
    list [expr {abs([measure::ppm [dict get $measured hz] 3.78125e9]) < 1.0}] [dict get $measured count] [expr {[dict get $measured se_hz] < 1e3}]
} -result {1 30 1}

test tank-frequency-short {a window of fewer than eight crossings fails} -body {
    lassign [sine 3.78125e9 12e-9 5e-12] times values
    loop::tank_frequency $times $values 2e-9 3e-9
} -returnCodes error -match glob -result {*fewer than 8*}

test line-fit {a line and its standard error from known points} -body {
    lassign [loop::line_fit {0 1 2 3} {1.0 3.1 4.9 7.0}] a b se
    list [format %.3f $a] [format %.3f $b] [format %.4f $se]
} -result {1.030 1.980 0.0424}

test line-fit-garbled {a point that is not a number fails} -body {
    loop::line_fit {0 1 2 3} {1.0 x 4.9 7.0}
} -returnCodes error -match glob -result {*not a finite number*}

test phase-at {the phase of a frequency ramp from 1 to 2 GHz over 10 ns} -body {
    set phases [loop::phase_at {0 10e-9} {1.0 2.0} {0 5e-9 10e-9}]
    lmap phase $phases { format %.4f $phase }
} -result {0.0000 6.2500 15.0000}

test phase-at-outside {a phase time past the samples fails} -body {
    loop::phase_at {0 10e-9} {1.0 2.0} {0 11e-9}
} -returnCodes error -match glob -result {*outside the samples*}

# Frequency column in GHz of a loop 3 ppm fast with a ripple at the reference rate
proc rippled {count} {
    set times {}
    set frequency {}
    for {set k 0} {$k <= 16 * $count} {incr k} {
        set t [expr {$k * 0.5e-9}]
        lappend times $t
        lappend frequency [expr {3.78125 * (1 + 3e-6) + 0.01 * sin(2 * acos(-1) * 125e6 * $t)}]
    }
    return [list $times $frequency]
}

test phase-frequency {a loop 3 ppm fast reads 3 ppm from its phase at the ref edges, with a small standard error} -body {
    lassign [rippled 40] times frequency
    set edges {}
    for {set k 0} {$k <= 32} {incr k} { lappend edges [expr {1e-9 + $k * 8e-9}] }
    set figures [loop::phase_frequency $times $frequency $edges 3.78125e9]
    list [format %.3f [dict get $figures ppm]] [expr {[dict get $figures se_ppm] < 0.01}]
} -result {3.000 1}

test phase-frequency-garbled {a frequency sample that is not a number fails} -body {
    lassign [rippled 40] times frequency
    loop::phase_frequency $times [lreplace $frequency 10 10 nan] {1e-9 9e-9 17e-9 25e-9} 3.78125e9
} -returnCodes error -match glob -result {*not a finite number*}

# Edges of a judged window: ref every 8 ns from 4 ns, fb after each by the given errors
proc judged {errors from {least 32}} {
    set ::env(SIGNOFF_VDD) 1.2
    set ref {}
    set fb {}
    foreach error $errors {
        set edge [expr {4e-9 + [llength $ref] * 8e-9}]
        lappend ref $edge
        lappend fb [expr {$edge + $error}]
    }
    set times {}
    set frequency {}
    set ratio {}
    for {set k 0} {$k <= 2 * [llength $ref] + 2} {incr k} {
        lappend times [expr {$k * 4e-9}]
        lappend frequency [loop::target]
        lappend ratio [loop::ratio]
    }
    set frequency [lmap f $frequency { expr {$f / 1e9} }]
    return [loop::judged_figures $times $ref $fb $frequency $ratio $from $least]
}

test judged-window-start {the judged window starts at the first ref edge after the settling test} -body {
    set figures [judged [lrepeat 60 1e-12] 101e-9]
    list [format %.0f [expr {[dict get $figures from] * 1e9}]] [dict get $figures cycles] [format %.3f [dict get $figures ppm]]
} -result {108 46 0.000}

test judged-window-worst-last {the largest |fb - ref| over the window, positive and last} -body {
    set errors [lrepeat 60 1e-12]
    lset errors 59 30e-12
    lset errors 5 -80e-12
    set figures [judged $errors 101e-9]
    list [format %.1f [dict get $figures ps]] [format %.1f [dict get $figures signed_ps]]
} -result {30.0 30.0}

test judged-window-worst-negative {a negative worst error inside the window is judged by its size} -body {
    set errors [lrepeat 60 1e-12]
    lset errors 20 -45e-12
    lset errors 40 20e-12
    set figures [judged $errors 101e-9]
    list [format %.1f [dict get $figures ps]] [format %.1f [dict get $figures signed_ps]]
} -result {45.0 -45.0}

test judged-window-short {a window of fewer than 32 cycles after the settling test fails} -body {
    judged [lrepeat 40 1e-12] 101e-9
} -returnCodes error -match glob -result {*fewer than 33*}

test correction-drift {the correction is judged against the pre-roll's drift extrapolated over the compared cycles} -body {
    # pre-roll 2 ppm slow: fb would fall behind by 0.016 ps a cycle
    set target [loop::target]
    set errors {}
    for {set k 0} {$k < 14} {incr k} { lappend errors [expr {40e-12 - 2e-12 * $k}] }
    set figures [loop::correction $errors 4 [expr {$target * (1 - 2e-6)}] 0.6 0.6003 0.6 0.6001]
    list [format %.3f [dict get $figures drift]] [format %.3f [dict get $figures correction]] [format %.1f [expr {[dict get $figures compared_error] * 1e12}]] \
        [format %.2f [dict get $figures vctrl_move]] [format %.2f [dict get $figures start_ppm]]
} -result {0.016 18.144 32.0 0.30 -2.00}

test correction-early {fb early must move later, and vctrl down} -body {
    set errors {}
    for {set k 0} {$k < 14} {incr k} { lappend errors [expr {-40e-12 + 1e-12 * $k}] }
    set figures [loop::correction $errors 4 [loop::target] 0.6 0.5998 0.6 0.5999]
    list [format %.3f [dict get $figures correction]] [format %.2f [dict get $figures vctrl_move]] [format %.2f [dict get $figures mid_move]]
} -result {9.000 0.20 0.10}

test correction-off-frequency {a start more than 20 ppm off the channel fails} -body {
    set errors {}
    for {set k 0} {$k < 14} {incr k} { lappend errors [expr {40e-12 - 2e-12 * $k}] }
    loop::require_correction [loop::correction $errors 4 [expr {[loop::target] * (1 + 25e-6)}] 0.6 0.6003 0.6 0.6001]
} -returnCodes error -match glob -result {*25.0 ppm off the channel*}

test correction-start {the start in lock is judged at ref's first edge, not at the first compared one} -body {
    set errors {}
    for {set k 0} {$k < 14} {incr k} { lappend errors [expr {40e-12 + ($k < 4 ? 5e-12 * $k : 20e-12 - 2e-12 * ($k - 4))}] }
    set figures [loop::correction $errors 4 [loop::target] 0.6 0.6003 0.6 0.6001]
    loop::require_correction $figures
    list [format %.1f [expr {[dict get $figures start_error] * 1e12}]] [format %.1f [expr {[dict get $figures compared_error] * 1e12}]]
} -result {40.0 60.0}

test correction-late-start {a start more than 50 ps from lock fails} -body {
    set errors {}
    for {set k 0} {$k < 14} {incr k} { lappend errors [expr {60e-12 - 2e-12 * $k}] }
    loop::require_correction [loop::correction $errors 4 [loop::target] 0.6 0.6003 0.6 0.6001]
} -returnCodes error -match glob -result {*started 60.0 ps from lock*}

test correction-short {fewer compared errors than cycles fail} -body {
    loop::correction [lrepeat 8 1e-12] 4 [loop::target] 0.6 0.6 0.6 0.6
} -returnCodes error -match glob -result {*compared phase errors*}

# Lines of a pipe-mode log: gmin stepping at the operating point or not, then two stops
proc solver_log {stepping at} {
    set lines {}
    if {$stepping} { lappend lines "Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed" }
    lappend lines "Initial Transient Solution" "22: condition met: stop  when time > 1.2e-08"
    lappend lines [expr {$at == 1 ? "doAnalyses: Too many iterations without convergence" : "doAnalyses: pause requested"}]
    lappend lines "23: condition met: stop  when time > 1.4e-08"
    lappend lines [expr {$at == 2 ? "doAnalyses: Too many iterations without convergence" : "doAnalyses: pause requested"}]
    return [join $lines \n]
}

test solver-stale-note {the operating point's stale note at the first stop is named, not failed} -body {
    list [loop::check_solver [solver_log 1 0] run] [string match "*stale note*" [loop::check_solver [solver_log 1 1] run]]
} -result {{} 1}

test solver-later-stop {the message at a later stop fails} -body {
    loop::check_solver [solver_log 1 2] run
} -returnCodes error -match glob -result {*Too many iterations*}

test solver-no-stepping {the message without gmin stepping at the operating point fails} -body {
    loop::check_solver [solver_log 0 1] run
} -returnCodes error -match glob -result {*Too many iterations*}

# Write a settle run's table: the tank at 3.78 GHz, the coil's own voltage a quarter period ahead
proc tank_table {path} {
    set w [expr {2 * acos(-1) * 3.78e9}]
    set channel [open $path w]
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 5e-12}]
        set s [expr {sin($w * $t)}]
        set c [expr {cos($w * $t)}]
        set values [list [expr {0.8 + 0.18 * $s}] [expr {0.8 - 0.18 * $s}] [expr {0.8 + 0.18 * $s - 0.18 * $c}] [expr {0.8 - 0.18 * $s + 0.18 * $c}] 0.80 0.60]
        foreach node $loop::tank_nodes { lappend values [expr {$node eq "gph" ? 0.80 + 0.05 * $s : 0.5}] }
        puts $channel [join [lmap value $values { format "%.12e %.9f" $t $value }]]
    }
    close $channel
}

test tank-state {the state is read where the coil current peaks, with the gates moved to their bias's operating point} -body {
    set path /tmp/loop-test-tank.txt
    tank_table $path
    set state [loop::tank_state $path "loop_bias 0.81 0.61 0.27 0.285\n"]
    lmap key {tank_p tank_n gph gnh vs vs_gain} { format %.3f [dict get $state $key] }
} -cleanup {
    file delete -force /tmp/loop-test-tank.txt
} -result {0.980 0.620 0.860 0.510 0.500 0.750}

test tank-state-no-bias {a tank run that printed no bias levels fails} -body {
    loop::tank_state /tmp/none.txt "loop_bias 0.81\n"
} -returnCodes error -match glob -result {*no bias levels*}

test tank-ic {the follower's source moves with vctrl by its gain} -body {
    set state [dict create tank_p 0.82 tank_n 0.78 vs 0.28 bp 0.79 vs_gain 0.75]
    loop::tank_ic $state xpll.tank_p xpll.tank_n xpll.xvco. 0.62 0.60
} -result {v(xpll.tank_p)=0.820000 v(xpll.tank_n)=0.780000 v(xpll.xvco.vs)=0.295000 v(xpll.xvco.bp)=0.790000}

test transistor-deck {the transistor deck keeps trap, reltol, the 5 ps step and xtrtol, and starts the tank settled} -body {
    set ::env(SIGNOFF_DIR) /tmp/loop-test
    set ::env(SIGNOFF_VDD) 1.2
    rename logic::modulator_lines real_modulator_lines
    proc logic::modulator_lines {args} { return "* modulator" }
    try {
        set lines [split [loop::transistor_deck 14 0.59 1139.0 [dict create tank_p 0.82 tank_n 0.78 vs 0.28 vs_gain 0.75] 0.59] \n]
    } finally {
        rename logic::modulator_lines {}
        rename real_modulator_lines logic::modulator_lines
    }
    list [lsearch -inline -glob $lines ".option *"] [lindex [lsearch -inline -glob $lines ".tran *"] 1] [lindex [lsearch -inline -glob $lines ".tran *"] 3] \
        [lsearch -inline -glob $lines ".ic v(xpll.tank_p)*"]
} -result {{.option method=trap reltol=1e-3 xtrtol=5 acct} 5p 0 {.ic v(xpll.tank_p)=0.820000 v(xpll.tank_n)=0.780000 v(xpll.xvco.vs)=0.280000}}

# Dry run of the transistor deck

test dry-lines {a deck is cut to the dry run and writes its tank} -setup {
    set ::env(SIGNOFF_DIR) /tmp/virga_dry
} -body {
    set body [loop::dry_lines "Vdd vdd 0 1.2\n.save v(fb) v(vctrl)\n.tran 5p 2.3e-07 0 5p\n" loop_dry]
    list [regexp -line {^\.tran 5p 1e-08 0 5p$} $body] [regexp -line {^\.save v\(xpll.tank_p\) v\(xpll.tank_n\)$} $body] \
        [regexp {wrdata /tmp/virga_dry/loop_dry.txt v\(xpll.tank_p\)-v\(xpll.tank_n\)} $body]
} -result {1 1 1}

test dry-lines-two-tran {a deck with two .tran lines fails} -setup {
    set ::env(SIGNOFF_DIR) /tmp/virga_dry
} -body {
    loop::dry_lines ".save v(fb)\n.tran 5p 1n\n.tran 5p 2n\n" loop_dry
} -returnCodes error -match glob -result {*2 .tran lines*}

test run-vctrl-scaled {a deck 60 ppm fast moves the start down by 60 ppm over the gain} {
    set table {{0.6 3.78e9} {0.7 3.79e9}}
    set target 3.785e9
    set dry [expr {3.785e9 * (1 + 60e-6)}]
    set run [loop::run_vctrl $table 0.65 $dry $target]
    list [format %.1f [expr {([dict get $run ratio] - 1) * 1e6}]] [format %.6f [expr {0.65 - [dict get $run vctrl]}]]
} {60.0 0.002271}

cleanupTests
