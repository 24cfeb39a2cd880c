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

# Choose the codes
# A transient of all 2048 codes costs about 30 times the default run, so by default the
# bench measures the ends of the 16 thermometer segments, the binary weights and four
# checking codes, and composes the other codes. DTC_SWEEP=full measures every code.
set full [expr {[info exists ::env(DTC_SWEEP)] && $::env(DTC_SWEEP) eq "full"}]
if {$full} {
    set codes {}
    for {set code 0} {$code < 2048} {incr code} { lappend codes $code }
    set codes [dtc::shuffle $codes 11]
} else {
    set checks [dtc::check_codes 4 5]
    set codes [dtc::element_codes $checks]
}

# Measure the codes on the light loads
# The pfd and bbpd blocks cost about five times as much CPU a period as the DTC alone, so
# the codes run without them and the loaded run below shows that they shift every code alike.
puts stderr "bench: measuring [llength $codes] codes"
set nodes [concat {v(xdtc.ramp) v(xdtc.sense)} [lmap plate $dtc::plates { string cat "v(xdtc.$plate)" }]]
set saved $nodes
if {$full || $drawn} { set saved {} }
set all [concat $dtc::warmup $codes]
set columns [dtc::run $all dtc_elements 0 0 $saved]
lassign $columns times div fb
set level [expr {[spice::vdd] / 2.0}]
set measured [dtc::edge_delays $times $div $fb $level [llength $all] [llength $dtc::warmup] dtc_elements]
set at [dict create]
foreach code $codes delay $measured { dict lappend at $code $delay }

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

set range [measure::dtc_range_ps $delays]
set wiring [dtc::ramp_wiring_ff [spice::read_file [spice::env NETLIST]]]
if {$drawn} {
    spice::figure range_ps $range
    spice::figure step_max_ps [measure::dtc_step_max_ps $delays]
    spice::figure inl_ps [measure::dtc_inl_ps $delays]
    spice::figure ramp_wiring_ff $wiring
    exit 0
}

# Measure codes 0 and 2047 with fb on the pfd and bbpd blocks, and without
# The shift is taken against a twin run without the blocks, in the same code
# order, since a code's delay hangs on the code before, and each code's delay
# is the mean of its last two periods. Single edges against the sweep's
# delays moved the shift at code 0 by 0.5 to 0.8 ps at cold with changes to
# the bias block that leave the DTC's current alone.
set order {2047 0 0 0 2047 2047 2047}
set kept [dict create 0 {2 3} 2047 {5 6}]
foreach run_name {dtc_loaded dtc_unloaded} detectors {1 0} {
    set run_columns [dtc::run $order $run_name 0 $detectors]
    set run_delays [dtc::edge_delays {*}[lrange $run_columns 0 2] $level [llength $order] 0 $run_name]
    set means($run_name) [lmap code {0 2047} { measure::mean [lmap k [dict get $kept $code] { lindex $run_delays $k }] }]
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
puts $channel [format "# code delay_ps (measured without the pfd and bbpd blocks, plus their %.3f ps)" $shift]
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
# The full sweep saves no inner nodes, so a short run at code 0 gives the ramp there.
if {$full} {
    set all [concat $dtc::warmup {0}]
    set columns [dtc::run $all dtc_ramp 0 0 $nodes]
    set times [lindex $columns 0]
    set edge [lindex [measure::crossings $times [lindex $columns 1] $level rise] end]
} else {
    set edges [measure::crossings $times $div $level rise]
    set edge [lindex $edges [expr {[llength $dtc::warmup] + [lindex [lsearch -exact -integer -all $codes 0] end]}]]
}
set ramp_start [dtc::ramp_start $times [lindex $columns 3] [lrange $columns 5 end] [spice::vdd] $edge]
set trip [dtc::trip]
puts stderr [format "bench: at code 0 the ramp starts at %.3f V once the plates settle; the comparator trips at %.3f V" $ramp_start $trip]

spice::figure range_ps $range
spice::figure step_max_ps [measure::dtc_step_max_ps $delays]
spice::figure step_mean_ps [expr {$range / 2047.0}]
spice::figure inl_ps [measure::dtc_inl_ps $delays]
spice::figure delay0_ps [lindex $loaded 0] "the run with fb on the pfd and bbpd blocks"
spice::figure delay_max_ps [lindex $loaded 1] "the run with fb on the pfd and bbpd blocks"
spice::figure load_shift_ps $shift
spice::figure pushing_ps_per_mv [expr {abs($worst_pushing)}]
spice::figure ramp_margin_v [expr {$ramp_start - $trip}]
spice::figure ramp_wiring_ff $wiring
