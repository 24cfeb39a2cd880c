# ngspice run procs on known answers

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
set cases [file join $here cases]

proc case {name} { return [file join $::cases $name] }

# Start a process that exits at once with the given status, in place of ngspice
proc fake_run {name log status} {
    set channel [open |[list sh -c "exit $status"] w]
    return [list $name $channel $log [clock milliseconds]]
}

puts "spice: tables"

test table-known {a wrdata file of two signals gives the time column and both signals} {
    spice::read_table [case table_good.dat]
} {{0.0e+00 1.0e-10 2.0e-10} {0.0e+00 6.0e-01 1.2e+00} {1.2e+00 1.1e+00 1.0e+00}}

test table-garbled {a garbled number fails} -body {
    spice::read_table [case table_garbled.dat]
} -returnCodes error -match glob -result {*'1.1e+0x' is not a finite number}

test table-nan {a NaN sample fails} -body {
    spice::read_table [case table_nan.dat]
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test table-ragged {a short row fails} -body {
    spice::read_table [case table_ragged.dat]
} -returnCodes error -match glob -result {*a row has 3 words, not 4}

test table-empty {an empty file fails} -body {
    spice::read_table [case table_empty.dat]
} -returnCodes error -match glob -result {*holds no data}

test table-missing {a missing file fails} -body {
    spice::read_table [case no_such_table.dat]
} -returnCodes error -match glob -result {cannot read*}

puts "spice: netlist check"

set env(SIGNOFF_NETLIST) [case netlist_cells.spice]

test cells-transistors {cells of kit transistors, kit gates and passives pass} {
    spice::require_transistors {inverter gates pi_model}
} {}

test cells-controlled-source {a cell with a controlled source fails, though it holds a transistor} -body {
    spice::require_transistors {inverter stand_in}
} -returnCodes error -result {stand_in holds a controlled source or an XSPICE model, so it is not the transistor circuit}

test cells-no-device {a cell of sources only fails, though the next cell holds kit gates} -body {
    spice::require_transistors {behavioural}
} -returnCodes error -result {behavioural holds no device of the kit}

test cells-xspice {a cell with an XSPICE model fails} -body {
    spice::require_transistors {digital}
} -returnCodes error -match glob -result {digital holds a controlled source or an XSPICE model*}

test cells-missing {a cell missing from the netlist fails} -body {
    spice::require_transistors {inverter charge_pump}
} -returnCodes error -result {the netlist holds no .subckt charge_pump}

test cells-body {a body ends at the cell's own .ends and leaves out the .subckt line and its continuation} {
    spice::subckt_body [spice::read_file [case netlist_cells.spice]] pi_model
} "L1 a mid 0.5n\nR1 mid b 1.1\nC1 a vss 40f\nK1 L1 L1 0.5"

puts "spice: measured values"

set printed "delay_rise = 1.234e-10\nDelay_Fall=-2.5e-11 at 3e-9\nwidth = failed\nmeas tran late trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=9 failed\n"

test value-known {a printed value is read, whatever its case} {
    list [spice::value $printed delay_rise] [spice::value $printed delay_fall]
} {1.234e-10 -2.5e-11}

test value-failed {a measure printed as failed fails} -body {
    spice::value $printed width
} -returnCodes error -result {the measure width failed}

test value-failed-meas-line {a measure whose meas line reports failure fails} -body {
    spice::value "late = 2.0e-9\n$printed" late
} -returnCodes error -result {the measure late failed}

test value-missing {a name that was never printed fails} -body {
    spice::value $printed delay_max
} -returnCodes error -result {no value of delay_max was printed}

test value-garbled {a value that is no number counts as missing} -body {
    spice::value "gain = 1.2.3x\n" gain
} -returnCodes error -result {no value of gain was printed}

puts "spice: log scan"

test log-clean {a clean log at the corner's temperature passes} {
    string length [spice::check_log [spice::read_file [case log_clean.log]] clean 27]
} [string length [spice::read_file [case log_clean.log]]]

test log-timestep {a log with 'Timestep too small' fails} -body {
    spice::check_log [spice::read_file [case log_timestep.log]] vco_tuning 27
} -returnCodes error -match glob -result {ngspice reported 'doAnalyses: TRAN:  Timestep too small*on vco_tuning}

test log-error {a log with an Error line fails} -body {
    spice::check_log [spice::read_file [case log_error.log]] dtc_elements 27
} -returnCodes error -match glob -result {ngspice reported 'Error: unknown subckt*}

test log-temperature {a run at another temperature fails} -body {
    spice::check_log [spice::read_file [case log_wrong_temperature.log]] dtc_elements 27
} -returnCodes error -result {dtc_elements ran at 105.000000 C, not at the corner's 27 C}

test log-temperature-negative {a run at +40 C fails at the -40 C corner} -body {
    spice::check_log [string map {105.000000 40.000000} [spice::read_file [case log_wrong_temperature.log]]] dtc_elements -40
} -returnCodes error -result {dtc_elements ran at 40.000000 C, not at the corner's -40 C}

test log-no-analysis {a log with no analysis fails} -body {
    spice::check_log [spice::read_file [case log_no_analysis.log]] dtc_elements 27
} -returnCodes error -result {dtc_elements ran no analysis}

puts "spice: finish on fake runs"

set env(SIGNOFF_TEMP) 27

test finish-clean {finish returns the log of a clean run} {
    string length [spice::finish [fake_run clean [case log_clean.log] 0]]
} [string length [spice::read_file [case log_clean.log]]]

test finish-timestep {finish fails on a log with 'Timestep too small'} -body {
    spice::finish [fake_run vco_tuning [case log_timestep.log] 0]
} -returnCodes error -match glob -result {*Timestep too small*(see *log_timestep.log)}

test finish-error {finish fails on a log with an Error line} -body {
    spice::finish [fake_run dtc_elements [case log_error.log] 0]
} -returnCodes error -match glob -result {ngspice reported 'Error: unknown subckt*}

test finish-temperature {finish fails on a run at another temperature} -body {
    spice::finish [fake_run dtc_elements [case log_wrong_temperature.log] 0]
} -returnCodes error -match glob -result {dtc_elements ran at 105.000000 C*}

test finish-no-analysis {finish fails on a log with no analysis} -body {
    spice::finish [fake_run dtc_elements [case log_no_analysis.log] 0]
} -returnCodes error -match glob -result {dtc_elements ran no analysis*}

test finish-status {finish fails when the run exits non-zero and printed no analysis time} -body {
    spice::finish [fake_run dtc_elements [case log_no_analysis.log] 1]
} -returnCodes error -match glob -result {ngspice failed on dtc_elements*}

test finish-no-temperature {finish fails when the corner's temperature is not set} -setup {
    unset env(SIGNOFF_TEMP)
} -body {
    spice::finish [fake_run clean [case log_clean.log] 0]
} -cleanup {
    set env(SIGNOFF_TEMP) 27
} -returnCodes error -match glob -result {SIGNOFF_TEMP is not set*}

puts "spice: run cost"

test cost-known {time points, elapsed and CPU seconds of a saved log} {
    spice::run_cost [spice::read_file [case run_cost.log]]
} {points 869 accepted 631 rejected 238 analysis_s 10.1477 cpu_s 5.69}

test cost-missing {a log without statistics fails} -body {
    spice::run_cost [spice::read_file [case log_clean.log]]
} -returnCodes error -match glob -result {the log prints no 'Transient timepoints'*}

test cost-garbled {a garbled analysis time fails} -body {
    spice::run_cost [string map {10.1477 1O.1477} [spice::read_file [case run_cost.log]]]
} -returnCodes error -result {the log prints no analysis time}

test cpu-minutes {minutes of user and system time add up} {
    spice::cpu_seconds "cpu times of the shell and of ngspice:\n0m0.01s 0m0.00s\n2m5.500000s 1m0.250000s\n"
} 185.75

test cpu-shell-line {the shell's own times are not taken for ngspice's} {
    spice::cpu_seconds "cpu times of the shell and of ngspice:\n9m0.0s 9m0.0s\n0m1.5s 0m0.5s\n"
} 2.0

test cpu-missing {a log without process times fails} -body {
    spice::cpu_seconds [string range [spice::read_file [case run_cost.log]] 0 [string first "cpu times" [spice::read_file [case run_cost.log]]]-1]
} -returnCodes error -result {the log holds no process times of ngspice}

test cpu-garbled {a garbled process time fails} -body {
    spice::cpu_seconds "cpu times of the shell and of ngspice:\n0m0.0s 0m0.0s\n0mx.5s 0m0.5s\n"
} -returnCodes error -result {the log holds no process times of ngspice}

puts "spice: figures"

test figure-known {a figure prints as name = value} -body {
    spice::figure range_ps 384.7123
} -output "range_ps = 384.712\n"

test figure-negative {a negative figure prints with its sign} -body {
    spice::figure static_phase_ps -8.6
} -output "static_phase_ps = -8.6\n"

foreach {label bad} {nan NaN lower-nan nan inf Inf minus-inf -Inf overflow 1e999 empty {} text abc} {
    test figure-$label "the figure '$bad' fails" -body {
        spice::figure range_ps $bad
    } -returnCodes error -match glob -result {range_ps has no finite value*}
}

# Report in the plain form that CI reads
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "spice: $passed passed, $failed failed"
exit [expr {$failed > 0}]
