# Temperature-hold measurements on known answers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib vco.tcl]
source [file join [file dirname [info script]] .. benches lib spice.tcl]
source [file join [file dirname [info script]] .. benches lib model.tcl]
source [file join [file dirname [info script]] .. benches lib temphold.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# A straight curve of 100 MHz/V through 3.80 GHz at 0.60 V
set line {}
foreach v {0.35 0.475 0.60 0.725 0.85} { lappend line [list $v [expr {3.80e9 + 1e8 * ($v - 0.60)}]] }

# A parabola f = 3.8 GHz + 100 MHz/V (v - 0.6) + 80 MHz/V^2 (v - 0.6)^2
set bent {}
foreach v {0.85 0.35 0.725 0.475 0.60} { lappend bent [list $v [expr {3.80e9 + 1e8 * ($v - 0.60) + 8e7 * ($v - 0.60)**2}]] }

# Band guess

test guess-middle {a target halfway in 1/f^2 lands on band 15 or 16} {
    set f0 3.4e9
    set f31 4.2e9
    set target [expr {1.0 / sqrt((1.0 / $f0**2 + 1.0 / $f31**2) / 2.0)}]
    expr {[temphold::guess $f0 $f31 $target] in {15 16}}
} 1

test guess-clamped {targets beyond the ends give bands 0 and 31} {
    list [temphold::guess 3.4e9 4.2e9 3.0e9] [temphold::guess 3.4e9 4.2e9 5.0e9]
} {0 31}

test guess-swapped {band 31 below band 0 fails} -body {
    temphold::guess 4.2e9 3.4e9 3.8e9
} -returnCodes error -match glob -result {band 31 must run above band 0*}

test guess-garbled {a missing frequency fails} -body {
    temphold::guess 3.4e9 abc 3.8e9
} -returnCodes error -match glob -result {*not a finite number*}

# Band choice

test nearest-both-orders {the nearest band wins whichever side it lies} {
    list [temphold::nearest {20 3.790e9 21 3.812e9} 3.80e9] [temphold::nearest {20 3.788e9 21 3.810e9} 3.80e9]
} {20 21}

test chosen-one-count {a band within one count of the nearest may be kept too} {
    list [temphold::chosen {20 3.7885e9 21 3.8110e9 22 3.835e9} 3.80e9] [temphold::chosen {20 3.780e9 21 3.8110e9} 3.80e9]
} {{20 21} 21}

test nearest-empty {no bands fail} -body {
    temphold::nearest {} 3.8e9
} -returnCodes error -match glob -result {no band*}

test neighbours-edges {band 0 and band 31 have one neighbour} {
    list [temphold::neighbours 0] [temphold::neighbours 31] [temphold::neighbours 12]
} {{0 1} {30 31} {11 12 13}}

# Edges of the bands' shares

test share-points-edges {two neighbours 24 MHz apart share the channels half a count either side of their midpoint} {
    set points [temphold::share_points {20 3.800e9 21 3.824e9} 3.75e9 3.9375e9]
    lmap point $points { list [dict get $point band] [dict get $point kind] [format %.4f [expr {[dict get $point f_hz] / 1e9}]] }
} {{20 end 3.7500} {21 end 3.9375} {20 top 3.8125} {21 bottom 3.8115}}

test share-points-ends {the range's ends take the bands band search may keep, and an edge's channel outside the range is left out} {
    set points [temphold::share_points {19 3.7378e9 20 3.7620e9 21 3.7860e9} 3.75e9 3.78e9]
    lmap point $points { list [dict get $point band] [dict get $point kind] [format %.4f [expr {[dict get $point f_hz] / 1e9}]] }
} {{19 end 3.7500} {20 end 3.7500} {21 end 3.7800} {19 top 3.7504} {20 top 3.7745} {21 bottom 3.7735}}

test share-points-falling {a band that runs below the one under it fails} -body {
    temphold::share_points {20 3.824e9 21 3.800e9} 3.75e9 3.9375e9
} -returnCodes error -match glob -result {band 21 runs below band 20*}

test missing-bands-fill {every band between the ends' nearest and one beyond each is asked for} {
    temphold::missing_bands {20 3.74e9 24 3.84e9 25 3.86e9 28 3.94e9} 3.75e9 3.9375e9
} {19 21 22 23 26 27 29}

test missing-bands-none {a table across the range with both outer neighbours asks for nothing} {
    temphold::missing_bands {9 3.70e9 10 3.75e9 11 3.80e9 12 3.85e9 13 3.90e9 14 3.94e9 15 3.99e9} 3.75e9 3.9375e9
} {}

# Supplies

test supplies-cover {the five corners cover 1.14 and 1.26 V once for each process} {
    list [temphold::supplies typ] [temphold::supplies slow] [temphold::supplies cold] [temphold::supplies fast] [temphold::supplies hot]
} {{1.14 1.26} 1.14 1.26 1.26 1.14}

test header-at {the header's vdd line is replaced and the rest kept} {
    temphold::header_at "* cold\n.temp -40\n.param vdd=1.14\n" 1.26
} "* cold\n.temp -40\n.param vdd=1.26\n"

test header-at-none {a header without a vdd line fails} -body {
    temphold::header_at "* cold\n.temp -40\n" 1.26
} -returnCodes error -result {the corner's header sets vdd 0 times, not once}

# Solving a curve

test solve-line {a straight curve gives the exact vctrl and its slope} {
    set found [temphold::solve $line 3.81e9]
    list [near [dict get $found vctrl] 0.70 1e-6] [near [dict get $found kvco] 1e8 1e3]
} {1 1}

test solve-bent {a parabola given out of order gives its root and local slope} {
    set found [temphold::solve $bent 3.785e9]
    set v [dict get $found vctrl]
    set root [expr {0.60 + (-1e8 + sqrt(1e16 - 4 * 8e7 * 1.5e7)) / (2 * 8e7)}]
    list [near $v $root 1e-6] [near [dict get $found kvco] [expr {1e8 + 2 * 8e7 * ($root - 0.60)}] 1e4]
} {1 1}

test solve-below {a target under the curve gives a vctrl under 0.35 V on the end line} {
    set found [temphold::solve $line 3.77e9]
    near [dict get $found vctrl] 0.30 1e-6
} 1

test solve-above {a target over the curve gives a vctrl over 0.85 V} {
    set found [temphold::solve $line 3.83e9]
    near [dict get $found vctrl] 0.90 1e-6
} 1

test solve-measured {a measured curve that steepens fourfold gives a vctrl between its points} {
    set curve {{0.35 3906.18e6} {0.475 3908.82e6} {0.60 3914.45e6} {0.725 3931.79e6} {0.85 3959.55e6}}
    set found [temphold::solve $curve 3937.5e6]
    list [expr {[dict get $found vctrl] > 0.725 && [dict get $found vctrl] < 0.85}] [near [temphold::frequency $curve [dict get $found vctrl]] 3937.5e6 1e3]
} {1 1}

test gain-at-seam {the slope midway between two points lies between the chords either side} {
    # The measured curve of band 21 at 105 C (slow): pieces meet at 0.5375 V
    set curve {{0.35 3.73590e9} {0.475 3.74490e9} {0.60 3.75540e9} {0.725 3.76425e9} {0.85 3.76980e9}}
    set slope [temphold::gain $curve 0.5375]
    list [expr {$slope > 70e6 && $slope < 84e6 + 1e6}] [expr {$slope < 100e6}]
} {1 1}

test solve-falling {a falling curve fails} -body {
    temphold::solve {{0.35 3.9e9} {0.6 3.8e9} {0.85 3.7e9}} 3.8e9
} -returnCodes error -match glob -result {the curve does not rise*}

test frequency-drift-sign {a curve 5 MHz lower reads 5 MHz under the target at the same vctrl} {
    set lower [lmap point $line { list [lindex $point 0] [expr {[lindex $point 1] - 5e6}] }]
    near [expr {[temphold::frequency $lower 0.60] - 3.80e9}] -5e6 1
} 1

test frequency-short {a curve of two points fails} -body {
    temphold::frequency {{0.35 3.7e9} {0.85 3.8e9}} 0.6
} -returnCodes error -match glob -result {a curve needs*}

# Temperature check of a log

test temperature-asked {a log at the temperature asked for passes, another fails} -body {
    set log "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    vco::check_temperature deck $log -40
    vco::check_temperature deck $log 105
} -returnCodes error -match glob -result {deck ran at -40.000000 C, not at 105 C}

test temperature-none {a log with no analysis fails} -body {
    vco::check_temperature deck "no analysis here\n" 27
} -returnCodes error -match glob -result {deck ran no analysis}

# Loop parts and bandwidth

test pump-results {240 uA up and down at the code and 255 uA at the next give a 15 uA step} -body {
    set parts [temphold::pump_results "up_code = 2.4e-4\ndn_code = -2.4e-4\nup_above = 2.55e-4\ndn_above = -2.55e-4\n"]
    list [near [dict get $parts icp_a] 240e-6 1e-12] [near [dict get $parts icp_step_a] 15e-6 1e-12]
} -result {1 1}

test pump-results-swapped {a pump whose up current flows the wrong way fails} -body {
    temphold::pump_results "up_code = -2.4e-4\ndn_code = -2.4e-4\nup_above = 2.55e-4\ndn_above = -2.55e-4\n"
} -returnCodes error -match glob -result {the pump sources*}

test pump-results-missing {a log without the next code's currents fails} -body {
    temphold::pump_results "up_code = 2.4e-4\ndn_code = -2.4e-4\n"
} -returnCodes error -match glob -result {no value of up_above*}

set parts {icp_a 240e-6 icp_step_a 15e-6 r1_ohm 4.5e3 c1_f 60e-12 c2_f 4e-12 delay_s 1.2e-9}

test bandwidth-band-code {band 20 (code 16) from 240 uA and band 5 (code 15) from 255 uA both run the loop at 240 uA} -body {
    set high [temphold::bandwidth 1e8 30.5 20 $parts]
    set low [temphold::bandwidth 1e8 30.5 5 [dict replace $parts icp_a 255e-6]]
    list [dict get $high cp_code] [dict get $low cp_code] [near [dict get $high icp_ua] 240.0 1e-3] \
        [near [dict get $high bw_mhz] [dict get $low bw_mhz] 1e-4]
} -result {16 15 1 1}

test bandwidth-more-current {twice the pump current widens the loop} -body {
    set base [dict get [temphold::bandwidth 1e8 30.5 20 $parts] bw_mhz]
    set doubled [dict get [temphold::bandwidth 1e8 30.5 20 [dict replace $parts icp_a 480e-6 icp_step_a 30e-6]] bw_mhz]
    expr {$doubled > 1.5 * $base}
} -result 1

test bandwidth-missing-part {parts without the filter's R1 fail} -body {
    temphold::bandwidth 1e8 30.5 20 [dict remove $parts r1_ohm]
} -returnCodes error -match glob -result {the loop's parts lack r1_ohm}

cleanupTests
