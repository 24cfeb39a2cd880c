# Measurement procs on known answers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Make a sampled sine: f in Hz, n samples a cycle
proc sine {f cycles n {phase 0.0} {offset 0.0}} {
    set times {}; set values {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= $cycles * $n} {incr i} {
        set t [expr {$i / ($f * $n)}]
        lappend times $t
        lappend values [expr {$offset + sin(2 * $pi * $f * $t + $phase)}]
    }
    return [list $times $values]
}

# Make edges of a clock whose frequency is modulated: f0 + df sin(2 pi fm t)
proc modulated_edges {f0 df fm count} {
    set pi [expr {acos(-1)}]
    set edges {}
    set t 0.0
    for {set i 0} {$i < $count} {incr i} {
        lappend edges $t
        # Step by one period at the frequency of the cycle's middle
        set middle [expr {$t + 0.5 / $f0}]
        set t [expr {$t + 1.0 / ($f0 + $df * sin(2 * $pi * $fm * $middle))}]
    }
    return $edges
}

# Supply spur formula
puts "measure: supply spur"

test spur-20 {10 mV at 10 MHz with K = 20 MHz/V gives -40.0 dBc} {
    format %.1f [measure::supply_spur_dbc 20e6 10e-3 10e6]
} -40.0

test spur-380 {10 mV at 10 MHz with K = 380 MHz/V gives -14.4 dBc} {
    format %.1f [measure::supply_spur_dbc 380e6 10e-3 10e6]
} -14.4

test spur-factor-two {doubling K raises the spur by 6.02 dB} {
    near [expr {[measure::supply_spur_dbc 40e6 10e-3 10e6] - [measure::supply_spur_dbc 20e6 10e-3 10e6]}] 6.0206 1e-3
} 1

test spur-garbled {a garbled K fails} -body {
    measure::supply_spur_dbc abc 10e-3 10e6
} -returnCodes error -match glob -result {*not a finite number*}

test spur-missing {a missing input fails} -body {
    measure::supply_spur_dbc 20e6 10e-3
} -returnCodes error -match glob -result {*wrong # args*}

test spur-zero {a zero ripple fails} -body {
    measure::supply_spur_dbc 20e6 0 10e6
} -returnCodes error -match glob -result {*positive*}

# Crossings and frequency
puts "measure: crossings and frequency"

test crossings-rise {a 1 GHz sine from 0.3 rad crosses zero rising just before whole nanoseconds} {
    lassign [sine 1e9 3 64 0.3] times values
    set edges [measure::crossings $times $values 0.0 rise]
    set lead [expr {0.3 / (2 * acos(-1)) * 1e-9}]
    list [llength $edges] [near [lindex $edges 0] [expr {1e-9 - $lead}] 1e-14] [near [lindex $edges 1] [expr {2e-9 - $lead}] 1e-14]
} {3 1 1}

test crossings-fall {falling crossings sit half a period after rising ones} {
    lassign [sine 1e9 3 64] times values
    set edges [measure::crossings $times $values 0.0 fall]
    near [lindex $edges 0] 0.5e-9 1e-14
} 1

test crossings-level {a level of 0.5 is crossed at a twelfth of a period} {
    lassign [sine 1e9 2 360] times values
    near [lindex [measure::crossings $times $values 0.5 rise] 0] [expr {1e-9 / 12}] 1e-14
} 1

test crossings-garbled {a garbled sample fails} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossings-empty {an empty waveform fails} -body {
    measure::crossings {} {} 0.5 rise
} -returnCodes error -match glob -result {*at least 2*}

test crossings-edge {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test frequency-sine {the frequency of a 3.85 GHz sine} {
    lassign [sine 3.85e9 20 50 0.3 0.1] times values
    near [measure::frequency $times $values 0.1] 3.85e9 1e3
} 1

test frequency-flat {a flat waveform has no frequency} -body {
    measure::frequency {0 1 2 3} {0 0 0 0} 0.5
} -returnCodes error -match glob -result {*fewer than two*}

# Pushing from a demodulated ripple
puts "measure: pushing"

test pushing-known {a 3.85 GHz clock swinging 200 kHz at 10 MHz under 10 mV gives K = 20 MHz/V} {
    set edges [modulated_edges 3.85e9 200e3 10e6 [expr {int(3.85e9 * 200e-9)}]]
    set k [measure::pushing_hz_per_v $edges 10e-3 10e6]
    near $k 20e6 0.2e6
} 1

test pushing-factor-two {twice the swing gives twice K} {
    set a [measure::pushing_hz_per_v [modulated_edges 3.85e9 200e3 10e6 770] 10e-3 10e6]
    set b [measure::pushing_hz_per_v [modulated_edges 3.85e9 400e3 10e6 770] 10e-3 10e6]
    near [expr {$b / $a}] 2.0 0.02
} 1

test pushing-other-tone {a swing at 5 MHz is not taken for one at 10 MHz} {
    set k [measure::pushing_hz_per_v [modulated_edges 3.85e9 200e3 5e6 1540] 10e-3 10e6 0]
    expr {$k < 1e6}
} 1

test tone-trend {the trend term keeps a drift out of the tone, which the plain fit takes in} {
    set pairs {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 0.5e-9}]
        lappend pairs [list $t [expr {1e-3 * sin(2 * acos(-1) * 10e6 * $t) + 20.0 * $t * 1e6 * 1e-3}]]
    }
    list [near [measure::tone_fit $pairs 10e6 1] 1e-3 2e-5] [expr {abs([measure::tone_fit $pairs 10e6 0] - 1e-3) > 1e-4}]
} {1 1}

test tone-short-span {a trend fit over less than a period fails} -body {
    set pairs {}
    for {set i 0} {$i < 20} {incr i} { lappend pairs [list [expr {$i * 1e-9}] 0.0] }
    measure::tone_fit $pairs 10e6 1
} -returnCodes error -match glob -result {*less than one period*}

test pushing-short {too few edges fail} -body {
    measure::pushing_hz_per_v {0 1e-9 2e-9} 10e-3 10e6
} -returnCodes error -match glob -result {*needs at least*}

test pushing-backwards {edges out of order fail} -body {
    measure::cycle_frequencies {0 2e-9 1e-9}
} -returnCodes error -match glob -result {*time order*}

# Phase error and frequency error
puts "measure: phase and frequency error"

proc clock_edges {start period count} {
    set edges {}
    for {set i 0} {$i < $count} {incr i} { lappend edges [expr {$start + $i * $period}] }
    return $edges
}

test lock-late {fb 10 ps late gives +10 ps and no frequency error} {
    set ref [clock_edges 0 8e-9 40]
    set fb [clock_edges 10e-12 8e-9 40]
    set figures [measure::lock_figures $ref $fb 32]
    list [near [dict get $figures signed_phase_error] 10e-12 1e-18] [near [dict get $figures freq_error_ppm] 0 1e-6]
} {1 1}

test lock-early {fb 10 ps early gives -10 ps} {
    set ref [clock_edges 0 8e-9 40]
    set fb [clock_edges -10e-12 8e-9 40]
    near [dict get [measure::lock_figures $ref $fb 32] signed_phase_error] -10e-12 1e-18
} 1

test lock-fast {fb 5 ppm fast reads +5 ppm} {
    set ref [clock_edges 0 8e-9 40]
    set fb [clock_edges 0 [expr {8e-9 / (1 + 5e-6)}] 40]
    near [dict get [measure::lock_figures $ref $fb 32] freq_error_ppm] 5.0 0.01
} 1

test lock-slow {fb 5 ppm slow reads -5 ppm} {
    set ref [clock_edges 0 8e-9 40]
    set fb [clock_edges 0 [expr {8e-9 / (1 - 5e-6)}] 40]
    near [dict get [measure::lock_figures $ref $fb 32] freq_error_ppm] -5.0 0.01
} 1

test lock-worst-both-orders {the largest phase error is found wherever it lies} {
    set ref [clock_edges 0 8e-9 40]
    set fb1 [clock_edges 0 8e-9 40]
    set fb2 $fb1
    lset fb1 20 [expr {[lindex $fb1 20] + 30e-12}]
    lset fb1 30 [expr {[lindex $fb1 30] - 12e-12}]
    lset fb2 20 [expr {[lindex $fb2 20] - 12e-12}]
    lset fb2 30 [expr {[lindex $fb2 30] + 30e-12}]
    list [near [dict get [measure::lock_figures $ref $fb1 32] phase_error] 30e-12 1e-18] \
         [near [dict get [measure::lock_figures $ref $fb2 32] phase_error] 30e-12 1e-18]
} {1 1}

test lock-worst-negative-both-orders {a negative largest phase error keeps its sign, early or late in the window} {
    set ref [clock_edges 0 8e-9 40]
    set fb1 [clock_edges 0 8e-9 40]
    set fb2 $fb1
    lset fb1 20 [expr {[lindex $fb1 20] - 30e-12}]
    lset fb1 30 [expr {[lindex $fb1 30] + 12e-12}]
    lset fb2 20 [expr {[lindex $fb2 20] + 12e-12}]
    lset fb2 30 [expr {[lindex $fb2 30] - 30e-12}]
    set a [measure::lock_figures $ref $fb1 32]
    set b [measure::lock_figures $ref $fb2 32]
    list [near [dict get $a phase_error] 30e-12 1e-18] [near [dict get $a signed_phase_error] -30e-12 1e-18] \
         [near [dict get $b phase_error] 30e-12 1e-18] [near [dict get $b signed_phase_error] -30e-12 1e-18]
} {1 1 1 1}

test lock-missing-edges {a window with missing feedback edges fails} -body {
    measure::lock_figures [clock_edges 0 8e-9 40] [clock_edges 0 8e-9 20] 32
} -returnCodes error -match glob -result {*have a feedback edge*}

test lock-short {too few reference edges fail} -body {
    measure::lock_figures [clock_edges 0 8e-9 10] [clock_edges 0 8e-9 10] 32
} -returnCodes error -match glob -result {*at least 33*}

test ppm-sign {3.78125 GHz against 3.78 GHz} {
    format %.2f [measure::ppm 3.78125e9 3.78e9]
} 330.69

# Power and averages
puts "measure: power and averages"

test power-known {10 mA from 1.2 V is 12 mW, whichever sign ngspice gives the current} {
    list [measure::power_mw 1.2 -10e-3] [measure::power_mw 1.2 10e-3]
} {12.0 12.0}

test power-garbled {a garbled current fails} -body {
    measure::power_mw 1.2 nan
} -returnCodes error -match glob -result {*not a finite number*}

test average-known {the mean of a ramp from 0 to 2 over its second half is 1.5} {
    measure::average {0 1 2} {0 1 2} 1 2
} 1.5

test average-outside {a window outside the samples fails} -body {
    measure::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside*}

# Band overlap
puts "measure: band overlap"

test overlap-known {bands 3.50-3.56 and 3.53-3.59 GHz overlap by 30 MHz} {
    format %.1f [measure::band_overlap_mhz [dict create 0 {3.50e9 3.56e9} 1 {3.53e9 3.59e9}]]
} 30.0

test overlap-worst-both-orders {the least overlap is found in either pair} {
    set a [measure::band_overlap_mhz [dict create 0 {3.50e9 3.56e9} 1 {3.53e9 3.59e9} 2 {3.58e9 3.64e9}]]
    set b [measure::band_overlap_mhz [dict create 0 {3.50e9 3.56e9} 1 {3.55e9 3.61e9} 2 {3.58e9 3.64e9}]]
    list [format %.1f $a] [format %.1f $b]
} {10.0 10.0}

test overlap-gap-both-orders {the widest gap is the least overlap, in either pair} {
    set a [measure::band_overlap_mhz [dict create 0 {3.50e9 3.56e9} 1 {3.59e9 3.65e9} 2 {3.64e9 3.70e9}]]
    set b [measure::band_overlap_mhz [dict create 0 {3.50e9 3.56e9} 1 {3.55e9 3.61e9} 2 {3.64e9 3.70e9}]]
    list [format %.1f $a] [format %.1f $b]
} {-30.0 -30.0}

test overlap-gap {a gap between bands is a negative overlap} {
    format %.1f [measure::band_overlap_mhz [dict create 0 {3.50e9 3.56e9} 1 {3.58e9 3.64e9}]]
} -20.0

test overlap-missing-band {a missing band fails} -body {
    measure::band_overlap_mhz [dict create 0 {3.50e9 3.56e9} 2 {3.58e9 3.64e9}]
} -returnCodes error -match glob -result {*lacks band 1*}

test overlap-garbled {a garbled frequency fails} -body {
    measure::band_overlap_mhz [dict create 0 {3.50e9 x} 1 {3.53e9 3.59e9}]
} -returnCodes error -match glob -result {*not a finite number*}

# DTC range, step and INL
puts "measure: DTC range, step and INL"

proc ramp {count step {offset 100.0}} {
    set delays {}
    for {set code 0} {$code < $count} {incr code} { lappend delays [expr {$offset + $code * $step}] }
    return $delays
}

test dtc-range {2048 codes of 0.2 ps span 409.4 ps} {
    format %.1f [measure::dtc_range_ps [ramp 2048 0.2]]
} 409.4

test dtc-step-uniform {a uniform ramp has its own step} {
    format %.3f [measure::dtc_step_max_ps [ramp 2048 0.2]]
} 0.200

test dtc-step-worst-both-orders {the largest step is found rising or falling, early or late} {
    set a [ramp 2048 0.2]
    lset a 128 [expr {[lindex $a 128] + 1.0}]
    set b [ramp 2048 0.2]
    lset b 1920 [expr {[lindex $b 1920] - 1.0}]
    list [format %.2f [measure::dtc_step_max_ps $a]] [format %.2f [measure::dtc_step_max_ps $b]]
} {1.20 1.20}

test dtc-step-negative-both-orders {a falling step is the largest when its magnitude is, early or late} {
    # A permanent drop of 1.5 ps gives one step of -1.3 ps among steps of +0.2 ps
    set a [ramp 2048 0.2]
    for {set code 128} {$code < 2048} {incr code} { lset a $code [expr {[lindex $a $code] - 1.5}] }
    set b [ramp 2048 0.2]
    for {set code 1920} {$code < 2048} {incr code} { lset b $code [expr {[lindex $b $code] - 1.5}] }
    list [format %.2f [measure::dtc_step_max_ps $a]] [format %.2f [measure::dtc_step_max_ps $b]]
} {1.30 1.30}

test dtc-step-mixed-both-orders {a +0.9 ps step and a -1.1 ps step give 1.1 ps in either order} {
    set a [ramp 2048 0.2]
    for {set code 100} {$code < 2048} {incr code} { lset a $code [expr {[lindex $a $code] + 0.7}] }
    for {set code 1000} {$code < 2048} {incr code} { lset a $code [expr {[lindex $a $code] - 1.3}] }
    set b [ramp 2048 0.2]
    for {set code 100} {$code < 2048} {incr code} { lset b $code [expr {[lindex $b $code] - 1.3}] }
    for {set code 1000} {$code < 2048} {incr code} { lset b $code [expr {[lindex $b $code] + 0.7}] }
    list [format %.2f [measure::dtc_step_max_ps $a]] [format %.2f [measure::dtc_step_max_ps $b]]
} {1.10 1.10}

test dtc-range-falling {a DTC whose delay falls with the code has a negative range} {
    format %.1f [measure::dtc_range_ps [ramp 2048 -0.2 500.0]]
} -409.4

test dtc-inl-negative-both-orders {a 1 ps dip shows about 1 ps INL, early or late} {
    set a [ramp 2048 0.2]
    lset a 300 [expr {[lindex $a 300] - 1.0}]
    set b [ramp 2048 0.2]
    lset b 1700 [expr {[lindex $b 1700] - 1.0}]
    list [near [measure::dtc_inl_ps $a] 1.0 0.01] [near [measure::dtc_inl_ps $b] 1.0 0.01]
} {1 1}

test dtc-inl-gain {a line of any gain and offset has no INL} {
    near [measure::dtc_inl_ps [ramp 2048 0.37 812.0]] 0.0 1e-9
} 1

test dtc-inl-known {a 1 ps bump in the middle of a line shows about 1 ps INL} {
    set a [ramp 2048 0.2]
    lset a 1024 [expr {[lindex $a 1024] + 1.0}]
    near [measure::dtc_inl_ps $a] 1.0 0.01
} 1

test dtc-short {a single delay fails} -body {
    measure::dtc_range_ps {100}
} -returnCodes error -match glob -result {*at least 2*}

test dtc-garbled {a garbled delay fails} -body {
    measure::dtc_step_max_ps {100 abc 101}
} -returnCodes error -match glob -result {*not a finite number*}

# Edge pairing, delays and duty cycle
puts "measure: edge pairing and duty cycle"

test window-known {edges inside a window} {
    measure::window {0 1 2 3 4} 1 2
} {1 2 3}

test delays-known {each input edge pairs with the next output edge} {
    set pairs [measure::edge_delays {0 1e-9 2e-9} {0.1e-9 1.1e-9 2.1e-9} 0.5e-9]
    lmap pair $pairs { format %.3g [lindex $pair 1] }
} {1e-10 1e-10 1e-10}

test delays-limit {an output edge past the limit is not paired} {
    llength [measure::edge_delays {0 1e-9} {0.1e-9 1.9e-9} 0.5e-9]
} 1

test cycle-delays-mean {a cycle's delay is the mean of its rising and falling delays} {
    set pairs [measure::cycle_delays {0 1e-9 2e-9 3e-9} {0.5e-9 1.5e-9 2.5e-9 3.5e-9} \
        {10e-12 1.01e-9 2.01e-9 3.01e-9} {0.53e-9 1.53e-9 2.53e-9 3.53e-9} 0.2e-9]
    format %.1f [expr {[lindex $pairs 0 1] * 1e12}]
} 20.0

test duty-known {high for 0.4 of each period is 40 percent} {
    format %.1f [measure::duty_pct {0 1e-9 2e-9 3e-9} {0.4e-9 1.4e-9 2.4e-9}]
} 40.0

test duty-swapped {swapping the edges gives the complement} {
    format %.1f [measure::duty_pct {0.4e-9 1.4e-9 2.4e-9 3.4e-9} {1e-9 2e-9 3e-9}]
} 60.0

test duty-missing {a missing falling edge fails} -body {
    measure::duty_pct {0 1e-9 2e-9} {0.4e-9}
} -returnCodes error -match glob -result {*no falling edge*}

# Sample at a time
puts "measure: sample at a time"

test value-at-known {a ramp read between samples and on a sample} {
    list [measure::value_at {0 1 2} {0.0 1.0 4.0} 1.5] [measure::value_at {0 1 2} {0.0 1.0 4.0} 1] [measure::value_at {0 1 2} {0.0 1.0 4.0} 2]
} {2.5 1.0 4.0}

test value-at-falling {a falling waveform reads lower later} {
    format %.3f [measure::value_at {0 1e-9} {1.2 0.2} 0.25e-9]
} 0.950

test value-at-outside {a time outside the samples fails} -body {
    measure::value_at {0 1 2} {0 1 4} 2.5
} -returnCodes error -match glob -result {*outside the samples}

test value-at-garbled {a garbled time fails} -body {
    measure::value_at {0 1 2} {0 1 4} x
} -returnCodes error -match glob -result {*not a finite number}

test value-at-lengths {columns of different lengths fail} -body {
    measure::value_at {0 1 2} {0 1} 1
} -returnCodes error -match glob -result {*differ in length}

# Counts of oscillator periods between div edges
# The loop bench counts inline; these procs do the same count and modulus for it.
puts "measure: period counts"

proc osc_edges {period count} {
    set edges {}
    for {set i 1} {$i <= $count} {incr i} { lappend edges [expr {$i * $period}] }
    return $edges
}

test counts-known {div edges 31 and 30 periods apart hold 31 and 30 edges} {
    set period [expr {1.0 / 3.875e9}]
    set div [list [expr {0.5 * $period}] [expr {31.5 * $period}] [expr {61.5 * $period}]]
    measure::period_counts $div [osc_edges $period 70]
} {31 30}

test counts-on-edge {an oscillator edge on a div edge counts in the cycle that it ends} {
    measure::period_counts {0 4 8} {1 2 3 4 5 6 7 8}
} {4 4}

test counts-backwards {div edges out of order fail} -body {
    measure::period_counts {0 8 4} {1 2 3}
} -returnCodes error -match glob -result {*not in time order*}

test counts-short {a single div edge fails} -body {
    measure::period_counts {0} {1 2 3}
} -returnCodes error -match glob -result {*at least 2*}

test counts-garbled {a garbled oscillator edge fails} -body {
    measure::period_counts {0 4 8} {1 x 3}
} -returnCodes error -match glob -result {*not a finite number}

test modulus-known {P = 15 with S = 0, 1 and 2 gives 30, 31 and 32} {
    list [measure::modulus {0 1.2 1.2 1.2 1.2 0 0} 0.6] [measure::modulus {0 1.2 1.2 1.2 1.2 0 1.2} 0.6] \
         [measure::modulus {0 1.2 1.2 1.2 1.2 1.2 0} 0.6]
} {30 31 32}

test modulus-order {p4 is the first input: P = 16, S = 3 gives 35} {
    measure::modulus {1.2 0 0 0 0 1.2 1.2} 0.6
} 35

test modulus-short {six inputs fail} -body {
    measure::modulus {0 1.2 1.2 1.2 1.2 0} 0.6
} -returnCodes error -match glob -result {*7 inputs*}

test modulus-garbled {a garbled level fails} -body {
    measure::modulus {0 1.2 1.2 abc 1.2 0 0} 0.6
} -returnCodes error -match glob -result {*not a finite number}

test modulus-low {P below 10 fails} -body {
    measure::modulus {0 0 1.2 1.2 1.2 0 0} 0.6
} -returnCodes error -match glob -result {P = 7 is below 10*}

# Mean and trend
puts "measure: mean and trend"

test mean-known {the mean of 1, 2 and 6 is 3} {
    measure::mean {1 2 6}
} 3.0

test slope-known {a ramp of 2 a step has slope 2, falling or rising} {
    list [measure::slope {1 3 5 7}] [measure::slope {7 5 3 1}]
} {2.0 -2.0}

test slope-short {one value has no slope} -body {
    measure::slope {1}
} -returnCodes error -match glob -result {*at least 2*}

test slope-garbled {a garbled value fails} -body {
    measure::slope {1 x 3}
} -returnCodes error -match glob -result {*not a finite number*}

# Report in the plain form that CI reads
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
test line-fit "a line through known points, with its residues" -body {
    lassign [measure::line_fit {0 1 2 3} {1.0 3.1 4.9 7.0}] a b residues
    list [format %.3f $a] [format %.3f $b] [lmap r $residues { format %.3f $r }]
} -result {1.030 1.980 {-0.030 0.090 -0.090 0.030}}

test line-fit-both-orders "the fit does not depend on the points' order" -body {
    lassign [measure::line_fit {3 2 1 0} {7.0 4.9 3.1 1.0}] a b
    list [format %.3f $a] [format %.3f $b]
} -result {1.030 1.980}

test line-fit-lengths "abscissae and ordinates of other lengths fail" -body {
    measure::line_fit {0 10 20} {1.0 2.0}
} -returnCodes error -match glob -result {*differ in length*}

test line-fit-equal "equal abscissae fail" -body {
    measure::line_fit {1 1 1} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*all equal*}

cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
