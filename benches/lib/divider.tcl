# Divider chain runs shared by the benches

namespace eval divider {
    # Channel ends of the oscillator
    variable channel_low 3.75e9
    variable channel_high 3.9375e9

    # Pushing runs: the setting, the supply offset of each segment and the timing
    # Each segment offsets one block's supply and lasts two div periods. Only
    # the edges in its second period are judged, so the block has settled
    # after the step. The first segment starts once the chain has loaded its
    # counter at the corner.
    variable push_setting {8 0}
    variable push_freq 3.85e9
    variable push_offset 0.005
    variable push_blocks {presc cml2cmos counter}
    variable push_step 2e-12
}

# Count the oscillator periods between consecutive edges
# The source frequency is exact, so each interval is rounded to whole periods;
# an interval more than a quarter period off a whole number is refused.
proc divider::periods {freq rises} {
    measure::numbers "the edges" $rises 2
    set counts {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set cycles [expr {($stop - $start) * $freq}]
        set n [expr {round($cycles)}]
        if {abs($cycles - $n) > 0.25} { error [format "an interval of %.3f oscillator periods at %.4g s" $cycles $start] }
        lappend counts $n
    }
    return $counts
}

# Edges from the first edge after the start-up on; the first edge itself is dropped
# The counter powers up at state 0 and the prescaler's switch bias settles
# after the supply ramp, so the first edge of a setting comes at a time that
# only the start-up sets. Every interval after it must be whole.
proc divider::judged {edges} {
    measure::numbers "the div edges" $edges 1
    return [lrange $edges 1 end]
}

# Least differential swing of the tank over the bands that the channels use
# Both channel ends are tuned, and every band between them that the tuning
# left out is measured at the centre of vctrl.
proc divider::tank_swing {} {
    variable channel_low
    variable channel_high
    set low [vco::tune $channel_low]
    set high [vco::tune $channel_high]
    set first [expr {min([dict get $low band], [dict get $high band])}]
    set last [expr {max([dict get $low band], [dict get $high band])}]
    set missing {}
    for {set band $first} {$band <= $last} {incr band} {
        if {![llength [array names vco::extra $band,*]]} { lappend missing [list $band 0.6] }
    }
    if {[llength $missing]} { vco::frequencies $missing vco_swing_bands }
    return [measured_swing $first $last]
}

# Least swing of the points in vco::extra from band first to band last
# The result holds the swing with the band and vctrl where it was read.
proc divider::measured_swing {first last} {
    set points {}
    foreach key [array names vco::extra] {
        lassign [split $key ,] band vctrl
        if {$band < $first || $band > $last} continue
        lappend points [list $band $vctrl [dict get $vco::extra($key) swing]]
    }
    set least [least_point $points]
    puts stderr [format "bench: least tank swing %.3f V differential, band %d at vctrl %s V, over bands %d to %d" \
        [lindex $least 2] [lindex $least 0] [lindex $least 1] $first $last]
    return [dict create swing [lindex $least 2] band [lindex $least 0] vctrl [lindex $least 1] bands [list $first $last]]
}

# Point of least swing from a list of {band vctrl swing}
proc divider::least_point {points} {
    if {![llength $points]} { error "no tank point was measured in the channels' bands" }
    set least ""
    foreach point $points {
        if {[llength $point] != 3} { error "a tank point is {band vctrl swing}, not '$point'" }
        measure::numbers "the tank point" $point 3
        if {[lindex $point 2] <= 0} { error "a tank point has a swing of [lindex $point 2] V" }
        if {$least eq "" || [lindex $point 2] < [lindex $least 2]} { set least $point }
    }
    return $least
}

# Voltage of ibias_cml from the bias block's operating point at this corner
# The chain decks hold the gate net at that voltage: the block keeps 1.35 pF
# on it, and its 45 transistors would only slow every run.
proc divider::cml_bias {} {
    set vdd [spice::vdd]
    set body "Vdd vdd 0 {vdd}\nVhigh high 0 {vdd}\n"
    append body "Xbias high 0 0 0 0 high 0 0 0 0 high ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias\n"
    append body "Vsink_cp ibias_cp 0 0.6\nVsink_dtc ibias_dtc 0 0.6\nVsource_vco ibias_vco 0 [expr {$vdd - 0.6}]\nVsource_var ibias_var 0 [expr {$vdd - 0.6}]\nCvpre vpre 0 1p\n"
    append body "Xunits ibias_cml 0 cparasitic c=20f\n"
    append body ".op\n.control\nrun\nlet vcml = v(ibias_cml)\nprint vcml\n.endc\n"
    set log [spice::run bias_op $body]
    return [format %.4f [spice::value $log vcml]]
}

# Source, vcobuf and its loads, and the chain's supply ramp
# The tank is a sine of the given differential peak swing at the tank's common
# mode through 50 ohm. The chain is powered by a ramp that starts after the
# operating point: with the HBT blocks and the TSPC counter both powered,
# ngspice finds none.
proc divider::source_lines {freq swing} {
    set amplitude [format %.4f [expr {$swing / 2.0}]]
    set lines "Vdd vdd 0 {vdd}\nVchain vdd_chain 0 pwl(0 0 0.2n 0 0.6n {vdd})\n"
    append lines "Vosc_p src_p 0 sin(0.85 $amplitude $freq 0 0 90)\nVosc_n src_n 0 sin(0.85 -$amplitude $freq 0 0 90)\n"
    append lines "Rosc_p src_p tank_p 50\nRosc_n src_n tank_n 50\n"
    append lines "Xvcobuf tank_p tank_n ibias_cml osc_p osc_n vdd 0 vcobuf\n"
    append lines "* outbuf's input, about 9 fF a side\nXoutbuf_p osc_p 0 cparasitic c=9f\nXoutbuf_n osc_n 0 cparasitic c=9f\n"
    return $lines
}

# Counter inputs for P and S, each from a kit inverter
proc divider::setting_lines {p s} {
    set lines ""
    foreach bit {4 3 2 1 0} {
        append lines "Vp_in$bit p_in$bit 0 [expr {($p >> $bit) & 1 ? 0 : "{vdd}"}]\n"
        append lines "Xp_drive$bit p$bit p_in$bit vdd 0 sg13g2_inv_1\n"
    }
    foreach bit {1 0} {
        append lines "Vs_in$bit s_in$bit 0 [expr {($s >> $bit) & 1 ? 0 : "{vdd}"}]\n"
        append lines "Xs_drive$bit s$bit s_in$bit vdd 0 sg13g2_inv_1\n"
    }
    return $lines
}

# Prescaler, converter and counter on their own supplies, with their loads
# The supply sources Vpresc, Vc2c and Vcount carry the given sources' text.
proc divider::chain_lines {{presc_source 0} {c2c_source 0} {count_source 0}} {
    set lines "Xpresc osc_p osc_n mod ibias_cml pre_p pre_n vdd_presc 0 presc\nVpresc vdd_presc vdd_chain $presc_source\n"
    append lines "Xcml2cmos pre_p pre_n pre_clk vdd_c2c 0 cml2cmos\nVc2c vdd_c2c vdd_chain $c2c_source\n"
    append lines "Xcounter pre_clk p4 p3 p2 p1 p0 s1 s0 mod div vdd_count 0 counter\nVcount vdd_count vdd_chain $count_source\n"
    append lines "* fcount's clock gate, held shut\nXfcount_gate pre_clkb pre_clk 0 vdd_chain 0 sg13g2_nand2_2\n"
    append lines "* DTC input buffer\nXdtc_in div 0 cparasitic c=10f\n"
    return $lines
}

# Time of each pushing segment as {block sign start stop}
proc divider::push_segments {period start} {
    variable push_blocks
    set segments {}
    foreach block $push_blocks {
        foreach sign {1 -1} {
            set stop [expr {$start + 2 * $period}]
            lappend segments [list $block $sign $start $stop]
            set start $stop
        }
    }
    return $segments
}

# PWL text of a supply offset that steps to sign times offset within each of its block's segments
proc divider::push_source {block segments offset} {
    set points {0 0}
    foreach segment $segments {
        lassign $segment name sign start stop
        if {$name ne $block} continue
        set level [expr {$sign * $offset}]
        foreach time [list $start [expr {$start + 20e-12}] [expr {$stop - 20e-12}] $stop] value [list 0 $level $level 0] {
            lappend points [format %.6e $time] $value
        }
    }
    return "pwl([join $points])"
}

# Delay pushing of each block in s/V from the div edges of a stepped run
# An edge's phase is its time less a whole number of oscillator periods from
# the reference edge, brought within half a period; the pushing is the
# difference of the mean phase in the plus and minus segments over twice the
# offset. Edges in the first period of a segment are not judged.
proc divider::push_results {edges segments freq offset} {
    measure::numbers "the div edges" $edges 2
    measure::numbers "the frequency and offset" [list $freq $offset] 2
    if {$freq <= 0 || $offset <= 0} { error "the frequency and the offset must be positive" }
    set reference [lindex $edges 0]
    set result [dict create]
    foreach segment $segments {
        lassign $segment block sign start stop
        set middle [expr {($start + $stop) / 2.0}]
        set phases {}
        foreach edge $edges {
            if {$edge < $middle || $edge > $stop} continue
            set cycles [expr {($edge - $reference) * $freq}]
            lappend phases [expr {($cycles - round($cycles)) / $freq}]
        }
        if {![llength $phases]} {
            error [format "no div edge in the judged half of the %s segment at %.1f ns" $block [expr {$start * 1e9}]]
        }
        dict set phase $block $sign [measure::mean $phases]
    }
    foreach block [dict keys $phase] {
        if {![dict exists $phase $block 1] || ![dict exists $phase $block -1]} { error "the $block segments lack a sign" }
        set shift [expr {[dict get $phase $block 1] - [dict get $phase $block -1]}]
        if {abs($shift) > 0.25 / $freq} { error "the $block segments moved div by [expr {$shift * 1e12}] ps" }
        dict set result $block [expr {$shift / (2.0 * $offset)}]
    }
    return $result
}

# First time at which every chain of the corner has loaded its counter
proc divider::loaded_by {} {
    return [expr {[spice::corner] in {slow cold} ? 26e-9 : 18e-9}]
}

# Run the stepped chain and return the delay pushing of each block and their sum in s/V
# cml_lines sets ibias_cml; swing is the tank's differential peak swing.
proc divider::pushing {swing cml_lines {name divider_push}} {
    variable push_freq
    variable push_setting
    variable push_offset
    variable push_blocks
    variable push_step
    lassign $push_setting p s
    set freq $push_freq
    set period [expr {(2 * $p + $s) / $freq}]
    set segments [push_segments $period [loaded_by]]
    set stop [lindex $segments end 3]
    set sources {}
    foreach block $push_blocks { lappend sources [push_source $block $segments $push_offset] }
    set body "[source_lines $freq $swing]$cml_lines[setting_lines $p $s][chain_lines {*}$sources]"
    set table [file join [spice::dir] $name.txt]
    append body ".option method=trap\n.tran $push_step [format %.6e $stop] 0 $push_step\n.control\nrun\nwrdata $table v(div)\n.endc\n"
    spice::run $name $body
    lassign [spice::read_table $table] times div
    set edges [measure::crossings $times $div [expr {[spice::vdd] / 2}] rise]
    set edges [measure::window $edges [expr {[lindex $segments 0 2] - $period}] 1.0]
    if {[llength $edges] < 2} { error "$name: div rose [llength $edges] times from the first segment on" }
    set result [push_results $edges $segments $freq $push_offset]
    dict set result sum [tcl::mathop::+ {*}[dict values $result]]
    puts stderr [format "bench: delay pushing %s ps/mV, sum %.4f ps/mV (P %d S %d at %.4g GHz, %g mV steps)" \
        [join [lmap block $push_blocks { format "%s %.4f" $block [expr {[dict get $result $block] * 1e9}] }] ", "] \
        [expr {[dict get $result sum] * 1e9}] $p $s [expr {$freq / 1e9}] [expr {$push_offset * 1e3}]]
    return $result
}
