# Closed loop at one corner

set here [file dirname [file normalize [info script]]]
foreach library {spice measure vco dtc logic behavioural loop} {
    source [file join $here lib $library.tcl]
}
spice::require_transistors $loop::blocks

# Runs at once: the two transistor runs and the settling run go side by side.
# LOOP_JOBS lowers it on a machine shared with other work.
set jobs 3
if {[info exists ::env(LOOP_JOBS)] && $::env(LOOP_JOBS) ne ""} { set jobs $::env(LOOP_JOBS) }
if {![string is integer -strict $jobs] || $jobs < 1} { error "LOOP_JOBS must be a positive integer, not '$jobs'" }
set level [expr {[spice::vdd] / 2}]
set period [expr {1.0 / $loop::reference}]

# Measure the oscillator at this corner
set target [loop::target]
set tune [vco::tune $target]
set band [dict get $tune band]
set loop::cp_code [loop::pump_code $band]
puts stderr "bench: band $band takes pump code $loop::cp_code"
set points {}
foreach v {0.35 0.475 0.6 0.725 0.85} { lappend points [list $band $v] }
set tuning_points [vco::frequencies $points loop_tuning]
set tuning [lmap pair $points { list [lindex $pair 1] [dict get $tuning_points [join $pair ,]] }]
set vctrl [behavioural::table_vctrl $tuning $target]
set kvco [expr {([behavioural::table_frequency $tuning [expr {$vctrl + 0.01}]] - [behavioural::table_frequency $tuning [expr {$vctrl - 0.01}]]) / 0.02}]
lassign [lsort -real -index 0 [lmap pair $points { list [expr {abs([lindex $pair 1] - $vctrl)}] [join $pair ,] }]] nearest
array set point $vco::extra([lindex $nearest 1])
puts stderr [format "bench: band %d, vctrl %.4f V from the fitted table, %.1f MHz/V, swing %.3f V" $band $vctrl [expr {$kvco / 1e6}] $point(swing)]

# Measure the DTC gain at this corner
set delays [dtc::delays {0 1024 2047}]
set step [expr {([lindex $delays 2] - [lindex $delays 0]) / 2047.0}]
set delay0 [expr {[lindex $delays 0] * 1e-12}]
set g [expr {1.0 / $target / ($step * 1e-12)}]
puts stderr [format "bench: DTC %.1f ps at code 0, %.4f ps a code, so g is %.2f codes" [lindex $delays 0] $step $g]

# Fit the settling run's stand-ins: pump current, varactor load, filter, refbuf and bridge delays
set logs [loop::run_decks [expr {min($jobs, 2)}] [list \
    loop_fit_ac [loop::fit_ac_deck loop_fit_ac $band $vctrl] \
    loop_fit_delay [loop::fit_delay_deck loop_fit_delay]]]
set fit [loop::fit_ac_values [dict get $logs loop_fit_ac]]
set fit [dict merge $fit [loop::fit_delay_values [file join [spice::dir] loop_fit_delay.txt]]]
set cpu_fit [expr {[loop::cpu [dict get $logs loop_fit_ac] loop_fit_ac] + [loop::cpu [dict get $logs loop_fit_delay] loop_fit_delay]}]
dict with fit {}
puts stderr [format "bench: pump %.1f uA up, %.1f uA dn; varactor load %.1f fF; R1 %.0f ohm, C1 %.2f pF, C2 %.3f pF" \
    [expr {$icp_up_a * 1e6}] [expr {$icp_down_a * 1e6}] [expr {$varactor_f * 1e15}] $r1_ohm [expr {$c1_f * 1e12}] [expr {$c2_f * 1e12}]]
puts stderr [format "bench: refbuf %.1f ps, the settling run's bridge and kit inverter on div %.1f ps" [expr {$refbuf_delay_s * 1e12}] [expr {$bridge_delay_s * 1e12}]]

# Stop every run still going, then fail
proc loop::abandon {handles message} {
    foreach handle $handles {
        catch {exec kill {*}[pid [lindex $handle 1]]}
        catch {close [lindex $handle 1]}
    }
    error $message
}

# Start the two transistor runs
set twins {}
foreach name {loop_transistors loop_pump_off} pump {1 0} {
    file delete -force [file join [spice::dir] ${name}_start.done]
    if {[llength $twins] >= $jobs} { break }
    lappend twins [spice::start $name [loop::transistor_deck $name $band $vctrl $g $pump $refbuf_delay_s]]
}

# Fit the divider delay to the pump-on run's start, then start the settling run beside them
if {[catch {
    loop::wait_for [lindex $twins 0] [file join [spice::dir] loop_transistors_start.done] 10000
    set divider_delay_s [loop::divider_delay [file join [spice::dir] loop_transistors_start.txt]]
} message]} { loop::abandon $twins $message }
puts stderr [format "bench: tank to div %.1f ps in the transistor run's start" [expr {$divider_delay_s * 1e12}]]
set settle_body [loop::settle_deck loop_settle $tuning $vctrl $g $delay0 $refbuf_delay_s $divider_delay_s $bridge_delay_s $varactor_f]
if {$jobs >= 3} {
    if {[catch {loop::settle loop_settle $settle_body} result]} { loop::abandon $twins $result }
}
set logs [dict create]
foreach handle $twins {
    if {[catch {spice::finish $handle} log]} { loop::abandon [lrange $twins 1 end] $log }
    dict set logs [lindex $handle 0] $log
}
if {$jobs == 1} {
    dict set logs loop_pump_off [spice::run loop_pump_off [loop::transistor_deck loop_pump_off $band $vctrl $g 0 $refbuf_delay_s]]
}

# Transistor runs: where ref was placed
foreach name {loop_transistors loop_pump_off} {
    set log [dict get $logs $name]
    if {![regexp -line {^loop_placed\s+(\S+)\s+(\S+)\s+(\S+)} $log -> fb_last ref_placed enable]} { error "$name did not place ref" }
    set cpu($name) [loop::cpu $log $name]
    set table($name) [spice::read_table [file join [spice::dir] $name.txt]]
}
set cpu_transistors [expr {$cpu(loop_transistors) + $cpu(loop_pump_off)}]
lassign $table(loop_transistors) times ref fb vctrl_wave mid div osc supply
set bits [lrange $table(loop_transistors) 8 end]

# Count oscillator periods between div edges against 2P + S loaded at the first
set div_edges [measure::crossings $times $div $level rise]
set osc_edges [measure::crossings $times $osc 0.0 rise]
set count_errors 0
set counts {}
set whole [lrange $div_edges 1 end]
foreach start [lrange $whole 0 end-1] counted [measure::period_counts $whole $osc_edges] {
    set index [lsearch -sorted -real -bisect $times $start]
    set expected [measure::modulus [lmap column $bits { lindex $column $index }] $level]
    lappend counts "$counted/$expected"
    if {$counted != $expected} { incr count_errors }
}
puts stderr "bench: counted/expected oscillator periods a div cycle: [join $counts { }]"
if {[llength $counts] < $loop::cycles} { error "the transistor loop gave only [llength $counts] whole div cycles" }

# Correction: fb's phase against the pump-off twin must move toward ref, and
# vctrl and C1's node must move with it (up for fb late)
set twin_figures {}
foreach name {loop_transistors loop_pump_off} {
    lappend twin_figures [loop::twin_figures $table($name)]
    puts stderr [format "bench: %s fb - ref %s ps" $name [join [lmap e [dict get [lindex $twin_figures end] errors] { format %.1f [expr {$e * 1e12}] }] { }]]
}
set correction_figures [loop::correction {*}$twin_figures]
dict with correction_figures {}
puts stderr [format "bench: fb starts %.1f ps from ref; after %d cycles the pump has moved it %.2f ps toward ref, vctrl %+.3f mV and C1 %+.3f mV the right way; pump off it drifts %+.2f ps a cycle" \
    [expr {$start_error * 1e12}] $cycles_compared $correction $vctrl_move $mid_move $drift]

# Supply power over the last five reference cycles
lassign $table(loop_transistors) times - - - - - - supply
set power [measure::power_mw [spice::vdd] [measure::average $times $supply [expr {[lindex $times end] - 5.0 / $loop::reference}] [lindex $times end]]]

# Lock figures stand only when the transistors count right and correct the right way
if {$count_errors > 0} { error "the transistor loop counted wrong in $count_errors div cycles" }
loop::require_correction $correction_figures

# Settling run, here unless it ran beside the transistor runs
if {$jobs < 3} { set result [loop::settle loop_settle $settle_body] }
lassign $result settle settle_log
set settle_cost [spice::run_cost $settle_log]
set cpu_settle [dict get $settle_cost cpu_s]
set errors_settle [dict get $settle errors]
set ref_settle [dict get $settle ref_edges]
for {set k 0} {$k + 25 <= [llength $errors_settle]} {incr k 25} {
    set largest 0.0
    foreach e [lrange $errors_settle $k [expr {$k + 24}]] { set largest [expr {max($largest, abs($e))}] }
    puts stderr [format "bench: settling run at %6.0f ns: largest |fb - ref| %8.2f ps" [expr {[lindex $ref_settle $k] * 1e9}] [expr {$largest * 1e12}]]
}
puts stderr [format "bench: settling run ends at %.2f us, vctrl %.5f V, after %.0f s of CPU and %d time points" \
    [expr {[dict get $settle end] * 1e6}] [dict get $settle vctrl_end] $cpu_settle [dict get $settle_cost points]]

# Trace and operating point for the model's step response
set lines {}
foreach e $errors_settle t $ref_settle { lappend lines [format "%d %.12e %.6e" [llength $lines] $t $e] }
spice::write_file [file join [spice::dir] settle_phase.txt] "[join $lines \n]\n"
set params [list nf [loop::ratio] band $band vctrl_v $vctrl kvco_hz_per_v $kvco icp_a $icp_a \
    r1_ohm $r1_ohm c1_f $c1_f c2_f $c2_f refbuf_delay_s $refbuf_delay_s \
    feedback_delay_s [expr {$divider_delay_s + $delay0}] initial_phase_s [lindex $errors_settle 0]]
spice::write_file [file join [spice::dir] settle_params.txt] "[join [lmap {key value} $params { format "%s %.9g" $key $value }] \n]\n"

# Run the model from the same start and compare its response with the settling run's
if {[catch {exec python3 -m model.step [file join [spice::dir] settle_params.txt] [file join [spice::dir] settle_phase.txt] 2>@1} output]} {
    error "the model's step response failed: $output"
}
puts stderr $output
if {![regexp -line {^step_error_pct = ([-+0-9.eE]+)$} $output -> step_error]} { error "the model printed no step_error_pct" }

spice::figure freq_error_ppm [dict get $settle freq_error_ppm] "the settling run, the larger of the last two windows"
spice::figure freq_error_signed_ppm [dict get $settle last_ppm] "the settling run, last window"
spice::figure freq_error_before_ppm [dict get $settle before_ppm] "the settling run, window before"
spice::figure phase_error_ps [dict get $settle phase_error_ps] "the settling run, the larger of the last two windows"
spice::figure phase_error_signed_ps [dict get $settle last_ps] "the settling run, last window"
spice::figure output_hz [dict get $settle output_hz] "the settling run's oscillator phase"
spice::figure output_error_ppm [dict get $settle output_ppm] "the settling run's oscillator phase"
spice::figure settle_end_us [expr {[dict get $settle end] * 1e6}] "the settling run"
spice::figure step_error_pct $step_error "the model against the settling run, share of the initial step"
spice::figure power_mw $power "the ten-cycle transistor run"
spice::figure count_errors $count_errors "the ten-cycle transistor run"
spice::figure correction_ps $correction "the ten-cycle transistor runs, pump on against off"
spice::figure vctrl_move_mv $vctrl_move "the ten-cycle transistor runs, pump on against off"
spice::figure c1_move_mv $mid_move "the ten-cycle transistor runs, pump on against off"
spice::figure drift_ps_per_cycle $drift "the ten-cycle transistor run, pump off"
spice::figure band $band "the vco runs"
spice::figure vctrl_v $vctrl "the vco runs"
spice::figure kvco_hz_per_v $kvco "the vco runs"
spice::figure g_codes $g "the dtc run"
spice::figure icp_a $icp_a "the fit runs"
spice::figure varactor_ff [expr {$varactor_f * 1e15}] "the fit runs"
spice::figure refbuf_delay_ps [expr {$refbuf_delay_s * 1e12}] "the fit runs"
spice::figure bridge_delay_ps [expr {$bridge_delay_s * 1e12}] "the fit runs"
spice::figure divider_delay_ps [expr {$divider_delay_s * 1e12}] "the ten-cycle transistor run's start"
spice::figure cpu_fit_s $cpu_fit "the fit runs"
spice::figure cpu_settle_s $cpu_settle "the settling run"
spice::figure settle_points [dict get $settle_cost points] "the settling run"
spice::figure cpu_transistors_s $cpu_transistors "the ten-cycle transistor runs"
