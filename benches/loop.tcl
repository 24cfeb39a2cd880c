# Closed loop at one corner

set here [file dirname [file normalize [info script]]]
foreach library {spice measure vco dtc logic behavioural loop} {
    source [file join $here lib $library.tcl]
}
spice::require_transistors $loop::blocks

# Runs at once: the transistor run and the settling run go side by side, and
# the fits two at a time. LOOP_JOBS lowers it on a machine shared with other work.
set jobs 2
if {[info exists ::env(LOOP_JOBS)] && $::env(LOOP_JOBS) ne ""} { set jobs $::env(LOOP_JOBS) }
if {![string is integer -strict $jobs] || $jobs < 1} { error "LOOP_JOBS must be a positive integer, not '$jobs'" }
set level [expr {[spice::vdd] / 2}]
set period [expr {1.0 / $loop::reference}]

# CPU seconds of a finished deck's log in the run folder
proc log_cpu {name} {
    return [spice::cpu_seconds [spice::read_file [file join [spice::dir] $name.log]]]
}

# Choose the band and a first vctrl at this corner
set started [clock milliseconds]
set target [loop::target]
set tune [vco::tune $target]
set band [dict get $tune band]
set guess [dict get $tune vctrl]
set loop::cp_code [loop::pump_code $band]
set loop::tank_band $band
puts stderr "bench: band $band takes pump code $loop::cp_code"

# Settle the tank at the first vctrl and read its state
set log [spice::run loop_tank [loop::tank_settle_deck loop_tank $band $guess]]
set state [loop::tank_state [file join [spice::dir] loop_tank.txt] $log]
puts stderr [format "bench: settled tank %.4f and %.4f V, varactor source %.4f V" [dict get $state tank_p] [dict get $state tank_n] [dict get $state vs]]

# Measure the tuning from the settled state with the loop's step settings: the
# band's span for the settling run, and two points close about the first vctrl
set vctrls [lsort -real -unique [concat $loop::tuning_points [expr {$guess - $loop::tuning_near}] [expr {$guess + $loop::tuning_near}]]]
spice::run loop_tuning [loop::tuning_deck loop_tuning $band $vctrls $state $guess]
set tuning [loop::tuning_values loop_tuning $vctrls]
set vctrl [behavioural::table_vctrl $tuning $target]
set kvco [expr {([behavioural::table_frequency $tuning [expr {$vctrl + 0.002}]] - [behavioural::table_frequency $tuning [expr {$vctrl - 0.002}]]) / 0.004}]
puts stderr "bench: tuning table [join [lmap pair $tuning { format {%.4f V %.6f GHz} [lindex $pair 0] [expr {[lindex $pair 1] / 1e9}] }] {, }]"
puts stderr [format "bench: band %d, vctrl %.5f V from the tuning table, %.1f MHz/V" $band $vctrl [expr {$kvco / 1e6}]]
set cpu_tuning 0.0
foreach name {vco_tune_ends vco_tune_near vco_tune_best loop_tank loop_tuning} {
    if {[file exists [file join [spice::dir] $name.log]]} { set cpu_tuning [expr {$cpu_tuning + [log_cpu $name]}] }
}
set wall_tuning [expr {([clock milliseconds] - $started) / 1000.0}]

# Measure the DTC gain at this corner
set started [clock milliseconds]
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
set cpu_fit [expr {[log_cpu dtc] + [loop::cpu [dict get $logs loop_fit_ac] loop_fit_ac] + [loop::cpu [dict get $logs loop_fit_delay] loop_fit_delay]}]
dict with fit {}
puts stderr [format "bench: pump %.1f uA up, %.1f uA dn; varactor load %.1f fF; R1 %.0f ohm, C1 %.2f pF, C2 %.3f pF" \
    [expr {$icp_up_a * 1e6}] [expr {$icp_down_a * 1e6}] [expr {$varactor_f * 1e15}] $r1_ohm [expr {$c1_f * 1e12}] [expr {$c2_f * 1e12}]]
puts stderr [format "bench: refbuf %.1f ps, the settling run's bridge and kit inverter on div %.1f ps" [expr {$refbuf_delay_s * 1e12}] [expr {$bridge_delay_s * 1e12}]]
set wall_fit [expr {([clock milliseconds] - $started) / 1000.0}]

# Read the transistor deck's own frequency at vctrl
# Both decks integrate the tank with the trapezoidal rule at a 5 ps maximum
# step, which sets its frequency 1100 to 1170 ppm under the true one. The
# transistor deck cuts more of its steps at div's and the modulator's events,
# and at -40 C that put its start 59 to 67 ppm above the channel. A 10 ns run
# of the same deck from the settled tank, ref held, gives the ratio by which
# the tuning table is scaled to place the transistor run's vctrl.
set started [clock milliseconds]
set dry_log [spice::run loop_dry [loop::dry_deck loop_dry $band $vctrl $g $state $guess]]
loop::check_solver $dry_log loop_dry
lassign [spice::read_table [file join [spice::dir] loop_dry.txt]] dry_times dry_wave
set dry [loop::tank_frequency $dry_times $dry_wave $loop::dry_skip $loop::dry_run]
set run [loop::run_vctrl $tuning $vctrl [dict get $dry hz] $target]
set vctrl_run [dict get $run vctrl]
set cpu_fit [expr {$cpu_fit + [log_cpu loop_dry]}]
puts stderr [format "bench: the transistor deck runs %+.1f ppm from the tuning table at %.5f V (%d crossings), so its run starts at %.5f V" \
    [expr {([dict get $run ratio] - 1.0) * 1e6}] $vctrl [dict get $dry count] $vctrl_run]
set wall_fit [expr {$wall_fit + ([clock milliseconds] - $started) / 1000.0}]

# Start the transistor run, and place ref once fb is steady
set transistors [loop::transistor_start loop_transistors [loop::transistor_deck $band $vctrl_run $g $state $guess]]
if {[catch {
    set placed [loop::transistor_place $transistors $refbuf_delay_s]
    loop::transistor_end $transistors [dict get $placed stop]
    set divider_delay_s [loop::divider_delay [file join [spice::dir] loop_transistors_start.txt]]
} message]} {
    catch {exec kill {*}[pid [lindex $transistors 1]]}
    catch {close [lindex $transistors 1]}
    error $message
}
puts stderr [format "bench: tank to div %.1f ps in the transistor run's start" [expr {$divider_delay_s * 1e12}]]

# Run the settling run beside it, or after it on one job
set settle_body [loop::settle_deck loop_settle $tuning $vctrl $g $delay0 $refbuf_delay_s $divider_delay_s $bridge_delay_s $varactor_f]
if {$jobs >= 2} {
    set settle_started [clock milliseconds]
    if {[catch {loop::settle loop_settle $settle_body} result]} {
        catch {exec kill {*}[pid [lindex $transistors 1]]}
        catch {close [lindex $transistors 1]}
        error $result
    }
    set wall_settle [expr {([clock milliseconds] - $settle_started) / 1000.0}]
}
set log [loop::transistor_finish $transistors]
set cpu_transistors [loop::cpu $log loop_transistors]
set wall_transistors [dict get [spice::run_cost $log] analysis_s]
set table [spice::read_table [file join [spice::dir] loop_transistors.txt]]
lassign $table times ref fb vctrl_wave mid div osc supply tank
set bits [lrange $table 9 end]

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

# Correction: fb's phase against the pump-off drift that the pre-roll gives must
# move toward ref, and vctrl and C1's node must move with it (up for fb late)
set run_figures [loop::transistor_figures $table $placed]
puts stderr [format "bench: fb - ref at the placed ref edges %s ps" [join [lmap e [dict get $run_figures errors] { format %.1f [expr {$e * 1e12}] }] { }]]
set correction_figures [loop::correction [dict get $run_figures errors] [dict get $placed first] [dict get $run_figures preroll_hz] \
    [dict get $run_figures vctrl_start] [dict get $run_figures vctrl_end] [dict get $run_figures mid_start] [dict get $run_figures mid_end]]
dict with correction_figures {}
puts stderr [format "bench: the pre-roll runs at %.6f GHz (standard error %.2f kHz), %+.2f ppm from the channel, so fb would drift %+.3f ps a cycle with the pump off" \
    [expr {[dict get $run_figures preroll_hz] / 1e9}] [expr {[dict get $run_figures preroll_se_hz] / 1e3}] $start_ppm $drift]
puts stderr [format "bench: fb is %.1f ps from ref at its first edge and %.1f ps at the first compared one; over %d cycles the pump moves it %.2f ps toward ref, vctrl %+.3f mV and C1 %+.3f mV the right way" \
    [expr {$start_error * 1e12}] [expr {$compared_error * 1e12}] $cycles_compared $correction $vctrl_move $mid_move]

# Supply power over the last five reference cycles
set power [measure::power_mw [spice::vdd] [measure::average $times $supply [expr {[lindex $times end] - 5.0 / $loop::reference}] [lindex $times end]]]

# Lock figures stand only when the transistors count right and correct the right way
if {$count_errors > 0} { error "the transistor loop counted wrong in $count_errors div cycles" }
loop::require_correction $correction_figures

# Settling run, here unless it ran beside the transistor run
if {$jobs < 2} {
    set settle_started [clock milliseconds]
    set result [loop::settle loop_settle $settle_body]
    set wall_settle [expr {([clock milliseconds] - $settle_started) / 1000.0}]
}
lassign $result settle settle_log
set settle_cost [spice::run_cost $settle_log]
set cpu_settle [dict get $settle_cost cpu_s]
set errors_settle [dict get $settle errors]
set ref_settle [dict get $settle ref_edges]
set judged [dict get $settle judged]
for {set k 0} {$k + 25 <= [llength $errors_settle]} {incr k 25} {
    set largest 0.0
    foreach e [lrange $errors_settle $k [expr {$k + 24}]] { set largest [expr {max($largest, abs($e))}] }
    puts stderr [format "bench: settling run at %6.0f ns: largest |fb - ref| %8.2f ps" [expr {[lindex $ref_settle $k] * 1e9}] [expr {$largest * 1e12}]]
}
puts stderr [format "bench: settling run ends at %.2f us, vctrl %.5f V, after %.0f s of CPU and %d time points" \
    [expr {[dict get $settle end] * 1e6}] [dict get $settle vctrl_end] $cpu_settle [dict get $settle_cost points]]
puts stderr [format "bench: judged window of %d cycles from %.3f to %.3f us: %+.3f ppm (standard error %.3f ppm), largest |fb - ref| %.1f ps" \
    [dict get $judged cycles] [expr {[dict get $judged from] * 1e6}] [expr {[dict get $judged to] * 1e6}] [dict get $judged signed_ppm] [dict get $judged se_ppm] [dict get $judged ps]]

# Trace and operating point for the model's step response
set lines {}
foreach e $errors_settle t $ref_settle { lappend lines [format "%d %.12e %.6e" [llength $lines] $t $e] }
spice::write_file [file join [spice::dir] settle_phase.txt] "[join $lines \n]\n"
set params [list nf [loop::ratio] band $band vctrl_v $vctrl kvco_hz_per_v $kvco icp_a $icp_a \
    r1_ohm $r1_ohm c1_f $c1_f c2_f $c2_f refbuf_delay_s $refbuf_delay_s \
    feedback_delay_s [expr {$divider_delay_s + $delay0}] initial_phase_s [lindex $errors_settle 0]]
spice::write_file [file join [spice::dir] settle_params.txt] "[join [lmap {key value} $params { format "%s %.9g" $key $value }] \n]\n"

# Run the model from the same start and compare its response with the settling run's
set started [clock milliseconds]
set script {python3 -m model.step "$1" "$2" 2>&1; status=$?; echo "cpu times of the shell and of the model:"; times; exit $status}
if {[catch {exec sh -c $script sh [file join [spice::dir] settle_params.txt] [file join [spice::dir] settle_phase.txt]} output]} {
    error "the model's step response failed: $output"
}
set wall_compare [expr {([clock milliseconds] - $started) / 1000.0}]
if {![regexp {cpu times of the shell and of the model:\n\s*\S+\s+\S+\s*\n\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s} $output -> um us sm ss]} {
    error "the model's run printed no process times"
}
set cpu_compare [expr {60 * $um + $us + 60 * $sm + $ss}]
puts stderr $output
if {![regexp -line {^step_error_pct = ([-+0-9.eE]+)$} $output -> step_error]} { error "the model printed no step_error_pct" }

foreach {part cpu wall} [list tuning $cpu_tuning $wall_tuning fits $cpu_fit $wall_fit transistors $cpu_transistors $wall_transistors \
    settling $cpu_settle $wall_settle comparison $cpu_compare $wall_compare] {
    puts stderr [format "bench: %-12s %7.1f s of CPU, %7.1f s of wall time" $part $cpu $wall]
}

spice::figure step_error_pct $step_error "the model against the settling run, share of the initial step"
spice::figure power_mw $power "the transistor run"
spice::figure count_errors $count_errors "the transistor run"
spice::figure correction_ps $correction "the transistor run, against the pre-roll's drift"
spice::figure vctrl_move_mv $vctrl_move "the transistor run, over the compared cycles"
spice::figure c1_move_mv $mid_move "the transistor run, over the compared cycles"
spice::figure drift_ps_per_cycle $drift "the transistor run's pre-roll, pump off"
spice::figure start_ppm $start_ppm "the transistor run's pre-roll, from the tank's crossings"
spice::figure start_error_ps [expr {$start_error * 1e12}] "the transistor run, ref's first edge"
spice::figure compared_error_ps [expr {$compared_error * 1e12}] "the transistor run, first compared ref edge"
spice::figure band $band "the vco runs"
spice::figure vctrl_v $vctrl "the tuning run"
spice::figure dry_offset_ppm [expr {([dict get $run ratio] - 1.0) * 1e6}] "the transistor deck's tank against the tuning table at vctrl_v, a 10 ns run"
spice::figure vctrl_run_v $vctrl_run "the transistor run's start"
spice::figure kvco_hz_per_v $kvco "the tuning run"
spice::figure g_codes $g "the dtc run"
spice::figure icp_a $icp_a "the fit runs"
spice::figure varactor_ff [expr {$varactor_f * 1e15}] "the fit runs"
spice::figure refbuf_delay_ps [expr {$refbuf_delay_s * 1e12}] "the fit runs"
spice::figure bridge_delay_ps [expr {$bridge_delay_s * 1e12}] "the fit runs"
spice::figure divider_delay_ps [expr {$divider_delay_s * 1e12}] "the transistor run's start"
spice::figure cpu_tuning_s $cpu_tuning "the vco, tank and tuning runs"
spice::figure cpu_fit_s $cpu_fit "the dtc, fit and dry runs"
spice::figure cpu_settle_s $cpu_settle "the settling run"
spice::figure settle_points [dict get $settle_cost points] "the settling run"
spice::figure cpu_transistors_s $cpu_transistors "the transistor run"
spice::figure cpu_compare_s $cpu_compare "the model's step response"
spice::figure output_hz [dict get $judged hz] "the settling run's oscillator phase over the judged window"
spice::figure output_error_ppm [dict get $judged signed_ppm] "the settling run's oscillator phase over the judged window"
spice::figure settle_end_us [expr {[dict get $settle end] * 1e6}] "the settling run"
spice::figure judged_from_us [expr {[dict get $judged from] * 1e6}] "the settling run, first ref edge after the settling test passed"
spice::figure judged_cycles [dict get $judged cycles] "the settling run"
spice::figure freq_error_before_ppm [dict get $settle last_ppm] "the settling run, the last window of the settling test"

# Lock figures stand only when the settling test has passed
if {![dict get $settle settled]} {
    error [format "the loop did not pass the settling test by %.1f us (%.2f and %.2f ppm, %.1f and %.1f ps)" [expr {$loop::settle_limit * 1e6}] \
        [dict get $settle last_ppm] [dict get $settle before_ppm] [dict get $settle last_ps] [dict get $settle before_ps]]
}
spice::figure freq_error_ppm [dict get $judged ppm] "the settling run's oscillator phase over the judged window"
spice::figure freq_error_signed_ppm [dict get $judged signed_ppm] "the settling run's oscillator phase over the judged window"
spice::figure freq_error_se_ppm [dict get $judged se_ppm] "the least-squares fit of the oscillator's phase over the judged window"
spice::figure phase_error_ps [dict get $judged ps] "the settling run, largest |fb - ref| over the judged window"
spice::figure phase_error_signed_ps [dict get $judged signed_ps] "the settling run, over the judged window"
