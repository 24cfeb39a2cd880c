# Detector and pump at the locked phase

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib vco.tcl]
source [file join $here lib pfdcp.tcl]

set f_ref 125e6
set channel_n 31
set period [expr {1.0 / $f_ref}]
set cycles 5
set runs 5
set tolerance_ps 0.5

spice::require_transistors {refbuf pfd cp lpf bias vco vcobuf presc outbuf}
set vdd [spice::vdd]
set half [expr {$vdd / 2.0}]
set dir [spice::dir]

# Measure the oscillator gain on the integer channel
set tuning [vco::tune [expr {$channel_n * $f_ref}]]
set kvco [dict get $tuning kvco_hz_per_v]
set vctrl [format %.4f [dict get $tuning vctrl]]
if {!($kvco > 0)} { error "the oscillator gain is not positive: $kvco" }

# Bias the pump from the bias block at code 16 and the tank code of the band, and load its other outputs with their receivers' diodes
proc bias_lines {band} {
    set tank_code [vco::code $band]
    set lines "* pump at code 16 and the band's tank code through a driver's impedance\nVhigh high 0 {vdd}\n"
    append lines "Rcode4 high cp_code4 1k\nRcode3 0 cp_code3 1k\nRcode2 0 cp_code2 1k\nRcode1 0 cp_code1 1k\nRcode0 0 cp_code0 1k\n"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        append lines "Rvcode$bit [expr {($tank_code >> $bit) & 1 ? "high" : 0}] vco_code$bit 1k\n"
    }
    append lines {Ren high en 1k
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias
XMvco_rx ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=96u l=2u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
XMvar_rx ibias_var ibias_var vdd vdd sg13_lv_pmos w=6u l=2u ng=2 as=1.28p ad=0.71p ps=8.88u pd=4.38u
XMdtc_rx ibias_dtc ibias_dtc 0 0 sg13_lv_nmos w=11.2u l=0.35u ng=8 ad=1.904p as=2.142p pd=16.64u ps=17.83u
Xwire_cml ibias_cml 0 cparasitic c=20f

* pump enabled, preset off
Rcp_en high cp_en 1k
Rpreset 0 preset 1k
}
    return $lines
}

# Sweep the pump currents over the control window, each switch pair held by a driver
puts stderr "bench: pump currents from 0.35 to 0.85 V"
set body "Vdd vdd 0 {vdd}\n[bias_lines [dict get $tuning band]]\n"
append body {
* switch inputs
Vup up_drive 0 0
Rup up_drive up 1k
Vupb upb_drive 0 {vdd}
Rupb upb_drive upb 1k
Vdn dn_drive 0 0
Rdn dn_drive dn 1k
Vdnb dnb_drive 0 {vdd}
Rdnb dnb_drive dnb 1k
Xcp up upb dn dnb ibias_cp cp_en preset vpre vctrl vdd 0 cp
Vctrl vctrl 0 0.6

.control
}
append body "alter vup dc = $vdd\nalter vupb dc = 0\ndc Vctrl 0.35 0.85 0.01\nwrdata $dir/pump_up.txt i(vctrl)\n"
append body "alter vup dc = 0\nalter vupb dc = $vdd\nalter vdn dc = $vdd\nalter vdnb dc = 0\ndc Vctrl 0.35 0.85 0.01\nwrdata $dir/pump_dn.txt i(vctrl)\n"
append body ".endc\n"
spice::run pfdcp_pump $body
lassign [spice::read_table $dir/pump_up.txt] sweep up_current
lassign [spice::read_table $dir/pump_dn.txt] sweep_dn dn_current
if {[llength $sweep] != 51 || [llength $sweep_dn] != 51} { error "the pump sweeps hold [llength $sweep] and [llength $sweep_dn] points, not 51" }

# Read up as current into vctrl and dn as current out of it, so that a swapped side fails
set up_ua {}
set dn_ua {}
foreach a $up_current b $dn_current {
    lappend up_ua [expr {$a * 1e6}]
    lappend dn_ua [expr {-$b * 1e6}]
}
set icp_up [pfdcp::at $sweep $up_ua 0.6]
set icp_dn [pfdcp::at $sweep $dn_ua 0.6]
set mismatch [pfdcp::mismatch_pct $up_ua $dn_ua]

# Take the range of the pump current over the window's ends and centre
set points {0.35 0.6 0.85}
foreach point $points {
    puts stderr [format "bench: pump at code 16, vctrl %.2f V: up %.2f uA, down %.2f uA" \
        $point [pfdcp::at $sweep $up_ua $point] [pfdcp::at $sweep $dn_ua $point]]
}
lassign [pfdcp::current_range $sweep $up_ua $dn_ua $points] icp_min icp_max

# Build the detector, pump and filter from the reference input, with fb set by the bench
# The .ic starts the filter at the channel's control voltage and both state
# cells of the detector idle. Left to the operating point, a cell can start
# half set and kick vctrl by millivolts, which then relaxes over many cycles.
# Reference, detector, pump and filter, with fb from a source through a kit buffer
# Vprobe reads the pump current, and 100 fF stands for the varactor gates.
proc front_end {fb_source} {
    global tuning
    set body "Vdd vdd 0 {vdd}\n[bias_lines [dict get $tuning band]]\n"
    append body {
* reference, 125 MHz from 50 ohm with 100 ps edges
Vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf

* feedback clock through a kit buffer
}
    append body "Vfb fb_src 0 $fb_source\n"
    append body {Xfbbuf fb fb_src vdd 0 sg13g2_buf_2
Xwire_ref ref 0 cparasitic c=10f
Xwire_fb fb 0 cparasitic c=10f

* detector, pump and filter
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb ibias_cp cp_en preset vpre vcp vdd 0 cp
Vprobe vcp vctrl 0
Xlpf vctrl 0 lpf
Xwire_var vctrl 0 cparasitic c=100f
}
    return $body
}

# The step is at most 5 ps. At 40 ps the charge a cycle carried about 0.4 fC of
# step noise (2 ps of phase) and at cold did not rise steadily with the fb delay,
# so the secant search stalled; at 5 ps it is within 0.01 fC of a 2 ps run.
proc loop_body {name delay cycles} {
    global vctrl vdd period dir
    set stop [expr {1e-9 + $cycles * $period + 5e-9}]
    set body [front_end "pulse(0 {vdd} $delay 100p 100p 3.9n 8n)"]
    append body ".ic v(vctrl)=$vctrl v(xlpf.mid)=$vctrl v(xpfd.upn)=$vdd v(xpfd.dnn)=$vdd\n"
    append body ".option method=trap trtol=1\n.tran 10p $stop 0 5p\n\n.control\nrun\n"
    append body "meas tran charge integ i(vprobe) from=[expr {$stop - 2 * $period}] to=$stop\n"
    append body "wrdata $dir/${name}_edges.txt v(ref) v(fb) v(up) v(dn)\n"
    append body "linearize v(vctrl)\nwrdata $dir/${name}_vctrl.txt v(vctrl)\n.endc\n"
    return [list $body $stop]
}

# Run one phase: charge per reference cycle, fb minus ref and reset pulse over the last cycles
proc loop_run {name delay cycles} {
    global half dir
    lassign [loop_body $name $delay $cycles] body stop
    set log [spice::run $name $body]
    set charge [expr {[spice::value $log charge] / 2.0}]
    lassign [spice::read_table $dir/${name}_edges.txt] times ref fb up dn
    set ref_edges [measure::crossings $times $ref $half rise]
    set fb_edges [measure::crossings $times $fb $half rise]
    set skews [lrange [measure::phase_errors $ref_edges $fb_edges] end-1 end]
    if {[llength $skews] != 2} { error "$name: the last two reference edges have no fb edge near them" }
    set skew [expr {([lindex $skews 0] + [lindex $skews 1]) / 2.0}]
    set overlaps [pfdcp::overlaps [measure::crossings $times $up $half rise] [measure::crossings $times $up $half fall] \
        [measure::crossings $times $dn $half rise] [measure::crossings $times $dn $half fall]]
    if {[llength $overlaps] < 2} { error "$name: fewer than two reset pulses" }
    puts stderr [format "bench: %s at fb delay %.2f ps: %.3f fC a cycle, fb - ref %.2f ps" \
        $name [expr {$delay * 1e12}] [expr {$charge * 1e15}] [expr {$skew * 1e12}]]
    return [dict create charge $charge skew $skew overlap [lindex $overlaps end] stop $stop]
}

# Find the locked phase by secant steps on the charge per cycle
# The first step assumes that the charge moves by Icp for each second of skew.
set delays [list [expr {1e-9 + 80e-12}]]
set charges {}
for {set k 0} {$k < $runs} {incr k} {
    set name pfdcp_phase$k
    set run [loop_run $name [lindex $delays end] $cycles]
    lappend charges [dict get $run charge]
    if {$k == 0} {
        set slope [expr {$icp_up * 1e-6}]
    } else {
        set slope [expr {([lindex $charges end] - [lindex $charges end-1]) / ([lindex $delays end] - [lindex $delays end-1])}]
        if {!($slope > 0)} { error "the charge does not grow with the fb delay (slope $slope C/s)" }
    }
    set residue [expr {[lindex $charges end] / $slope}]
    if {$k > 0 && abs($residue) < $tolerance_ps * 1e-12} break
    lappend delays [expr {[lindex $delays end] - $residue}]
}
if {abs($residue) > 2 * $tolerance_ps * 1e-12} {
    error [format "the search ended %.2f ps from the locked phase" [expr {$residue * 1e12}]]
}

# Take the static phase at zero charge from the last run's skew less its residue
set static_phase [expr {([dict get $run skew] - $residue) * 1e12}]
set locked_delay [expr {[lindex $delays end] - $residue}]

# Hold vctrl at a window end and pulse the pump: one aligned cycle, then fb late by 1.5 and 3 ns and early by the same
# The late and early cycles leave one switch pair on vctrl alone, while the
# dummy follower takes the other source's whole current. The source holds vctrl
# through 5 ohm, so a lone pulse moves it by about 1.3 mV. Through 50 ohm the
# 13 mV step made the replica loop lift the up current by up to 10 % within
# 3 ns, which in lock, with 0.1 mV of ripple, never happens.
proc held_body {name level delay} {
    global vdd dir held_offsets period
    set edges {}
    foreach offset [concat 0 $held_offsets [lmap offset $held_offsets {expr {-$offset}}]] {
        lappend edges [expr {$delay + [llength $edges] * $period + $offset}]
    }
    set start [expr {1e-9 + $period - 3.5e-9}]
    set stop [expr {$start + 4 * $period}]
    set body [front_end [pfdcp::pulse_train $edges 2e-9 100e-12 $vdd]]
    append body "Vhold hold 0 $level\nRhold hold vctrl 5\n"
    append body ".ic v(vctrl)=$level v(xlpf.mid)=$level v(xpfd.upn)=$vdd v(xpfd.dnn)=$vdd\n"
    append body ".option method=trap\n.tran 10p [expr {$stop + 0.5e-9}] 0 40p\n\n.control\nrun\n"
    foreach cycle {0 1 2 3} label {late1 late2 early1 early2} {
        set from [expr {$start + $cycle * $period}]
        append body "meas tran $label integ i(vprobe) from=$from to=[expr {$from + $period}]\n"
    }
    append body "wrdata $dir/${name}_waves.txt v(vctrl) v(xcp.dummy) v(up) v(dn)\n.endc\n"
    return [list $body $start $stop]
}

# Run each end, then solve it for the up and down currents of its lone pulses
# The runs go one after the other, because every start rewrites kit_cells.spice,
# which a run started just before may still be reading.
set held_offsets {1.5e-9 3e-9}
set excursion 0.0
foreach level {0.35 0.85} {
    set held_name pfdcp_held[string map {. {}} $level]
    lassign [held_body $held_name $level $locked_delay] body start stop
    set log [spice::run $held_name $body]
    set charges {}
    foreach label {late1 late2 early1 early2} { lappend charges [spice::value $log $label] }
    lassign [spice::read_table $dir/${held_name}_waves.txt] times vctrl_held dummy_held up_held dn_held
    set starts [lmap cycle {0 1 2 3} {expr {$start + $cycle * $period}}]
    set up_widths [pfdcp::widths_in [pfdcp::pulses [measure::crossings $times $up_held $half rise] \
        [measure::crossings $times $up_held $half fall]] $starts $period]
    set dn_widths [pfdcp::widths_in [pfdcp::pulses [measure::crossings $times $dn_held $half rise] \
        [measure::crossings $times $dn_held $half fall]] $starts $period]
    lassign [pfdcp::pump_currents $charges $up_widths $dn_widths] up_current down_current
    foreach current [list $up_current $down_current] {
        set ratio [expr {$current / ($icp_up * 1e-6)}]
        if {$ratio < 0.7 || $ratio > 1.3} {
            error [format "%s: a lone pulse carried %.1f uA, far from Icp" $held_name [expr {$current * 1e6}]]
        }
    }
    set held_mismatch($level) [pfdcp::mismatch_pct [list $up_current] [list $down_current]]
    set distance [pfdcp::largest_excursion $times $vctrl_held $dummy_held $start $stop]
    set excursion [expr {max($excursion, $distance)}]
    puts stderr [format "bench: vctrl held at %s V: up %.1f uA, down %.1f uA, mismatch %.2f %%, dummy within %.1f mV" \
        $level [expr {$up_current * 1e6}] [expr {$down_current * 1e6}] $held_mismatch($level) [expr {$distance * 1e3}]]
}

# Fit the ripple of vctrl over the last whole period and turn it into the spur
lassign [spice::read_table $dir/${name}_vctrl.txt] times vctrl_wave
set start [expr {[dict get $run stop] - $period}]
set ripple [pfdcp::period_tone $times $vctrl_wave $start $f_ref]
set spur [measure::reference_spur_dbc $kvco $ripple $f_ref]
puts stderr [format "bench: ripple %.3g V at 125 MHz, vctrl %.3f V, K %.1f MHz/V" $ripple $vctrl [expr {$kvco / 1e6}]]

spice::figure ref_spur_dbc $spur
spice::figure static_phase_ps $static_phase
spice::figure kvco_mhz_per_v [expr {$kvco / 1e6}]
spice::figure reset_pulse_ps [expr {[dict get $run overlap] * 1e12}]
spice::figure icp_up_ua $icp_up
spice::figure icp_dn_ua $icp_dn
spice::figure icp_min_ua $icp_min "up and down at code 16, vctrl 0.35, 0.6 and 0.85 V"
spice::figure icp_max_ua $icp_max "up and down at code 16, vctrl 0.35, 0.6 and 0.85 V"
spice::figure icp_mismatch_pct $mismatch
spice::figure mismatch_035_pct $held_mismatch(0.35)
spice::figure mismatch_085_pct $held_mismatch(0.85)
spice::figure dummy_excursion_mv [expr {$excursion * 1e3}]
