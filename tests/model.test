# Model bench measurements on known answers

package require tcltest
namespace import ::tcltest::*
set lib [file join [file dirname [info script]] .. benches lib]
foreach library {spice measure vco dtc divider model temphold} { source [file join $lib $library.tcl] }

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Make the response of R1 in series with C1, and C2, per volt at omega
proc filter_response {r1 c1 c2 omega} {
    # Z1 = R1 + 1/(j w C1); vm = (1/(j w C1)) / Z1; I = 1/Z1 + j w C2
    set zr $r1
    set zi [expr {-1.0 / ($omega * $c1)}]
    set magnitude [expr {$zr * $zr + $zi * $zi}]
    set yr [expr {$zr / $magnitude}]
    set yi [expr {-$zi / $magnitude}]
    # vm = Y1 / (j w C1) = Y1 * (-j / (w C1))
    set vm_r [expr {$yi / ($omega * $c1)}]
    set vm_i [expr {-$yr / ($omega * $c1)}]
    return [list $yr [expr {$yi + $omega * $c2}] $vm_r $vm_i]
}

# Make a sine's samples and place a step of phase after one time
proc kicked_sine {f shift_at shift count step} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set t 0.0} {$t < $count / $f} {set t [expr {$t + $step}]} {
        set delay [expr {$t > $shift_at ? $shift : 0.0}]
        lappend times $t
        lappend values [expr {sin(2 * $pi * $f * ($t - $delay))}]
    }
    return [list $times $values]
}

# Make the columns of a DTC run: div rises at the start of each period and fb the
# delay (ps) of each code later, both with 50 ps edges and 2 ns high, and a column
# of zeros for each node asked for
proc dtc_columns {delays nodes} {
    set vdd [spice::vdd]
    set times {0.0}
    set div {0.0}
    set fb {0.0}
    set k 0
    foreach delay $delays {
        set start [expr {$dtc::start + $k * $dtc::period}]
        set edges [list $start [expr {$start + $delay * 1e-12}]]
        set points {}
        foreach edge $edges which {div fb} {
            foreach t [list [expr {$edge - 25e-12}] [expr {$edge + 25e-12}] [expr {$edge + 2e-9 - 25e-12}] [expr {$edge + 2e-9 + 25e-12}]] \
                level [list 0.0 $vdd $vdd 0.0] { lappend points [list $t $which $level] }
        }
        foreach point [lsort -real -index 0 $points] {
            lassign $point t which level
            set other [expr {$which eq "div" ? "fb" : "div"}]
            lappend times $t
            lappend $which $level
            lappend $other [lindex [set $other] end]
        }
        incr k
    }
    set columns [list $times $div $fb]
    foreach node $nodes { lappend columns [lrepeat [llength $times] 0.0] }
    return $columns
}

test filter-typical {R1, C1 and C2 come back from the response of the drawn filter} -body {
    set omega [expr {2 * acos(-1) * 2e6}]
    lassign [model::filter_values $omega {*}[filter_response 12e3 36e-12 1.8e-12 $omega]] r1 c1 c2
    list [near $r1 12e3 1] [near $c1 36e-12 1e-15] [near $c2 1.8e-12 1e-16]
} -result {1 1 1}

test filter-swapped {a large C2 and a small C1 are told apart} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    lassign [model::filter_values $omega {*}[filter_response 5e3 2e-12 20e-12 $omega]] r1 c1 c2
    list [near $r1 5e3 1] [near $c1 2e-12 1e-16] [near $c2 20e-12 1e-15]
} -result {1 1 1}

test filter-garbled {a response without C1 fails} -body {
    model::filter_values 1e7 1e-3 2e-4 0.5 0.0
} -returnCodes error -match glob -result {*does not resolve C1*}

test line-fit {gain, offset and residues of a bowed line} -body {
    set codes {0 512 1024 1536 2047}
    set delays [lmap c $codes { expr {200e-12 + 0.46e-12 * $c + 1e-12 * sin(acos(-1) * $c / 2047.0)} }]
    lassign [model::line_fit $codes $delays] gain offset residues
    list [near $gain 0.46e-12 0.01e-12] [expr {[lindex $residues 2] > 0.4e-12}] [expr {[lindex $residues 0] < 0}]
} -result {1 1 1}

test line-fit-falling {a falling line gives a negative gain} -body {
    lindex [model::line_fit {0 10 20} {3.0 2.0 1.0}] 0
} -result -0.1

test line-fit-missing {a delay list shorter than the codes fails} -body {
    model::line_fit {0 10 20} {1.0 2.0}
} -returnCodes error -match glob -result {*differ in length*}

test kick-shift {a delay of 0.3 ps after a kick reads as +0.3 ps, and an advance as -0.3 ps} -body {
    set f 3.85e9
    set period [expr {1.0 / $f}]
    set results {}
    foreach shift {0.3e-12 -0.3e-12} {
        lassign [kicked_sine $f [expr {5.25 * $period}] $shift 12 0.5e-12] times values
        set row [lindex [model::kick_shifts $times $values [list [expr {5.25 * $period}]] 3] 0]
        lappend results [near [lindex $row 0] 0.25 0.01] [near [lindex $row 1] $shift 0.01e-12]
    }
    set results
} -result {1 1 1 1}

test kick-shift-too-late {a kick without three crossings after it fails} -body {
    set f 3.85e9
    lassign [kicked_sine $f 0 0 6 1e-12] times values
    model::kick_shifts $times $values [list [expr {5.1 / $f}]] 3
} -returnCodes error -match glob -result {*too few zero crossings*}

test phase-noise-white {a flat sensitivity and white noise give h^2 S / (8 pi^2 f^2)} -body {
    set h 1e12
    set level [lindex [model::phase_noise {1e6} [list $h $h] {1e-22 1e-22} [dict create g {{0.0} {0.0}}]] 0]
    near $level [expr {10 * log10($h * $h * 1e-22 / (8 * acos(-1) ** 2 * 1e12))}] 1e-9
} -result 1

test phase-noise-flicker {a sensitivity of zero mean cancels a coherent flicker generator} -body {
    set cancelled [lindex [model::phase_noise {1e4} {1e12 -1e12} {1e-30 1e-30} [dict create g {{1e-10} {1e-10}}]] 0]
    set kept [lindex [model::phase_noise {1e4} {1e12 1e12} {1e-30 1e-30} [dict create g {{1e-10} {1e-10}}]] 0]
    list [expr {$kept - $cancelled > 60}] [near $kept [expr {10 * log10(1e24 * 1e-20 / (8 * acos(-1) ** 2 * 1e8))}] 1e-6]
} -result {1 1}

test phase-noise-garbled {white densities of the wrong length fail} -body {
    model::phase_noise {1e6} {1 2 3} {1 2} {}
} -returnCodes error -match glob -result {*differ in length*}

test periodic-at {interpolation wraps around the cycle} -body {
    list [near [model::periodic_at {0.9 0.1 0.5} {1.0 3.0 -1.0} 0.0] 2.0 1e-9] [near [model::periodic_at {0.1 0.5 0.9} {3.0 -1.0 1.0} 0.3] 1.0 1e-9]
} -result {1 1}

test phase-gap {the largest gap wraps round the cycle} -body {
    list [model::phase_gap {0.1 0.2 0.3}] [model::phase_gap {1.05 0.55}]
} -match glob -result {0.8* 0.5*}

test solve-control {vctrl and K from a straight tuning line} -body {
    set points {{0.35 3.80e9} {0.475 3.8125e9} {0.6 3.825e9} {0.725 3.8375e9} {0.85 3.85e9}}
    lassign [model::solve_control $points 3.83e9] vctrl k
    list [near $vctrl 0.65 1e-6] [near $k 1e8 1e3]
} -result {1 1}

test solve-control-flat {a falling tuning curve fails} -body {
    model::solve_control {{0.35 3.9e9} {0.6 3.8e9} {0.85 3.7e9}} 3.8e9
} -returnCodes error -match glob -result {*not positive*}

test nearest-bands {each target takes the nearest band, in either order, and asks for missing neighbours} -body {
    set centre [dict create 20 3.80e9 21 3.825e9 22 3.85e9]
    list [model::nearest_bands $centre {3.82e9 3.851e9}] [model::nearest_bands [dict create 22 3.85e9 21 3.825e9 20 3.80e9] {3.851e9 3.82e9}]
} -result {{{21 22} 23} {{22 21} 23}}

test tuning-known-bank {band, vctrl and K of every channel and share edge from a known tuning law} -setup {
    # Replace the oscillator runs by f = 3.5 GHz + 15 MHz band + 100 MHz/V x + 40 MHz/V^2 x^2, x = vctrl - 0.6 V
    rename vco::frequencies vco::frequencies_saved
    proc vco::frequencies {pairs {name points}} {
        set result [dict create]
        foreach pair $pairs {
            lassign $pair band vctrl
            dict set result $band,$vctrl [expr {3.5e9 + 15e6 * $band + 1e8 * ($vctrl - 0.6) + 4e7 * ($vctrl - 0.6) ** 2}]
        }
        return $result
    }
    rename model::timed model::timed_saved
    proc model::timed {name script} { uplevel 1 $script }
} -body {
    set tuning [model::tuning]
    set first [lindex [dict get $tuning channels] 0]
    set last [lindex [dict get $tuning channels] end]
    set edge [lindex [dict get $tuning edges] 0]
    list [llength [dict get $tuning channels]] [dict get $first band] [near [dict get $first vctrl_v] 0.548958 1e-5] \
        [near [dict get $first kvco_hz_per_v] 95.9166e6 1e3] [dict get $last band] [near [dict get $last vctrl_v] 0.624755 1e-5] \
        [llength [dict get $tuning edges]] [dict get $edge band] [dict get $edge kind] [near [dict get $edge vctrl_v] 0.677587 1e-5] \
        [near [dict get $edge kvco_hz_per_v] 106.207e6 1e3]
} -cleanup {
    rename vco::frequencies {}
    rename vco::frequencies_saved vco::frequencies
    rename model::timed {}
    rename model::timed_saved model::timed
} -result {7 17 1 1 29 1 24 17 top 1 1}

test level-at {log interpolation between table points} -body {
    model::level_at {1e5 1e6 1e7} {-90 -110 -130} 3.1622776601683795e5
} -result -100.0

test json-garbled {a parameter that is not a number fails} -body {
    model::json {1.0 nan} {list num}
} -returnCodes error -match glob -result {*not a finite number*}

test json-nested {a dict of lists becomes JSON} -body {
    model::json [dict create a {1 2} b null] {dict {a {list int} b num}}
} -result {{"a": [1, 2], "b": null}}


test slope-at {the slope of a sampled line, rising and falling} -body {
    set times {0.0 1e-12 2e-12 3e-12 4e-12}
    list [near [model::slope_at $times {0.0 0.003 0.006 0.009 0.012} 2.5e-12] 3e9 1e3] \
        [near [model::slope_at $times {1.0 0.9 0.8 0.7 0.6} 0.5e-12] -1e11 1e3]
} -result {1 1}

test slope-at-outside {a time past the last sample fails} -body {
    model::slope_at {0.0 1.0} {0.0 1.0} 2.0
} -returnCodes error -match glob -result {*outside the samples*}

test log-integral {a 1/f density from 10 kHz to 1 MHz integrates to ln 100, and 1 from 0.1 to 1 MHz to 0.9 MHz} -body {
    set frequencies {}
    for {set k 0} {$k <= 20} {incr k} { lappend frequencies [expr {1e4 * 10 ** ($k / 10.0)}] }
    set high [lmap f $frequencies { expr {$f >= 1e5 ? $f : [continue]} }]
    list [near [model::log_integral $frequencies [lmap f $frequencies { expr {1.0 / $f} }]] [expr {log(100.0)}] 1e-9] \
        [near [model::log_integral $high [lrepeat [llength $high] 1.0]] 0.9e6 0.01e6]
} -result {1 1}

test log-integral-falling {frequencies that fall fail} -body {
    model::log_integral {1e6 1e5} {1.0 1.0}
} -returnCodes error -match glob -result {*do not rise*}

test edge-spectrum {3 uV/rtHz over 3 V/ns, and 10 pA/rtHz over 1 ns of a 100 uA ramp, with the ramp's null at 1/span} -body {
    set density [model::edge_spectrum {1e4 1e9} {9e-12 9e-12} 3e9 {1e-22 1e-22} 100e-6 1e-9]
    set ramp_only [model::edge_spectrum {1e4} {0.0} 3e9 {1e-22} 100e-6 1e-9]
    list [near [lindex $density 0] 1.01e-30 1e-34] [near [lindex $density 1] 1e-30 1e-34] [near [lindex $ramp_only 0] 1e-32 1e-36]
} -result {1 1 1}

test edge-spectrum-no-slew {a slew of zero fails} -body {
    model::edge_spectrum {1e4} {1e-12} 0 {1e-22} 100e-6 1e-9
} -returnCodes error -match glob -result {*must be positive*}

test edge-spectrum-spans {the ramp's weight is span^2 averaged over the spans, in either order} -body {
    # 1 and 2 ns average to 2.5e-18 s^2 where the longest alone gives 4e-18 and the mean span 2.25e-18
    set rising [model::edge_spectrum {1e4} {0.0} 3e9 {1e-22} 100e-6 {1e-9 2e-9}]
    set falling [model::edge_spectrum {1e4} {0.0} 3e9 {1e-22} 100e-6 {2e-9 1e-9}]
    list [near [lindex $rising 0] 2.5e-32 1e-36] [near [lindex $falling 0] 2.5e-32 1e-36]
} -result {1 1}

test ramp-weights {span^2 sinc^2 of one span, its null at 1/span, and the mean over two} -body {
    set one [model::ramp_weights {1e4 5e8 1e9} {1e-9}]
    set two [model::ramp_weights {1e4 5e8} {1e-9 2e-9}]
    # at 500 MHz: 1 ns gives (1e-9 sin(pi/2) / (pi/2))^2, 2 ns its null
    set half [expr {(1e-9 / (acos(-1) / 2)) ** 2}]
    list [near [lindex $one 0] 1e-18 1e-24] [near [lindex $one 1] $half 1e-24] [expr {[lindex $one 2] < 1e-48}] \
        [near [lindex $two 0] 2.5e-18 1e-23] [near [lindex $two 1] [expr {$half / 2}] 1e-24]
} -result {1 1 1 1 1}

test ramp-weights-garbled {no span, or a span that is not positive, fails} -body {
    list [catch {model::ramp_weights {1e4} {}} one] [catch {model::ramp_weights {1e4} {1e-9 -1e-9}} two] $one $two
} -match glob -result {1 1 {*at least one span*} {*not positive*}}

test used-spans {codes 0 to one period over the step, each span(0) + code step} -body {
    # 267 ps over 0.25 ps a code: codes 0 to 1068
    set spans [model::used_spans 1e-9 0.25e-12 267e-12]
    set clipped [model::used_spans 1e-9 0.1e-12 267e-12]
    list [llength $spans] [near [lindex $spans 0] 1e-9 1e-18] [near [lindex $spans end] 1.267e-9 1e-18] \
        [near [lindex $spans 400] 1.1e-9 1e-18] [llength $clipped]
} -result {1069 1 1 1 2048}

test used-spans-garbled {a step of zero fails} -body {
    model::used_spans 1e-9 0.0 267e-12
} -returnCodes error -match glob -result {*must be positive*}

test noise-parts {flicker generators add in power and the white part is the rest} -body {
    set table [dict create frequency {1e4 1e6} inoise_spectrum {1 1} onoise_spectrum [list [expr {sqrt(2.6e-21)}] [expr {sqrt(1.01e-22)}]] \
        onoise_n.xcp.xm1.nsg13_lv_nmos {5e-11 1e-11} onoise_n.xcp.xm1.nsg13_lv_nmos_flicker {3e-11 1e-12} \
        onoise_n.xcp.xm1.nsg13_lv_nmos_flicker#2 {4e-11 0.0} onoise_n.xcp.xm1.nsg13_lv_nmos_idid {1e-11 1e-11} \
        onoise_q.xbias.xq1.qnpn13g2_1overfbe {0.0 0.0}]
    set parts [model::noise_parts $table]
    list [near [lindex [dict get $parts flicker] 0] 2.5e-21 1e-30] [near [lindex [dict get $parts white] 0] 1e-22 1e-30] \
        [near [lindex [dict get $parts flicker] 1] 1e-24 1e-33] [near [lindex [dict get $parts white] 1] 1e-22 1e-30] \
        [dict get $parts f_hz]
} -result {1 1 1 1 {1e4 1e6}}

test noise-parts-no-flicker {a table without flicker generators, or without its output, fails} -body {
    set plain [dict create frequency {1e4} onoise_spectrum {1e-11} onoise_r.xcp.r1_thermal {1e-11}]
    set headless [dict create frequency {1e4} onoise_n.xcp.xm1.nsg13_lv_nmos_flicker {1e-11}]
    list [catch {model::noise_parts $plain} one] [catch {model::noise_parts $headless} two] $one $two
} -match glob -result {1 1 {*no flicker generator*} {*no onoise_spectrum*}}

test switched-density {white scales with the on-fraction and flicker with its square, not the other way} -body {
    set density [model::switched_density {1e-22 1e-20} {1e-20 1e-22} 0.02]
    list [near [lindex $density 0] 6e-24 1e-30] [near [lindex $density 1] 2.0004e-22 1e-28]
} -result {1 1}

test switched-density-garbled {a fraction outside 0 to 1, or parts of unequal length, fail} -body {
    list [catch {model::switched_density {1e-22} {1e-20} 1.5} one] [catch {model::switched_density {1e-22 1e-22} {1e-20} 0.02} two] $one $two
} -match glob -result {1 1 {*not within 0 to 1*} {*differ in length*}}

test dtc-table {every code of a DTC with a 0.6 ps step at each 128 codes, the pushing code's own period left out} -setup {
    set saved_vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : ""}]
    set ::env(SIGNOFF_VDD) 1.2
    rename dtc::run dtc::run_saved
    # The law: 1000 ps + 0.25 ps a code + 0.6 ps a segment; the pushing code's own period
    # reads 5 ps late, as a code after another predecessor might
    proc dtc::run {codes name {offset 0} {detectors 1} {nodes {}}} {
        set ::dtc_run_codes $codes
        set delays {}
        set k 0
        foreach code $codes {
            set late [expr {$k == [llength $dtc::warmup] ? 5.0 : 0.0}]
            lappend delays [expr {1000.0 + 0.25 * $code + 0.6 * ($code / 128) + $late}]
            incr k
        }
        return [dtc_columns $delays $nodes]
    }
    rename model::timed model::timed_saved
    proc model::timed {name script} { uplevel 1 $script }
} -body {
    set table [model::dtc_table {v(xdtc.sense) v(xdtc.ramp)}]
    set delays [dict get $table table_ps]
    set codes [dict get $table codes]
    list [llength $delays] [near [lindex $delays 0] 1000.0 1e-6] [near [lindex $delays 127] 1031.75 1e-6] \
        [near [lindex $delays 128] 1032.6 1e-6] [near [lindex $delays 2047] [expr {1000.0 + 0.25 * 2047 + 0.6 * 15}] 1e-6] \
        [lindex $codes 0] [near [lindex [dict get $table delays_ps] 0] 1005.0 1e-6] \
        [expr {[llength $::dtc_run_codes] == [llength $dtc::warmup] + [llength $codes]}] [llength [dict get $table columns]]
} -cleanup {
    rename dtc::run {}
    rename dtc::run_saved dtc::run
    rename model::timed {}
    rename model::timed_saved model::timed
    if {$saved_vdd eq ""} { unset ::env(SIGNOFF_VDD) } else { set ::env(SIGNOFF_VDD) $saved_vdd }
} -result {2048 1 1 1 1 0 1 1 5}

test sequence-spectrum {white density to 1 GHz folds its part above 62.5 MHz into the band at 125 MHz} -body {
    set frequencies {}
    for {set k 0} {$k <= 50} {incr k} { lappend frequencies [expr {1e4 * 10 ** ($k / 10.0)}] }
    lassign [model::sequence_spectrum $frequencies [lrepeat [llength $frequencies] 1e-30] 125e6] low psd
    # The fold starts at the last point kept, 50.1 MHz, and the trapezoids in log f read 0.5 % high on a flat density.
    list [expr {[lindex $low end] < 62.5e6 && [lindex $low end] > 50e6}] [near [lindex $psd 0] [expr {1e-30 * (1 + 2 * (1e9 - 50.12e6) / 125e6)}] 2e-31]
} -result {1 1}

test sequence-spectrum-short {a table that ends below half the rate fails} -body {
    model::sequence_spectrum {1e4 1e5 1e6} {1 1 1} 125e6
} -returnCodes error -match glob -result {*both sides*}

test device-density {totals of the named devices add in power, their generators are not counted again} -body {
    set table [dict create frequency {1e4 1e6} inoise_spectrum {1 1} onoise_spectrum {9 9} \
        onoise_n.xvco.xmt.nsg13_lv_pmos {3e-11 1e-11} onoise_n.xvco.xmt.nsg13_lv_pmos_flicker {2e-11 0} \
        onoise_n.xvco.xmt.nsg13_lv_pmos_idid {1e-11 1e-11} onoise_n.xbias.xp0.nsg13_lv_pmos {4e-11 0} \
        onoise_n.xbias.xp0.nsg13_lv_pmos_flicker#2 {4e-11 0} onoise_n.xvco.xq1.qnpn13g2 {1e-9 1e-9} \
        onoise_rband0 {1e-9 1e-9} onoise_rband0_thermal {1e-9 1e-9}]
    lassign [model::device_density $table {xvco.xmt. xbias.}] density devices
    list [near [lindex $density 0] 25e-22 1e-27] [near [lindex $density 1] 1e-22 1e-27] [lsort $devices]
} -result {1 1 {onoise_n.xbias.xp0.nsg13_lv_pmos onoise_n.xvco.xmt.nsg13_lv_pmos}}

test device-density-none {a table without the named devices fails} -body {
    model::device_density [dict create frequency {1e4} onoise_rband0 {1e-9}] {xvco.xmt.}
} -returnCodes error -match glob -result {*no device matching*}

test fm-level {50 MHz/mA and 1e-22 A^2/Hz give -129.0 dBc/Hz at 1 MHz, whatever the gain's sign} -body {
    list [near [model::fm_level 5e10 1e-22 1e6] -129.0309 1e-3] [near [model::fm_level -5e10 1e-22 1e6] -129.0309 1e-3]
} -result {1 1}

test fm-level-garbled {a density of zero fails} -body {
    model::fm_level 5e10 0 1e6
} -returnCodes error -match glob -result {*must be positive*}

test tail-push-point {the frequency of a sine and the current that a drive leads into a held node} -body {
    set times {}
    set values {}
    set centre {}
    for {set k 0} {$k < 8000} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * 3.84e9 * $t)}]
        lappend centre 0.9
    }
    lassign [model::tail_push_point $times $values $centre 2.9] current frequency
    list [near $current 200e-6 1e-9] [near $frequency 3.84e9 1e4]
} -result {1 1}

test tail-push-point-short {a run that ends before the window fails} -body {
    model::tail_push_point {0 1e-9 2e-9} {0 1 0} {0.9 0.9 0.9} 2.9
} -returnCodes error -match glob -result {*cycles in the push window*}

test harmonic-known {a sine of amplitude 3 at twice the cycle, with an offset of 0.5, in either phase} -body {
    set values {}
    set shifted {}
    for {set k 0} {$k < 64} {incr k} {
        set x [expr {2 * acos(-1) * $k / 64.0}]
        lappend values [expr {0.5 + 3 * cos(2 * $x)}]
        lappend shifted [expr {0.5 - 3 * sin(2 * $x + 0.4)}]
    }
    list [near [model::harmonic $values 2] 3.0 1e-9] [near [model::harmonic $shifted 2] 3.0 1e-9] \
        [near [model::harmonic $values 0] 0.5 1e-9] [near [model::harmonic $values 1] 0.0 1e-9]
} -result {1 1 1 1}

test harmonic-short {four samples cannot give the second harmonic} -body {
    model::harmonic {1 0 1 0} 2
} -returnCodes error -match glob -result {*cannot resolve harmonic 2*}

test harmonic-level-known {6e11 rad/C and 1e-22 A^2/Hz give -126.42 dBc/Hz at 1 MHz and -160.40 at 50 MHz} -body {
    list [near [model::harmonic_level 6e11 1e-22 1e6] -126.42 0.02] [near [model::harmonic_level 6e11 1e-22 50e6] -160.40 0.02]
} -result {1 1}

test harmonic-level-garbled {a missing density fails} -body {
    model::harmonic_level 6e11 {} 1e6
} -returnCodes error -match glob -result {*}

test tail-isf-hard-switching {a cosine sensitivity steered by a large base swing gives |cos| / 2: c0 A / pi, c2 2 A / (3 pi)} -body {
    set phases {}
    set sensitivity {}
    set drive {}
    for {set k 0} {$k < 40} {incr k} {
        set x [expr {($k + 0.5) / 40.0}]
        lappend phases $x
        lappend sensitivity [expr {1e12 * cos(2 * acos(-1) * $x)}]
        lappend drive [expr {5.0 * cos(2 * acos(-1) * $x)}]
    }
    set isf [model::tail_isf $phases $sensitivity $phases $drive 27 512]
    set pi [expr {acos(-1)}]
    list [near [model::harmonic $isf 0] [expr {1e12 / $pi}] 2e9] [near [model::harmonic $isf 2] [expr {2e12 / (3 * $pi)}] 4e9]
} -result {1 1}

test tail-isf-swapped-drive {a swapped base difference turns the sign, not the size} -body {
    set phases {0.0 0.25 0.5 0.75}
    set sensitivity {1e12 0 -1e12 0}
    set plus [model::tail_isf $phases $sensitivity $phases {1 0 -1 0} 27 64]
    set minus [model::tail_isf $phases $sensitivity $phases {-1 0 1 0} 27 64]
    list [near [model::harmonic $plus 2] [model::harmonic $minus 2] 1.0] [expr {[model::harmonic $plus 0] > 0}] [expr {[model::harmonic $minus 0] < 0}]
} -result {1 1 1}

test tail-isf-garbled {a base difference of the wrong length fails} -body {
    model::tail_isf {0.0 0.5} {1e12 -1e12} {0.0 0.5} {1} 27
} -returnCodes error -match glob -result {*a value at each*}

puts "model: divider pushing"

test divider-least-swing-of-channels {the divider run takes the least swing of the channels' bands and the bias it read} {
    array set vco::extra {20,0.6 {swing 0.21} 21,0.475 {swing 0.31} 22,0.6 {swing 0.29} 23,0.725 {swing 0.40}}
    set called {}
    rename divider::cml_bias divider::cml_bias_saved
    rename divider::pushing divider::pushing_saved
    proc divider::cml_bias {} { return 0.5123 }
    proc divider::pushing {swing lines {name divider_push}} {
        set ::called [list $swing $lines $name]
        return [dict create presc -1e-11 cml2cmos -2e-10 counter -3e-10 sum -5.1e-10]
    }
    set channels {{nf 30.0 band 21} {nf 31.5 band 23}}
    set result [model::divider $channels]
    rename divider::cml_bias {}
    rename divider::pushing {}
    rename divider::cml_bias_saved divider::cml_bias
    rename divider::pushing_saved divider::pushing
    array unset vco::extra
    list [dict get $result sum] $called
} [list -5.1e-10 [list 0.29 "Vcml ibias_cml 0 0.5123\n" model_divider_push]]

cleanupTests
