# Divider chain: prescaler, CML to CMOS converter and counters

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib vco.tcl]
source [file join $here lib divider.tcl]

set f_osc 4.6e9
set settings {{15 0} {15 1} {16 0} {8 3} {31 3}}
set fmax_sweep {4.6e9 6.0e9 7.4e9 8.8e9}
set step 5e-12

# Check the cells
spice::require_transistors {bias vco vcobuf presc cml2cmos counter}
set vdd [spice::vdd]

# Read the least tank swing of the channels' bands, which drives vcobuf
set tank [divider::tank_swing]
set swing [dict get $tank swing]

# Read ibias_cml from the bias block at this corner
set v_cml [divider::cml_bias]
set cml_lines "Vcml ibias_cml 0 $v_cml\n"
puts stderr "bench: ibias_cml from the bias block's operating point, $v_cml V"

# Drive the prescaler from a CML source
proc cml_source_lines {freq} {
    set lines "Vdd vdd 0 {vdd}\nVchain vdd_chain 0 pwl(0 0 0.2n 0 0.6n {vdd})\n"
    append lines "Vosc_p src_p 0 sin({vdd-0.25} 0.125 $freq 0 0 90)\nVosc_n src_n 0 sin({vdd-0.25} -0.125 $freq 0 0 90)\n"
    append lines "Rosc_p src_p osc_p 50\nRosc_n src_n osc_n 50\n"
    return $lines
}

# Sweep the prescaler alone in both modes for its highest toggle frequency
# A CML source at the least swing that vcobuf must give drives it, so the
# sweep shows the prescaler and not vcobuf's bandwidth.
set fmax 0.0
set presc_start [expr {[spice::corner] in {slow cold} ? 8e-9 : 4e-9}]
foreach freq $fmax_sweep {
    set body "[cml_source_lines $freq]$cml_lines"
    append body "Vmod_high mod_high 0 {vdd}\n"
    append body "Xpresc2 osc_p osc_n 0 ibias_cml p2 n2 vdd_chain 0 presc\n"
    append body "Xpresc3 osc_p osc_n mod_high ibias_cml p3 n3 vdd_chain 0 presc\n"
    append body "Xload_p2 p2 0 cparasitic c=10f\nXload_n2 n2 0 cparasitic c=10f\n"
    append body "Xload_p3 p3 0 cparasitic c=10f\nXload_n3 n3 0 cparasitic c=10f\n"
    set stop [expr {$presc_start + 30.0 / $freq}]
    set table [file join [spice::dir] fmax.txt]
    append body ".option method=trap\n.tran 2p $stop 0 2p\n.control\nrun\n"
    append body "wrdata $table v(p2)-v(n2) v(p3)-v(n3)\n.endc\n"
    spice::run presc_[expr {round($freq / 1e8)}] $body
    lassign [spice::read_table $table] times out2 out3
    set ok 1
    foreach out [list $out2 $out3] ratio {2 3} {
        set rises [measure::window [measure::crossings $times $out 0 rise] $presc_start 1.0]
        if {[llength $rises] < 5} { set ok 0; continue }
        if {[catch {divider::periods $freq $rises} counts]} { set ok 0; continue }
        foreach n $counts {
            if {$n != $ratio} { set ok 0 }
        }
    }
    puts stderr [format "bench: prescaler at %.1f GHz %s" [expr {$freq / 1e9}] [expr {$ok ? "divides by 2 and 3" : "fails"}]]
    if {!$ok} break
    set fmax $freq
}
if {$fmax == 0.0} { error "the prescaler fails at [expr {[lindex $fmax_sweep 0] / 1e9}] GHz" }

# Run the chain for each setting and count the periods of div
# The counter powers up at state 0, so its first load comes after up to 31
# prescaler cycles, later at slow and cold while the prescaler's switch bias
# settles. Division is judged from the first div edge after the supply ramp:
# that edge is dropped, since the start-up places it, and every period
# between later edges must be whole.
set errors 0
set counted 0
set duty ""
set ramp_end 1e-9
set first_load [divider::loaded_by]
foreach setting $settings {
    lassign $setting p s
    set n_expected [expr {2 * $p + $s}]
    set body "[divider::source_lines $f_osc $swing]$cml_lines[divider::setting_lines $p $s][divider::chain_lines]"
    set stop [expr {$first_load + 3.05 * $n_expected / $f_osc}]
    set table [file join [spice::dir] chain_${p}_$s.txt]
    append body ".option method=trap\n.tran $step $stop 0 $step\n.control\nrun\n"
    append body "wrdata $table v(div) v(pre_clk) i(Vpresc) i(Vc2c) i(Vcount)\n.endc\n"
    spice::run chain_${p}_$s $body

    lassign [spice::read_table $table] times div clk ipresc ic2c icount
    set div_rises [measure::window [measure::crossings $times $div [expr {$vdd / 2}] rise] $ramp_end 1.0]
    if {[llength $div_rises] < 4} {
        error "div rose only [llength $div_rises] times after the supply ramp for P $p, S $s, so fewer than two periods follow its first edge"
    }
    set counts [divider::periods $f_osc [divider::judged $div_rises]]
    foreach n $counts {
        incr counted
        if {$n != $n_expected} { incr errors }
    }
    puts stderr [format "bench: P %d S %d gives periods of %s oscillator cycles, against %d, after the first div edge at %.2f ns" \
        $p $s $counts $n_expected [expr {[lindex $div_rises 0] * 1e9}]]

    # Take the converter's duty cycle and the power from a run without swallows
    if {$s == 0 && $duty eq ""} {
        set to [lindex $times end]
        set from [expr {$to - 6e-9}]
        set clk_rises [measure::window [measure::crossings $times $clk [expr {$vdd / 2}] rise] $from 1.0]
        set clk_falls [measure::window [measure::crossings $times $clk [expr {$vdd / 2}] fall] $from 1.0]
        set duty [measure::duty_pct $clk_rises $clk_falls]
        set presc_mw [measure::power_mw $vdd [measure::average $times $ipresc $from $to]]
        set c2c_mw [measure::power_mw $vdd [measure::average $times $ic2c $from $to]]
        set count_mw [measure::power_mw $vdd [measure::average $times $icount $from $to]]
    }
}

# Measure the delay pushing of presc, cml2cmos and the counter
set pushing [divider::pushing $swing $cml_lines]

spice::figure divide_errors $errors "$counted div periods over P, S = $settings at [expr {$f_osc / 1e9}] GHz"
spice::figure presc_fmax_ghz [expr {$fmax / 1e9}] "highest swept frequency with exact division by 2 and by 3"
spice::figure cml2cmos_duty_pct $duty "pre_clk at 2.3 GHz, P 15 S 0"
spice::figure presc_power_mw $presc_mw "mean supply current of presc"
spice::figure cml2cmos_power_mw $c2c_mw "mean supply current of cml2cmos into the counter and fcount clocks"
spice::figure counter_power_mw $count_mw "mean supply current of counter at 2.3 GHz"
foreach block {presc cml2cmos counter sum} {
    spice::figure ${block}_pushing_ps_per_mv [expr {[dict get $pushing $block] * 1e9}] \
        "div edge with the block's supply [expr {$divider::push_offset * 1e3}] mV up and down, P [join $divider::push_setting { S }], [expr {$divider::push_freq / 1e9}] GHz"
}
spice::figure tank_swing_v $swing "least differential peak of the tank over bands [join [dict get $tank bands] { to }], the drive of vcobuf"
