# DTC bench

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib dtc.tcl]

# The drawn DTC's own configuration lists only the dtc: its bench takes the bias block's
# schematic beside it and measures the code sweep alone
set drawn [expr {[lindex $argv 0] eq "drawn"}]
if {$drawn} {
    set spice::blocks [list [file normalize [file join $here .. blocks bias.spice]]]
    spice::require_transistors {dtc bias}
} else {
    spice::require_transistors {dtc bias pfd bbpd}
}

# Run only the sweep in a mismatch sample
# Signoff judges a sample run on step_max_ps alone. The detectors' load, the pushing and the
# comparator's trip come from the corner runs, and mismatch moves a code's delay through the
# units and bits that the sweep measures, not through the loads or the supply.
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
set sweep_only [expr {$drawn || $sample}]

# Choose the codes
# A transient of all 2048 codes costs about 45 times the default run, so by default the
# bench measures the starts of the 16 thermometer segments, three segment ends, the binary
# weights in segment 15 and two checking codes, and composes the other codes. The
# checks lie in segment 15 and in segment 2, whose span and weights are interpolated; the
# directly measured steps below check the composition again. DTC_SWEEP=full measures every code.
set full [expr {[info exists ::env(DTC_SWEEP)] && $::env(DTC_SWEEP) eq "full"}]
if {$full} {
    set codes {}
    for {set code 0} {$code < 2048} {incr code} { lappend codes $code }
    set codes [dtc::shuffle $codes 11]
} else {
    set checks [dtc::check_codes 2 5]
    set codes [dtc::element_codes $checks]
}

# Measure each code after the predecessor, on the light loads
# The pfd and bbpd blocks cost about five times as much CPU a period as the DTC alone, so
# the codes run without them and the loaded run below shows that they shift every code alike.
# Each code is measured once, because its delay no longer varies with the code before it,
# and the predecessor's own periods take the run's settling drift out. The delays are kept
# by code and by the code before.
set level [expr {[spice::vdd] / 2.0}]
proc measure_after {codes name memory {settle 0}} {
    set all [dtc::sequence $codes $memory $settle]
    lassign [dtc::run $all $name 0 0] times div fb
    set delays [dtc::corrected $all [dtc::edge_delays $times $div $fb $::level [llength $all] 0 $name]]
    set skip [expr {[llength $dtc::warmup] - 1}]
    return [dtc::pairs [lrange $all $skip end] [lrange $delays $skip end]]
}
set memory [expr {!$sweep_only}]
puts stderr "bench: measuring [llength $codes] codes after code $dtc::predecessor"
set pairs [measure_after $codes dtc_elements $memory]
set at [dtc::after $pairs $dtc::predecessor]

# Compose the other codes and check the composition on codes it did not use
if {$full} {
    set delays {}
    for {set code 0} {$code < 2048} {incr code} { lappend delays [measure::mean [dict get $at $code]] }
} else {
    set delays [dtc::compose $at]
    set worst 0.0
    foreach code $checks {
        set measured_delay [measure::mean [dict get $at $code]]
        set error [expr {[lindex $delays $code] - $measured_delay}]
        puts stderr [format "bench: code %4d measured %.3f ps, composed %.3f ps" $code $measured_delay [lindex $delays $code]]
        set worst [expr {max($worst, abs($error))}]
    }
    puts stderr [format "bench: composition error at most %.3f ps" $worst]
    if {$worst > 0.5} { error "the composed delays miss the measured ones by $worst ps" }
}

# Measure the largest composed steps directly
# The two largest steps are measured, each with both its codes in one run. The run settles
# four more periods after the warmup, because early on the drift differs from code to code
# (0.1 ps at code 0 against 0.25 ps at 1024, typ), which the correction cannot follow and
# which would land on a step measured two periods apart. When the figure then rests on a
# composed step into a segment, more than 0.05 ps (about a read's scatter) above every
# measured one, that boundary is measured too, once. A composed step inside a segment stands
# for many equal steps composed from the same weights, so measuring one more of them would
# not settle the figure.
set steps [dict create]
if {!$full} {
    set picked [dtc::worst_steps $delays 2]
    for {set round 1} {$round <= 2} {incr round} {
        set step_codes {}
        foreach code $picked { lappend step_codes [expr {$code - 1}] $code }
        set step_at [dtc::after [measure_after $step_codes dtc_steps$round 0 4] $dtc::predecessor]
        foreach code $picked {
            set step [expr {[measure::mean [dict get $step_at $code]] - [measure::mean [dict get $step_at [expr {$code - 1}]]]}]
            dict set steps $code $step
            puts stderr [format "bench: step %4d to %4d composed %+.3f ps, measured %+.3f ps" [expr {$code - 1}] $code \
                [expr {[lindex $delays $code] - [lindex $delays $code-1]}] $step]
        }
        set picked [dtc::boundary_to_measure $delays $steps]
        if {![llength $picked]} break
    }
    lassign [dtc::largest_step $delays $steps] step_max step_code
    if {![dict exists $steps $step_code]} {
        puts stderr [format "bench: the largest step, %.3f ps into code %d, is composed" $step_max $step_code]
    }
} else {
    set step_max [measure::dtc_step_max_ps $delays]
}

set range [measure::dtc_range_ps $delays]
set wiring [dtc::ramp_wiring_ff [spice::read_file [spice::env NETLIST]]]
if {$sweep_only} {
    spice::figure range_ps $range
    spice::figure step_max_ps $step_max
    spice::figure inl_ps [measure::dtc_inl_ps $delays]
    spice::figure ramp_wiring_ff $wiring
    exit 0
}

# Read the code memory at 0, 1024 and 2047, each after 0, 1024 and 2047
# Each is a single read, and on the extracted DTC a read scatters by about 0.05 ps rms, so
# the figure carries about 0.1 ps of that scatter. The predecessor follows every code of the
# sweep, and the line through those reads against the code before is printed beside it.
set memory_ps [dtc::memory $pairs $dtc::memory_codes $dtc::memory_codes]
foreach code $dtc::memory_codes {
    puts stderr [format "bench: code %4d after %s" $code \
        [join [lmap before $dtc::memory_codes { format "%d %.3f ps" $before [measure::mean [dict get $pairs $code $before]] }] {, }]]
}
lassign [dtc::memory_slope $pairs $dtc::predecessor] slope count
puts stderr [format "bench: code %d moves %+.3f ps from code 0 to code 2047 before it, on the line through its %d reads" \
    $dtc::predecessor $slope $count]

# Measure codes 0 and 2047 with fb on the pfd and bbpd blocks, and without
# The shift is taken against a twin run without the blocks, in the same code order, so the
# settling drift and the code before cancel. Each code is read once, after itself, since a
# read scatters by about 0.05 ps against the 0.5 ps that the check below allows. The run
# without the blocks also gives the ramp at code 0, which moves by far less than a mV with
# the drift or the code before, so the long sweep saves no inner nodes.
set order {2047 0 0 2047 2047}
set kept [dict create 0 2 2047 4]
set nodes [concat {v(xdtc.ramp) v(xdtc.sense)} [lmap plate $dtc::plates { string cat "v(xdtc.$plate)" }]]
foreach run_name {dtc_loaded dtc_unloaded} detectors {1 0} saved [list {} $nodes] {
    set columns [dtc::run $order $run_name 0 $detectors $saved]
    set run_delays [dtc::edge_delays {*}[lrange $columns 0 2] $level [llength $order] 0 $run_name]
    set means($run_name) [lmap code {0 2047} { lindex $run_delays [dict get $kept $code] }]
    if {!$detectors} { set ramp_columns $columns }
}
set loaded $means(dtc_loaded)
set shifts [lmap delay $loaded alone $means(dtc_unloaded) { expr {$delay - $alone} }]
puts stderr [format "bench: the pfd and bbpd blocks add %.3f ps at code 0 and %.3f ps at code 2047" {*}$shifts]
if {abs([lindex $shifts 1] - [lindex $shifts 0]) > 0.5} {
    error [format "the pfd and bbpd blocks change the DTC's range by %.3f ps" [expr {[lindex $shifts 1] - [lindex $shifts 0]}]]
}
set shift [measure::mean $shifts]

# Write the measured codes and their mean delays, with the blocks' shift, for the model
set path [file join [spice::dir] dtc_delays.txt]
set channel [open $path w]
puts $channel [format "# code delay_ps (after code %d, without the pfd and bbpd blocks, plus their %.3f ps)" $dtc::predecessor $shift]
foreach code [lsort -integer [dict keys $at]] {
    puts $channel [format "%d %.4f" $code [expr {[measure::mean [dict get $at $code]] + $shift}]]
}
close $channel
puts stderr "bench: wrote [dict size $at] measured codes to $path"

# Measure the feedback path's pushing at code 0, mid and full scale
set pushing [dtc::pushing {0 1024 2047}]
set worst_pushing 0.0
dict for {code value} $pushing {
    if {abs($value) > abs($worst_pushing)} { set worst_pushing $value }
}
puts stderr [format "bench: pushing %s ps/mV at codes 0, 1024 and 2047" \
    [join [lmap code {0 1024 2047} { format %+.3f [dict get $pushing $code] }] {, }]]

# Measure the ramp's margin over the comparator's trip at code 0
set times [lindex $ramp_columns 0]
set edge [lindex [measure::crossings $times [lindex $ramp_columns 1] $level rise] [dict get $kept 0]]
set ramp_start [dtc::ramp_start $times [lindex $ramp_columns 3] [lrange $ramp_columns 5 end] [spice::vdd] $edge]
set trip [dtc::trip]
puts stderr [format "bench: at code 0 the ramp starts at %.3f V once the plates settle; the comparator trips at %.3f V" $ramp_start $trip]

spice::figure range_ps $range
spice::figure step_max_ps $step_max
spice::figure step_mean_ps [expr {$range / 2047.0}]
spice::figure inl_ps [measure::dtc_inl_ps $delays]
spice::figure memory_ps $memory_ps
spice::figure delay0_ps [lindex $loaded 0] "the run with fb on the pfd and bbpd blocks"
spice::figure delay_max_ps [lindex $loaded 1] "the run with fb on the pfd and bbpd blocks"
spice::figure load_shift_ps $shift
spice::figure pushing_ps_per_mv [expr {abs($worst_pushing)}]
spice::figure ramp_margin_v [expr {$ramp_start - $trip}]
spice::figure ramp_wiring_ff $wiring
