# Crossing-corner report on known answers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches crossings.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases crossings]
proc case {name} { return [spice::read_file [file join $::cases $name]] }

test rows-read "row lines give each row's status and text" -body {
    set rows [crossings::rows [case signoff_good.log]]
    list [dict keys $rows] [lindex [dict get $rows presc_tail] 0] [lindex [dict get $rows reference_spur_mismatch] 0]
} -result {{presc_tail presc_divide static_phase_error reference_spur_mismatch} {missed on the schematic} {not measured}}

test rows-garbled "a row line without its status fails" -body {
    crossings::rows [case signoff_garbled.log]
} -returnCodes error -match glob -result {cannot read the row line*}

test figures-read "figures keep their order, value and sign" -body {
    set figures [crossings::figures [case command_good.log]]
    list [dict keys $figures] [dict get $figures cml2cmos_duty_pct] [dict get $figures presc_fmax_ghz]
} -result {{divide_errors presc_fmax_ghz cml2cmos_duty_pct} -48.1 4.6}

test figures-nan "a figure that is no finite number fails" -body {
    crossings::figures [case command_nan.log]
} -returnCodes error -result {presc_fmax_ghz = nan is not a finite number}

test figures-empty "a log without figures fails" -body {
    crossings::figures [case command_empty.log]
} -returnCodes error -result {no figure was printed}

test periods-read "period lines are kept without the bench prefix" -body {
    crossings::periods [case command_good.log]
} -result {{P 15 S 0 gives periods of 58 30 30 oscillator cycles, against 30} {presc with mod 1 gives periods of 3 3 3 input cycles}}

test command-passive "a passive crossing is a corner of its own, with no --at" -body {
    crossings::command slow_bcs cml out/cml
} -result {signoff sim crossings/virga.toml cml --corner slow_bcs --samples 0 -j 1 --out out/cml}

test command-covered "the crossings that sign-off now covers are gone" -body {
    crossings::command slow_cold cml out/cml
} -returnCodes error -result {no crossing named slow_cold}

test command-unknown "an unknown crossing fails" -body {
    crossings::command cold vco out
} -returnCodes error -result {no crossing named cold}

test missed-status "met, reported and stretch rows are no miss; missed and unmeasured are" -body {
    lmap status {"met on the schematic" "measured on the schematic" "missed on the schematic (stretch)" \
        "missed on the schematic" "not measured"} { crossings::missed $status }
} -result {0 0 0 1 1}

test missed-empty "a row without a status fails" -body {
    crossings::missed ""
} -returnCodes error -result {a row has no status}

test cell-verdicts "a cell names a miss and its row, and a met row once" -body {
    list [crossings::cell 0.112001 {{presc_tail {missed on the schematic}}}] \
        [crossings::cell -92.51 {{reference_spur {met on the schematic}} {reference_spur_mismatch {met on the schematic}}}] \
        [crossings::cell "" {{dtc_range {not measured}}}] \
        [crossings::cell 3.14159 {}]
} -result {{0.112, **missed (presc_tail)**} {-92.51, met} {none, **not measured (dtc_range)**} 3.142}

test result-run "a run folder gives its figures, rows, periods and children's CPU time" -body {
    set result [crossings::result [file join $cases run cml] cml]
    list [dict get $result error] [dict size [dict get $result figures]] [dict size [dict get $result rows]] \
        [llength [dict get $result periods]] [dict get $result cpu]
} -result {{} 3 4 2 98.5}

test result-no-log "a run whose bench left no command log reports signoff's last line" -body {
    dict get [crossings::result [file join $cases run dtc] dtc] error
} -result {no single command log (0 found); signoff ended: SIGNOFF ERROR: no such corner}

test result-not-run "a run that never started says so" -body {
    dict get [crossings::result [file join $cases run vco] vco] error
} -result {not run}

test limits-sources "rows come with the source of their limit" -body {
    set found {}
    foreach row [crossings::limits] {
        if {[dict get $row name] in {range_low presc_tail temperature_hold_vctrl_low}} {
            lappend found [dict get $row name] [dict get $row source]
        }
    }
    set found
} -result {range_low specification temperature_hold_vctrl_low project presc_tail plan}

cleanupTests
