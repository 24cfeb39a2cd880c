# Oscillator and buffers under supply ripple

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set target 3.85e9
set ripple 0.01
set ripple_hz 10e6
# The window starts 30 ns after the kick: at the slow corner the tank's swing and
# bias settle for about 20 ns, which a window from 10 ns reads as 28 MHz/V of
# pushing with no ripple at all.
set settle 30e-9
set span 100e-9
set step 5e-12

# Check the cells
spice::require_transistors {bias vco vcobuf presc cml2cmos outbuf}

# Pick the band and vctrl
# A tuning that fails stops the bench, since a held guess would give K at an
# operating point that the loop never uses.
source [file join $here lib vco.tcl]
set tuning [vco::tune $target]
set band [dict get $tuning band]
set vctrl [format %.4f [dict get $tuning vctrl]]

# Write the oscillator, its bias and its loads
set vdd [spice::vdd]
set supply "dc {vdd} sin({vdd} [expr {$ripple * 1e3}]m [expr {$ripple_hz / 1e6}]meg)"
set lines [vco::deck_lines $band $vctrl]

# Put the ripple on both supplies and give each buffer an ammeter
foreach {pattern replacement} [list \
    {(?n)^Vdd vdd 0 \{vdd\}$} "Vdd vdd 0 $supply" \
    {(?n)^Vddvco vdd_vco 0 \{vdd\}$} "Vddvco vdd_vco 0 $supply" \
    {(?n)^Vdd_div vdd_div vdd_div_ramp 0$} "Vdd_div vdd_div vdd_div_ramp dc 0 sin(0 [expr {$ripple * 1e3}]m [expr {$ripple_hz / 1e6}]meg)" \
    {(?n)^(Xvcobuf .*) vdd 0 vcobuf$} "\\1 vdd_vcobuf 0 vcobuf\nVvcobuf vdd vdd_vcobuf 0" \
    {(?n)^(Xoutbuf .*) vdd 0 outbuf$} "\\1 vdd_outbuf 0 outbuf\nVoutbuf vdd vdd_outbuf 0"] {
    if {[regsub -- $pattern $lines $replacement lines] != 1} {
        error "the oscillator's deck lines hold no line matching $pattern"
    }
}
set body "$lines\n"
set tank 0.85
set kick 0.025
append body "\n* Kick the tank so it starts at once\n"
append body ".ic v(outp)=[expr {$tank + $kick}] v(outn)=[expr {$tank - $kick}]\n"

# Run the ripple transient
set stop [expr {$settle + $span + 2e-9}]
set table [file join [spice::dir] ripple.txt]
append body "\n.option method=trap\n"
append body ".save v(osc_p) v(osc_n) v(clk_out) i(Vvcobuf) i(Voutbuf)\n"
append body ".tran $step $stop 0 $step\n"
append body ".control\nrun\n"
append body "wrdata $table v(osc_p)-v(osc_n) v(clk_out) i(Vvcobuf) i(Voutbuf) v(osc_p)\n"
append body ".endc\n"
spice::run ripple $body

# Find the edges in one ripple period after the start
lassign [spice::read_table $table] times osc clk ivcobuf ioutbuf osc_p
set start $settle
set osc_rise [measure::window [measure::crossings $times $osc 0 rise] $start $span]
set osc_fall [measure::window [measure::crossings $times $osc 0 fall] $start $span]
set clk_rise [measure::window [measure::crossings $times $clk [expr {$vdd / 2}] rise] $start [expr {$span + 1e-9}]]
set clk_fall [measure::window [measure::crossings $times $clk [expr {$vdd / 2}] fall] $start [expr {$span + 1e-9}]]
if {[llength $osc_rise] < 300} { error "the oscillator made only [llength $osc_rise] cycles in [expr {$span * 1e9}] ns" }
set frequency [expr {([llength $osc_rise] - 1) / ([lindex $osc_rise end] - [lindex $osc_rise 0])}]
puts stderr [format "bench: oscillator at %.4f GHz, %d cycles in the window" [expr {$frequency / 1e9}] [llength $osc_rise]]

# Demodulate the phase
# A 5 MHz/V pushing moves each cycle by only 50 kHz, under the simulation's
# per-cycle timing noise, so K comes from the phase; the fit to cycle
# frequencies is printed beside it as a coarse check.
set k_hz [vco::phase_pushing $osc_rise $ripple_hz $ripple]
set cycles [measure::cycle_frequencies $osc_rise]
puts stderr [format "bench: K %.3f MHz/V from the phase, %.3f MHz/V from cycle frequencies" \
    [expr {$k_hz / 1e6}] [expr {[measure::tone_fit $cycles $ripple_hz 1] / $ripple / 1e6}]]

# Demodulate the output buffer's delay
set delays [measure::cycle_delays $osc_rise $osc_fall $clk_rise $clk_fall [expr {1.0 / $frequency}]]
set pushing [expr {[measure::tone_fit $delays $ripple_hz 1] / $ripple}]
set mean_delay 0.0
foreach pair $delays { set mean_delay [expr {$mean_delay + [lindex $pair 1]}] }
set mean_delay [expr {$mean_delay / [llength $delays]}]
puts stderr [format "bench: outbuf delay %.1f ps" [expr {$mean_delay * 1e12}]]

# Measure the swing and the power of each buffer
set high -1e9
set low 1e9
foreach time $times value $osc_p {
    if {$time >= $start && $time <= $start + $span} {
        set high [expr {max($high, $value)}]
        set low [expr {min($low, $value)}]
    }
}
set vcobuf_mw [measure::power_mw $vdd [measure::average $times $ivcobuf $start [expr {$start + $span}]]]
set outbuf_mw [measure::power_mw $vdd [measure::average $times $ioutbuf $start [expr {$start + $span}]]]

spice::figure osc_frequency_ghz [expr {$frequency / 1e9}] "ripple transient, band $band, vctrl $vctrl V"
spice::figure k_mhz_per_v [expr {$k_hz / 1e6}] "phase of vcobuf's output demodulated at 10 MHz"
spice::figure supply_spur_dbc [measure::supply_spur_dbc $k_hz $ripple $ripple_hz] "20log10(K Vm / (2 fm)), 10 mV at 10 MHz"
spice::figure outbuf_pushing_ps_per_v [expr {$pushing * 1e12}] "outbuf delay demodulated at 10 MHz"
spice::figure outbuf_duty_pct [measure::duty_pct $clk_rise $clk_fall] "clk_out at vdd/2 over the window"
spice::figure vcobuf_swing_v [expr {$high - $low}] "osc_p peak to peak"
spice::figure vcobuf_power_mw $vcobuf_mw "mean supply current of vcobuf"
spice::figure outbuf_power_mw $outbuf_mw "mean supply current of outbuf"
