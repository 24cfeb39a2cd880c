# Closed-loop decks and lock figures

namespace eval loop {
    variable integer 30
    variable frac 0x4000
    variable reference 125e6
    variable window 32
    variable offset 0.8e-9
    variable cycles 10
    variable trim 16
    variable code16 {1 0 0 0 0}
    variable pump_base 16
    variable cp_code 16
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable p_nodes {p4 p3 p2 p1 p0}
    variable s_nodes {s1 s0}
    variable code_nodes {code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0}
    variable blocks {refbuf pfd bbpd cp lpf vco coil vcobuf presc cml2cmos counter fcount dtc outbuf bias}

    # Settling run: tested every settle_every from settle_first, never past settle_limit.
    # Once settled, the windows' frequency error moves by about 3 ppm from one
    # cycle to the next, so the test is made every eight reference cycles.
    variable settle_first 1.5e-6
    variable settle_every 64e-9
    variable settle_limit 4e-6
    variable settle_ppm 2.5
    variable settle_ps 25
    variable settle_maxstep 200e-12

    # Rows that the figures are held to
    variable limit_ppm 5.0
    variable limit_ps 50.0

    # Transistor runs: pump off until the oscillator has settled, then ten cycles.
    # The start's waveforms are written at divider_time, after the second and
    # third div edges, so that the settling run can start before ref is placed.
    # fb's periods are steady from its edge near 35 ns, the first that start_time follows.
    variable divider_time 27e-9
    variable start_time 38e-9
    variable late 40e-12
    variable margin_ps 2.0

    # Wire loads between blocks, as in blocks/pll.spice
    variable wires {ref 10f fb 10f div 10f vctrl 30f up 5f upb 5f dn 5f dnb 5f}
}

# Level of each bit as 0 or {vdd}, for sources
proc loop::levels {bits} {
    lmap bit $bits { expr {$bit ? "{vdd}" : "0"} }
}

proc loop::target {} {
    variable integer
    variable frac
    variable reference
    return [expr {($integer + ($frac + 0.0) / 65536) * $reference}]
}

proc loop::ratio {} {
    variable integer
    variable frac
    return [expr {$integer + ($frac + 0.0) / 65536}]
}

# Wire loads on the named nets, with a prefix for nodes inside an instance
proc loop::wire_lines {nets {prefix ""}} {
    variable wires
    set lines {}
    foreach net $nets {
        lappend lines "Xwire_$net $prefix$net 0 cparasitic c=[dict get $wires $net]"
    }
    return [join $lines \n]
}

# Take the pump code of a band from the logic's table, through its Python mirror
proc loop::pump_code {band} {
    variable pump_base
    variable root
    set code [exec python3 -c "import sys; sys.path.insert(0, '$root'); from model.logic import pump_code; print(pump_code($pump_base, $band))"]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "the logic's pump table gave '$code' for band $band" }
    return $code
}

# Static control sources shared by the decks
proc loop::control_lines {} {
    variable trim
    variable code16
    variable cp_code
    set trim_levels [levels [lmap k {4 3 2 1 0} { expr {($trim >> $k) & 1} }]]
    set cp_levels [levels [lmap k {4 3 2 1 0} { expr {($cp_code >> $k) & 1} }]]
    set lines {}
    foreach k {4 3 2 1 0} cp_level $cp_levels level [levels $code16] {
        lappend lines "Vcp_code$k cp_code$k 0 $cp_level" "Vvco_code$k vco_code$k 0 $level"
    }
    foreach k {4 3 2 1 0} level $trim_levels { lappend lines "Vtrim$k trim$k 0 $level" }
    return [join $lines \n]
}

# Short fit runs: pump current, the varactor follower's load and the filter as built
proc loop::fit_ac_deck {name band vctrl} {
    set band_levels [levels [lmap k {4 3 2 1 0} { expr {($band >> $k) & 1} }]]
    return "* Supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vvco_en vco_en 0 {vdd}
Vcp_en cp_en 0 {vdd}
Vpreset preset 0 0
[control_lines]
[join [lmap k {4 3 2 1 0} level $band_levels { string cat "Vband$k band$k 0 $level" }] \n]
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_cml ibias_dtc vpre vdd 0 bias
Vsink_cml ibias_cml 0 0.6
Vsink_dtc ibias_dtc 0 0.6

* Pump into vctrl held at the operating point, up or dn asserted
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp up upb dn dnb ibias_cp cp_en preset vpre pump vdd 0 cp
Vpump pump 0 $vctrl

* Oscillator with its control input driven for the AC run
Xvco vctrl_vco band4 band3 band2 band1 band0 ibias_vco vco_en tank_p tank_n vdd 0 vco
Vvco vctrl_vco 0 DC $vctrl AC 1

* Filter alone
Xlpf filter 0 lpf
Vfilter filter 0 DC 0 AC 1

.control
op
print i(vpump)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
print i(vpump)
ac dec 1 10k 1g
print real(i(vvco)) imag(i(vvco))
print real(i(vfilter)) imag(i(vfilter))
rusage all
.endc
"
}

# Pump current and the three admittances from the fit_ac log
proc loop::fit_ac_values {log} {
    set currents [regexp -all -inline -line {^\s*i\(vpump\)\s*=\s*(\S+)} $log]
    if {[llength $currents] != 4} { error "the fit run printed [expr {[llength $currents] / 2}] pump currents, not 2" }
    set up [lindex $currents 1]
    set down [expr {-[lindex $currents 3]}]
    if {$up <= 0 || $down <= 0} { error "the pump's currents run the wrong way: up [expr {$up * 1e6}] uA, dn [expr {$down * 1e6}] uA" }

    # Rows of the two AC tables: index, frequency, real and imaginary current
    set rows [dict create vvco {} vfilter {}]
    set source ""
    foreach line [split $log \n] {
        if {[regexp {real\(i\((\w+)} $line -> name]} { set source $name; continue }
        set words [regexp -all -inline {\S+} $line]
        if {$source ne "" && [llength $words] == 4 && [string is integer -strict [lindex $words 0]]} {
            dict lappend rows $source [lrange $words 1 end]
        }
    }
    foreach source {vvco vfilter} {
        if {[llength [dict get $rows $source]] != 6} { error "the fit run printed [llength [dict get $rows $source]] AC rows of $source, not 6" }
    }
    set pi [expr {acos(-1)}]

    # Follower input: the current drawn from the source at 1 MHz
    lassign [lindex [dict get $rows vvco] 2] f - vco_imag
    set varactor [expr {-$vco_imag / (2 * $pi * $f)}]

    # Filter: C1 + C2 at 10 kHz, 1 / R1 and C2 at 100 MHz, below the resistor's own roll-off
    lassign [lindex [dict get $rows vfilter] 0] f_low - filter_low
    lassign [lindex [dict get $rows vfilter] 4] f_high filter_real filter_high
    set total [expr {-$filter_low / (2 * $pi * $f_low)}]
    set r1 [expr {-1.0 / $filter_real}]
    set c2 [expr {-$filter_high / (2 * $pi * $f_high)}]
    set c1 [expr {$total - $c2}]
    foreach {what value low high} [list "the varactor load" $varactor 1e-15 10e-12 R1 $r1 1e3 1e5 C1 $c1 5e-12 100e-12 C2 $c2 0.2e-12 10e-12] {
        if {!($value > $low && $value < $high)} { error "$what of [format %.4g $value] is outside [format %g $low] to [format %g $high]" }
    }
    return [dict create icp_up_a $up icp_down_a $down icp_a [expr {($up + $down) / 2.0}] varactor_f $varactor r1_ohm $r1 c1_f $c1 c2_f $c2]
}

# Short fit run: refbuf's delay with its loads, and the delay of the settling
# run's bridge and kit inverter on div, loaded by the DTC
proc loop::fit_delay_deck {name} {
    variable reference
    variable code_nodes
    set period [expr {1.0 / $reference}]
    return "* Supplies, controls and the DTC's bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
[control_lines]
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_cml ibias_dtc vpre vdd 0 bias
Vsink_cp ibias_cp 0 0.6
Vsink_cml ibias_cml 0 0.6
Rvco_stand_in vdd ibias_vco 6k

* Reference from 50 ohm with 100 ps edges into refbuf, loaded by pfd and bbpd
Vref ref_source 0 PULSE(0 {vdd} 1n 100p 100p [expr {$period / 2 - 100e-12}] $period)
Rref ref_source ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Vfb fb_low 0 0
Xpfd ref fb_low up upb dn dnb vdd 0 pfd
Xbbpd ref fb_low trim4 trim3 trim2 trim1 trim0 bbpd_q vdd 0 bbpd
Xbbpd_load bbpd_q_buffered bbpd_q vdd 0 sg13g2_buf_1
[wire_lines {ref}]

* The settling run's bridge on div: a 50 ps ramp into the kit inverter, loaded by the DTC
Vbridge bridge 0 PULSE({vdd} 0 1n 50p 50p 3n $period)
Xbridge_inv div bridge vdd 0 sg13g2_inv_1
[join [lmap node $code_nodes { string cat "V$node $node 0 0" }] \n]
Xdtc div [join $code_nodes] ibias_dtc fb vdd 0 dtc
[wire_lines {div fb}]

.option method=trap reltol=1e-3
.save v(ref_source) v(ref) v(div)
.control
tran 5p 9.5n 0 5p
rusage all
wrdata [file join [spice::dir] $name.txt] v(ref_source) v(ref) v(div)
.endc
"
}

# Delay from each output edge back to the input edge that caused it
#
# stages is a list of edge lists, output first, each later one the stage before.
# From an output edge the walk goes to the latest edge of the stage before that
# comes at least `least` earlier, and so on to the input. Each step must be
# shorter than `longest`, so that a stage whose delay passes its input's half
# period is refused rather than read as a shorter delay.
proc loop::chain_delays {stages least longest} {
    if {[llength $stages] < 2} { error "a chain needs an output and at least one input" }
    set delays {}
    foreach edge [lindex $stages 0] {
        set time $edge
        set whole 1
        foreach edges [lrange $stages 1 end] {
            set index [expr {[lsearch -sorted -real -bisect $edges [expr {$time - $least}]]}]
            if {$index < 0} { set whole 0; break }
            set before [lindex $edges $index]
            if {$time - $before > $longest} { error "a stage takes [format %.1f [expr {($time - $before) * 1e12}]] ps, longer than [format %.1f [expr {$longest * 1e12}]] ps" }
            set time $before
        }
        if {$whole} { lappend delays [expr {$edge - $time}] }
    }
    return $delays
}

# Refbuf and bridge delays from the fit_delay table
proc loop::fit_delay_values {path} {
    set level [expr {[spice::vdd] / 2}]
    lassign [spice::read_table $path] times source ref div
    set sources [measure::crossings $times $source $level rise]
    set refs [measure::crossings $times $ref $level rise]
    set pairs [measure::edge_delays $sources $refs 1e-9]
    if {[llength $pairs] < 2} { error "refbuf gave [llength $pairs] edges within 1 ns of the source's" }
    set refbuf [measure::mean [lmap pair $pairs { lindex $pair 1 }]]

    # The ramp's middle comes 25 ps after it starts at 1 ns
    set edges [measure::crossings $times $div $level rise]
    if {![llength $edges]} { error "the bridge's kit inverter gave no edge" }
    set bridge [expr {[lindex $edges 0] - 1.025e-9}]
    if {$bridge <= 0 || $bridge > 1e-9} { error "the bridge's kit inverter took [expr {$bridge * 1e12}] ps" }
    return [dict create refbuf_delay_s $refbuf bridge_delay_s $bridge]
}

# Divider delay from the transistor run's start: each div edge traced back
# through pre_clk, the prescaler and vcobuf to the tank's crossing that set it.
# The first div edge, which the divider's start-up places, is dropped.
proc loop::divider_delay {path} {
    set level [expr {[spice::vdd] / 2}]
    lassign [spice::read_table $path] times tank osc pre pre_clk div
    set crossings {}
    foreach wave [list $tank $osc $pre] {
        lappend crossings [lsort -real [concat [measure::crossings $times $wave 0.0 rise] [measure::crossings $times $wave 0.0 fall]]]
    }
    lassign $crossings tank_edges osc_edges pre_edges
    set clock_edges [measure::crossings $times $pre_clk $level rise]
    set div_edges [lrange [measure::crossings $times $div $level rise] 1 end]
    if {![llength $div_edges] || [llength $tank_edges] < 3} { error "the transistor run's start has no div edge after the first, or no oscillation" }
    set period [expr {2 * ([lindex $tank_edges end] - [lindex $tank_edges 0]) / ([llength $tank_edges] - 1)}]
    set delays [chain_delays [list $div_edges $clock_edges $pre_edges $osc_edges $tank_edges] 1e-12 [expr {2 * $period}]]
    if {![llength $delays]} { error "no div edge could be traced back to the tank" }
    return [measure::mean $delays]
}

# Settling run: behavioural oscillator and dividers, every other block transistors
#
# Options: -least (the oscillator's XSPICE delays), -maxstep, -options (the
# .option line), so that the run can be compared with an older form of itself.
proc loop::settle_deck {name tuning vctrl g delay0 refbuf_delay divider_delay bridge_delay varactor args} {
    variable reference
    variable offset
    variable settle_limit
    variable settle_maxstep
    variable p_nodes
    variable s_nodes
    variable code_nodes
    variable integer
    variable frac
    set options [dict merge [list -least 1e-12 -maxstep $settle_maxstep -options "method=trap reltol=1e-3"] $args]
    set period [expr {1.0 / $reference}]
    set f_start [behavioural::table_frequency $tuning $vctrl]

    # Place the oscillator so that fb's first edge trails ref's by offset at the PFD
    set ref_start 2e-9
    set ref_edge [expr {$ref_start + 50e-12 + $refbuf_delay}]
    set osc_edge [expr {$ref_edge + $offset - $delay0 - $divider_delay}]
    set initial_phase [expr {$osc_edge * $f_start}]

    return "* Supplies: the IP on vdd, the bench's logic glue on vdd_logic
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* Reference from 50 ohm with 100 ps edges
Vref ref_source 0 PULSE(0 {vdd} $ref_start 100p 100p [expr {$period / 2 - 100e-12}] $period)
Rref ref_source ref_in 50

* Static controls
Ven en 0 {vdd}
Vcp_en cp_en 0 {vdd}
Vpreset preset 0 0
[control_lines]

* Transistor blocks, with the wire loads of pll.spice
Xrefbuf ref_in ref vdd 0 refbuf
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xbbpd ref fb trim4 trim3 trim2 trim1 trim0 bbpd_q vdd 0 bbpd
Xbbpd_load bbpd_q_buffered bbpd_q vdd_logic 0 sg13g2_buf_1
Xcp up upb dn dnb ibias_cp cp_en preset vpre vctrl vdd 0 cp
Xlpf vctrl 0 lpf
Xdtc div [join $code_nodes] ibias_dtc fb vdd 0 dtc
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_cml ibias_dtc vpre vdd 0 bias
Rvco_stand_in vdd ibias_vco 6k
[wire_lines {ref fb div vctrl up upb dn dnb}]

* Behavioural oscillator and dividers, fitted at this corner, with the varactor follower's load
[behavioural::divided_oscillator_lines vctrl $p_nodes $s_nodes div $tuning $initial_phase -vdd vdd_logic -cells 1 -delay $divider_delay -bridge $bridge_delay -least [dict get $options -least]]
Cvaractor vctrl 0 [format %.4g $varactor]

* Modulator
[logic::modulator_lines fb $p_nodes $s_nodes $code_nodes $integer $frac $g 1 -vdd vdd_logic -cells 1]

.ic v(vctrl)=$vctrl v(xlpf.mid)=$vctrl
.option [dict get $options -options] acct
.save v(ref) v(fb) v(vctrl) v(xlpf.mid) v(osc_frequency) v(osc_ratio)
.tran 10p $settle_limit 0 [dict get $options -maxstep]
"
}

# Settling test and lock figures of a settling run
#
# errors are fb - ref at each reference cycle (s), one a cycle from the first,
# counts the ref and fb edges over the run's second half, ratios the ratio held
# at each cycle of the last window, which must average target_ratio. The frequency error of a window is the
# least-squares slope of its phase error, in ppm of the reference period, with
# fb slow negative.
proc loop::window_figures {errors first} {
    variable window
    variable reference
    set part [lrange $errors $first [expr {$first + $window}]]
    measure::numbers "the window's phase errors" $part [expr {$window + 1}]
    set slope [measure::slope $part]
    set worst 0.0
    foreach error $part { if {abs($error) > abs($worst)} { set worst $error } }
    return [dict create ppm [expr {-$slope * $reference * 1e6}] phase_ps [expr {$worst * 1e12}]]
}

proc loop::lock_figures {errors ref_count fb_count ratios target_ratio} {
    variable window
    set count [llength $errors]
    if {$count < 2 * $window + 1} { error "the settling run has [llength $errors] phase errors, fewer than [expr {2 * $window + 1}]" }
    if {$ref_count != $fb_count || $ref_count < 1} { error "the run's second half has $ref_count ref edges and $fb_count fb edges" }
    measure::numbers "the held ratios" $ratios $window
    set last [window_figures $errors [expr {$count - $window - 1}]]
    set before [window_figures $errors [expr {$count - 2 * $window - 1}]]
    set mean [measure::mean $ratios]
    if {abs($mean - $target_ratio) > 1e-6} { error "the held ratio averages [format %.6f $mean] over the window, not [format %.6f $target_ratio]" }
    return [dict create last_ppm [dict get $last ppm] last_ps [dict get $last phase_ps] \
        before_ppm [dict get $before ppm] before_ps [dict get $before phase_ps] mean_ratio $mean \
        freq_error_ppm [expr {max(abs([dict get $last ppm]), abs([dict get $before ppm]))}] \
        phase_error_ps [expr {max(abs([dict get $last phase_ps]), abs([dict get $before phase_ps]))}]]
}

# Settled when both windows sit within the settling limits
proc loop::settled {figures} {
    variable settle_ppm
    variable settle_ps
    return [expr {[dict get $figures freq_error_ppm] <= $settle_ppm && [dict get $figures phase_error_ps] <= $settle_ps}]
}

# Phase error of each ref edge against the fb edge nearest it, requiring one for every ref edge
proc loop::cycle_errors {ref_edges fb_edges} {
    set errors [measure::phase_errors $ref_edges $fb_edges]
    if {[llength $errors] != [llength $ref_edges]} {
        error "[expr {[llength $ref_edges] - [llength $errors]}] of [llength $ref_edges] ref edges have no fb edge within half a period"
    }
    return $errors
}

# Figures of a settling run's table: ref fb vctrl mid frequency ratio
proc loop::settle_figures {path} {
    variable window
    variable reference
    set level [expr {[spice::vdd] / 2}]
    lassign [spice::read_table $path] times ref fb vctrl mid frequency ratio
    set ref_edges [measure::crossings $times $ref $level rise]
    set fb_edges [measure::crossings $times $fb $level rise]
    set end [lindex $times end]
    set half [expr {$end / 2}]
    set ref_count [llength [measure::window $ref_edges $half $half]]
    set fb_count [llength [measure::window $fb_edges $half $half]]

    # Drop an unfinished last cycle: every ref edge kept has its fb edge
    while {[llength $ref_edges] && [lindex $ref_edges end] + 0.5 / $reference > $end} {
        set ref_edges [lrange $ref_edges 0 end-1]
    }
    set errors [cycle_errors $ref_edges $fb_edges]

    # Ratio held at each ref edge of the last window
    set ratios {}
    foreach edge [lrange $ref_edges end-[expr {$window - 1}] end] {
        lappend ratios [lindex $ratio [lsearch -sorted -real -bisect $times $edge]]
    }
    set figures [lock_figures $errors $ref_count $fb_count [lrange $ratios end-[expr {$window - 1}] end] [ratio]]

    # Output frequency from the oscillator's own phase over the last window
    set from [lindex $ref_edges end-$window]
    set to [lindex $ref_edges end]
    set f_out [expr {[measure::average $times $frequency $from $to] * 1e9}]
    dict set figures output_hz $f_out
    dict set figures output_ppm [measure::ppm $f_out [target]]
    dict set figures errors $errors
    dict set figures ref_edges $ref_edges
    dict set figures vctrl_end [lindex $vctrl end]
    dict set figures mid_end [lindex $mid end]
    dict set figures end $end
    return $figures
}

# Times of the settling checks, the last at settle_limit
proc loop::check_times {} {
    variable settle_first
    variable settle_every
    variable settle_limit
    if {!($settle_every > 0) || !($settle_first > 0) || $settle_first > $settle_limit} {
        error "the settling checks need 0 < settle_first <= settle_limit and settle_every > 0"
    }
    set count [expr {int(ceil(($settle_limit - $settle_first) / $settle_every - 1e-9)) + 1}]
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {min($settle_limit, $settle_first + $k * $settle_every)}]
    }
    return $times
}

# Run the settling deck in ngspice's pipe mode, testing for settling at each check
#
# ngspice runs to each check time and stops; the bench writes the saved
# vectors, reads them, and resumes unless the loop has settled. The number of
# checks is bounded by settle_limit.
proc loop::settle {name body} {
    set dir [spice::dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set table [file join $dir $name.txt]
    spice::write_file $deck "* $name at [spice::corner]\n[spice::preamble]$body\n.end\n"
    puts stderr "bench: running $name at [spice::corner] in steps"
    set started [clock milliseconds]
    # The shell appends ngspice's process times, as spice::start does
    set script {ngspice -p "$1" 2>&1; status=$?; echo "cpu times of the shell and of ngspice:"; times; exit $status}
    set channel [open |[list sh -c $script sh $deck 2>@1] r+]
    fconfigure $channel -buffering line
    set text ""
    set figures ""
    set times [check_times]
    foreach stop $times {
        set last [expr {$stop == [lindex $times end]}]
        set commands [list "delete all"]
        if {!$last} { lappend commands "stop when time > $stop" }
        lappend commands [expr {$figures eq "" ? "run" : "resume"}]
        lappend commands "wrdata $table v(ref) v(fb) v(vctrl) v(xlpf.mid) v(osc_frequency) v(osc_ratio)" "echo loop_check_done"
        foreach command $commands { puts $channel $command }
        while {[gets $channel line] >= 0} {
            append text $line \n
            if {$line eq "loop_check_done"} break
        }
        if {[eof $channel]} {
            catch {close $channel}
            spice::write_file $log $text
            error "ngspice stopped during $name (see $log)"
        }
        if {[catch {spice::check_log $text $name [spice::temp]} message]} {
            catch {close $channel}
            spice::write_file $log $text
            error "$message (see $log)"
        }
        set figures [settle_figures $table]
        puts stderr [format "bench: %s at %.3f us: %.2f and %.2f ppm, %.1f and %.1f ps over the last two windows" $name \
            [expr {[dict get $figures end] * 1e6}] [dict get $figures last_ppm] [dict get $figures before_ppm] \
            [dict get $figures last_ps] [dict get $figures before_ps]]
        if {$last || [settled $figures]} break
    }
    puts $channel "rusage all"
    puts $channel "quit"
    while {[gets $channel line] >= 0} { append text $line \n }
    catch {close $channel}
    spice::write_file $log $text
    puts stderr [format "bench: %s finished in %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    spice::check_log $text $name [spice::temp]
    if {$figures eq ""} { error "$name stopped before its first check (see $log)" }
    return [list $figures $text]
}

# Ten cycles on transistors: the whole loop, the pump off until start_time
#
# At divider_time the run stops, writes the start's waveforms to NAME_start.txt
# (then NAME_start.done) and resumes. At start_time it stops again, places ref
# so that its next edge at the PFD leads fb's by `late`, and resumes; with
# pump 1 the pump is enabled 1 ns after that first ref edge, with pump 0
# never. Both forms share every time point up to the enable.
proc loop::transistor_deck {name band vctrl g pump refbuf_delay} {
    variable reference
    variable p_nodes
    variable s_nodes
    variable code_nodes
    variable integer
    variable frac
    variable divider_time
    variable start_time
    variable cycles
    variable late
    if {$divider_time >= $start_time} { error "the start's waveforms must be written before ref is placed" }
    set period [expr {1.0 / $reference}]
    set stop [expr {$start_time + ($cycles + 1.5) * $period}]
    set band_levels [levels [lmap k {4 3 2 1 0} { expr {($band >> $k) & 1} }]]
    set high_time [expr {$period / 2 - 100e-12}]
    set bits [lmap node [concat $p_nodes $s_nodes] { string cat "v($node)" }]
    set saved [list v(xpll.ref) v(fb) v(vctrl) v(xpll.xlpf.mid) v(xpll.div) v(xpll.osc_p) v(xpll.osc_n) i(vdd) i(vdd_div) {*}$bits \
        v(xpll.tank_p) v(xpll.tank_n) v(xpll.pre_p) v(xpll.pre_n) v(xpll.pre_clk)]
    set start_waves {v(xpll.tank_p)-v(xpll.tank_n) v(xpll.osc_p)-v(xpll.osc_n) v(xpll.pre_p)-v(xpll.pre_n) v(xpll.pre_clk) v(xpll.div)}
    set written [list v(xpll.ref) v(fb) v(vctrl) v(xpll.xlpf.mid) v(xpll.div) v(xpll.osc_p)-v(xpll.osc_n) i(vdd)+i(vdd_div) {*}$bits]
    set enable [expr {$pump ? "let enable = tref + 50p + $refbuf_delay + 1n" : "let enable = 1"}]
    return "* Supplies: the IP on vdd, the bench's logic glue on vdd_logic
* The divider's supply comes up in the first half nanosecond, because its
* TSPC stages have no defined operating point with the prescaler's mod loop closed.
Vdd vdd 0 {vdd}
Vdd_div vdd_div 0 PWL(0 0 0.1n 0 0.5n {vdd})
Vdd_logic vdd_logic 0 {vdd}

* Reference from 50 ohm with 100 ps edges, held low until it is placed
Vref ref_source 0 PULSE(0 {vdd} 1 100p 100p $high_time $period)
Rref ref_source ref_in 50

* Controls: the pump's enable is placed with ref
Ven en 0 {vdd}
Vvco_en vco_en 0 {vdd}
Vcp_en cp_en 0 PULSE(0 {vdd} 1 100p 100p 1 2)
Vpreset preset 0 0
Vgate fcount_gate 0 0
Vclear fcount_clear 0 0
[control_lines]
[join [lmap k {4 3 2 1 0} level $band_levels { string cat "Vband$k band$k 0 $level" }] \n]

* The loop, every block on transistors
.include [file join [behavioural::root] blocks pll.spice]
Xpll ref_in clk_out vctrl band4 band3 band2 band1 band0 [join $p_nodes] [join $s_nodes] [join $code_nodes]
+ fb trim4 trim3 trim2 trim1 trim0 bbpd_q cp_code4 cp_code3 cp_code2 cp_code1 cp_code0
+ vco_code4 vco_code3 vco_code2 vco_code1 vco_code0 en vco_en cp_en preset fcount_gate fcount_clear
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd_div vdd 0 pll
Cclk_out clk_out 0 100f
Xbbpd_load bbpd_q_buffered bbpd_q vdd_logic 0 sg13g2_buf_1
[join [lmap k {11 10 9 8 7 6 5 4 3 2 1 0} { string cat "Ccount$k count$k 0 2f" }] \n]

* Modulator
[logic::modulator_lines fb $p_nodes $s_nodes $code_nodes $integer $frac $g 1 -vdd vdd_logic -cells 1]

* Start the tank with a kick near its swing
.ic v(vctrl)=$vctrl v(xpll.xlpf.mid)=$vctrl v(xpll.tank_p)=0.86 v(xpll.tank_n)=0.80
.option method=trap reltol=1e-3 acct
.save [join $saved]
.control
stop when time > $divider_time
tran 5p $stop 0 5p
wrdata [file join [spice::dir] ${name}_start.txt] [join $start_waves]
let written = 1
wrdata [file join [spice::dir] ${name}_start.done] written
delete all
stop when time > $start_time
resume
meas tran tfb when v(fb)=[expr {[spice::vdd] / 2.0}] rise=last
let tref = tfb + $period - $late - 50p - $refbuf_delay
while tref < [expr {$start_time + 0.5e-9}]
  let tref = tref + $period
end
$enable
echo loop_placed \$&tfb \$&tref \$&enable
alter @vref\[pulse\] = \[ 0 [spice::vdd] \$&tref 100p 100p $high_time $period \]
alter @vcp_en\[pulse\] = \[ 0 [spice::vdd] \$&enable 100p 100p 1 2 \]
delete all
resume
rusage all
wrdata [file join [spice::dir] $name.txt] [join $written]
.endc
"
}

# Wait for a started run to write a file; a bounded count of one-second looks
proc loop::wait_for {handle path looks} {
    set process [lindex [pid [lindex $handle 1]] end]
    for {set k 0} {$k < $looks} {incr k} {
        if {[file exists $path]} { return }
        if {![file exists /proc/$process]} { break }
        after 1000
    }
    if {[file exists $path]} { return }
    error "[lindex $handle 0] ended or ran on without writing [file tail $path] (see [lindex $handle 2])"
}

# Phase error at every placed ref edge of a transistor run, and vctrl and C1's
# node averaged over its last reference period: table is ref fb vctrl mid ...
proc loop::twin_figures {table} {
    variable reference
    variable cycles
    set period [expr {1.0 / $reference}]
    set level [expr {[spice::vdd] / 2}]
    lassign $table times ref fb vctrl mid
    set ref_edges [measure::crossings $times $ref $level rise]
    set fb_edges [measure::crossings $times $fb $level rise]
    while {[llength $ref_edges] && [lindex $ref_edges end] + $period / 2 > [lindex $times end]} { set ref_edges [lrange $ref_edges 0 end-1] }
    set errors [cycle_errors $ref_edges $fb_edges]
    if {[llength $errors] < $cycles} { error "the run has [llength $errors] placed ref edges, fewer than $cycles" }
    set from [expr {[lindex $ref_edges end] - $period}]
    set to [lindex $ref_edges end]
    return [dict create errors $errors vctrl_end [measure::average $times $vctrl $from $to] mid_end [measure::average $times $mid $from $to]]
}

# Correction of the pump-on run against the pump-off run from the same start,
# in ps toward ref and in mV the right way (up for fb late)
proc loop::correction {on off} {
    set errors_on [dict get $on errors]
    set errors_off [dict get $off errors]
    set start_error [lindex $errors_on 0]
    if {abs($start_error - [lindex $errors_off 0]) > 1e-12} {
        error "the runs start [format %.2f [expr {($start_error - [lindex $errors_off 0]) * 1e12}]] ps apart, so they do not share their start"
    }
    set sign [expr {$start_error > 0 ? 1 : -1}]
    set n [expr {min([llength $errors_on], [llength $errors_off])}]
    set difference [expr {[lindex $errors_on [expr {$n - 1}]] - [lindex $errors_off [expr {$n - 1}]]}]
    return [dict create start_error $start_error cycles_compared $n \
        correction [expr {-$sign * $difference * 1e12}] \
        vctrl_move [expr {$sign * ([dict get $on vctrl_end] - [dict get $off vctrl_end]) * 1e3}] \
        mid_move [expr {$sign * ([dict get $on mid_end] - [dict get $off mid_end]) * 1e3}] \
        drift [expr {[measure::slope $errors_off] * 1e12}]]
}

# Fail unless the run started in lock and corrected the right way by the margin
proc loop::require_correction {figures} {
    variable limit_ps
    variable margin_ps
    dict with figures {}
    if {abs($start_error) > $limit_ps * 1e-12} { error "the transistor loop started [format %.1f [expr {$start_error * 1e12}]] ps from lock" }
    if {$correction < $margin_ps} { error "the pump moved fb [format %.2f $correction] ps toward ref against the pump-off run, less than $margin_ps ps" }
    if {$vctrl_move <= 0 || $mid_move <= 0} { error "vctrl or C1's node moved the wrong way: [format %+.3f $vctrl_move] and [format %+.3f $mid_move] mV" }
}

# Start up to `jobs` decks at once and finish them all, in order; return their logs
proc loop::run_decks {jobs decks} {
    set running {}
    set logs [dict create]
    foreach {name body} $decks {
        if {[llength $running] >= $jobs} {
            set handle [lindex $running 0]
            set running [lrange $running 1 end]
            dict set logs [lindex $handle 0] [spice::finish $handle]
        }
        lappend running [spice::start $name $body]
    }
    foreach handle $running { dict set logs [lindex $handle 0] [spice::finish $handle] }
    return $logs
}

proc loop::cpu {log name} {
    if {[catch {spice::run_cost $log} cost]} { error "$name: $cost" }
    return [dict get $cost cpu_s]
}
