# CML blocks: tail headroom, toggling, duty cycle and power

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib vco.tcl]
source [file join $here lib divider.tcl]

set f_out 3.9375e9
set f_presc 4.6e9
set tank_cm 0.85
set step 2e-12
set settle 7e-9
set span 5e-9
# Judge the division from 9 ns: at the slow corner the prescaler divides only
# once its switch bias has settled, about 4.5 ns after the divider supply ramp
set divide_start 9e-9
set mod_rise 12e-9
set divide_stop 16e-9
set least_tail 0.15
# Forward base-collector bias of the CML pairs, held this far under VBE(T)
set junction_room 0.3

# Check the cells
spice::require_transistors {bias vco vcobuf presc outbuf cml2cmos counter}
set vdd [spice::vdd]

# Read the least tank swing of the channels' bands, which drives vcobuf
set tank [divider::tank_swing]
set tank_amplitude [format %.4f [expr {[dict get $tank swing] / 2.0}]]

# Name the tail nodes: each is the drain of a block's tail current source
set tails {
    vcobuf      {xvcobuf.tail}
    presc       {xpresc.x1.et xpresc.x1.eh xpresc.x2.et xpresc.x2.eh xpresc.x3.et xpresc.x3.eh xpresc.x4.et xpresc.x4.eh}
    outbuf      {xoutbuf.tail}
}

# Name each latch's outputs and the devices of its pairs at et and eh
# Clock switch XM1 feeds the input pair at et and XM2 the hold pair at eh.
# The NOR latch's input b reaches et through the mod switch.
set latches {
    x1 {out {pre_p pre_n} et {xqa xqb xqr} eh {xq3 xq4}}
    x2 {out {xpresc.q2p xpresc.q2n} et {xq1 xq2} eh {xq3 xq4}}
    x3 {out {xpresc.m3p xpresc.m3n} et {xq1 xq2} eh {xq3 xq4}}
    x4 {out {xpresc.q4p xpresc.q4n} et {xq1 xq2} eh {xq3 xq4}}
}
proc collector {latch device} { return "@q.xpresc.$latch.$device.qnpn13g2\[ic\]" }

# Name the CML pairs as {collector base emitter} of each device
set pairs {
    vcobuf {{osc_n xvcobuf.qp xvcobuf.tail} {osc_p xvcobuf.qn xvcobuf.tail}}
    outbuf {{xoutbuf.cp xoutbuf.qp xoutbuf.tail} {xoutbuf.cn xoutbuf.qn xoutbuf.tail}}
}

# Write the blocks, their bias and their loads
# The tank drives vcobuf as a sine at the tank's common mode through 50 ohm.
# The divider domain comes up after the operating point, which the TSPC
# counter and the prescaler together lack.
proc cml_lines {freq mod_source} {
    global tank_cm tank_amplitude
    set lines {
        "Vdd vdd 0 {vdd}"
        "Vdd_div_ramp vdd_div 0 PWL(0 0 0.05n 0 0.25n {vdd})"
        ""
        "Vhigh high 0 {vdd}"
        "Xbias high 0 0 0 0 high 0 0 0 0 high ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias"
        "Vsink_cp ibias_cp 0 0.6"
        "Vsink_dtc ibias_dtc 0 0.6"
        "Vsource_vco ibias_vco 0 {vdd-0.6}"
        "Vsource_var ibias_var 0 {vdd-0.6}"
        "Cvpre vpre 0 1p"
        ""
    }
    lappend lines \
        "Vtank_p tank_drive_p 0 sin($tank_cm $tank_amplitude $freq 0 0 90)" \
        "Vtank_n tank_drive_n 0 sin($tank_cm [expr {-$tank_amplitude}] $freq 0 0 90)" \
        "Rtank_p tank_drive_p tank_p 50" \
        "Rtank_n tank_drive_n tank_n 50" \
        "Xvcobuf tank_p tank_n ibias_cml osc_p osc_n vdd_vcobuf 0 vcobuf" \
        "Vvcobuf vdd vdd_vcobuf 0" \
        "Xoutbuf osc_p osc_n ibias_cml clk_out vdd_outbuf 0 outbuf" \
        "Voutbuf vdd vdd_outbuf 0" \
        "Cload clk_out 0 100f" \
        "Xwire_osc_p osc_p 0 cparasitic c=10f" \
        "Xwire_osc_n osc_n 0 cparasitic c=10f" \
        "" \
        $mod_source \
        "Xpresc osc_p osc_n mod ibias_cml pre_p pre_n vdd_presc 0 presc" \
        "Vpresc vdd_div vdd_presc 0" \
        "Xwire_pre_p pre_p 0 cparasitic c=10f" \
        "Xwire_pre_n pre_n 0 cparasitic c=10f" \
        "Xcml2cmos pre_p pre_n pre_clk vdd_c2c 0 cml2cmos" \
        "Vc2c vdd_div vdd_c2c 0" \
        "Xwire_pre_clk pre_clk 0 cparasitic c=20f" \
        ""
    foreach bit {4 3 2 1 0} value {0 1 1 1 1} {
        lappend lines "Vp_in$bit p_in$bit 0 [expr {$value ? 0 : "{vdd}"}]" "Xp_drive$bit p$bit p_in$bit vdd 0 sg13g2_inv_1"
    }
    foreach bit {1 0} {
        lappend lines "Vs_in$bit s_in$bit 0 {vdd}" "Xs_drive$bit s$bit s_in$bit vdd 0 sg13g2_inv_1"
    }
    lappend lines \
        "Xcounter pre_clk p4 p3 p2 p1 p0 s1 s0 counter_mod div vdd_count 0 counter" \
        "Vcount vdd_div vdd_count 0" \
        "Xwire_counter_mod counter_mod 0 cparasitic c=3f" \
        "Xwire_div div 0 cparasitic c=10f" \
        "Xfcount_gate pre_clkb pre_clk 0 vdd_div 0 sg13g2_nand2_2"
    return [join $lines \n]
}

# Run both decks side by side
# The output deck runs at the top of the output range with mod low. The
# prescaler deck runs at 4.6 GHz, with mod from a kit inverter going high
# once, so presc divides by 2 and then by 3.
set tail_nodes [concat {*}[dict values $tails]]
set saved {v(osc_p) v(osc_n) v(pre_p) v(pre_n) v(pre_clk) v(clk_out) i(Vvcobuf) i(Voutbuf) i(Vpresc) i(Vc2c)}
foreach node $tail_nodes { lappend saved "v($node)" }
foreach {latch info} $latches {
    foreach node [dict get $info out] {
        if {"v($node)" ni $saved} { lappend saved "v($node)" }
    }
    foreach device [concat [dict get $info et] [dict get $info eh]] { lappend saved [collector $latch $device] }
}
lappend saved v(xpresc.x1.eb)
set pair_nodes {}
foreach {block devices} $pairs {
    foreach device $devices {
        foreach node $device {
            if {"v($node)" ni $saved && "v($node)" ni $pair_nodes} { lappend pair_nodes "v($node)" }
        }
    }
}
set saved [concat $saved $pair_nodes]
set handles {}
foreach {name freq mod_source} [list \
    output $f_out "Vmod mod 0 0" \
    prescaler $f_presc "Vmod_in mod_in 0 PWL(0 {vdd} $mod_rise {vdd} [expr {$mod_rise + 50e-12}] 0)\nXmod_drive mod mod_in vdd 0 sg13g2_inv_1"] {
    set stop [expr {$name eq "prescaler" ? $divide_stop : $settle + $span}]
    set table [file join [spice::dir] $name.txt]
    set body "[cml_lines $freq $mod_source]\n\n.option method=trap\n.save [join $saved]\n"
    append body ".tran $step $stop 0 $step\n.control\nrun\nwrdata $table [join $saved]\n.endc\n"
    dict set tables $name $table
    lappend handles [spice::start cml_$name $body]
}
foreach handle $handles { spice::finish $handle }

# Read a deck's table as a dict of columns keyed by the saved names
proc columns {path names} {
    set read [spice::read_table $path]
    set found [dict create time [lindex $read 0]]
    foreach name $names column [lrange $read 1 end] { dict set found $name $column }
    return $found
}

# Least of a waveform over a window
proc least {times values from to} {
    set low Inf
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} { set low [expr {min($low, $value)}] }
    }
    if {$low == Inf} { error "no samples from $from to $to" }
    return $low
}

# Least tail voltage in each period of freq while the pair carries at least floor,
# as {voltage current} at that sample
proc conducting_dips {times tail pair floor freq from to} {
    set found {}
    set period [expr {1.0 / $freq}]
    set current_slot -1
    foreach time $times voltage $tail current $pair {
        if {$time < $from || $time > $to || $current < $floor} continue
        set slot [expr {int(($time - $from) / $period)}]
        if {$slot != $current_slot} {
            if {$current_slot >= 0} { lappend found $best }
            set current_slot $slot
            set best [list $voltage $current]
        } elseif {$voltage < [lindex $best 0]} {
            set best [list $voltage $current]
        }
    }
    if {$current_slot >= 0} { lappend found $best }
    if {[llength $found] < 2} { error "a prescaler pair conducted in fewer than two periods from $from to $to" }
    return $found
}

set output [columns [dict get $tables output] $saved]
set prescaler [columns [dict get $tables prescaler] $saved]
set from $settle
set to [expr {$settle + $span}]

# Measure the tails in both decks
set failures 0
foreach {block nodes} $tails {
    set mean Inf
    set low Inf
    set lowest ""
    foreach node $nodes {
        set mean [expr {min($mean, [measure::average [dict get $output time] [dict get $output v($node)] $from $to])}]
        foreach deck [list $output $prescaler] {
            set value [least [dict get $deck time] [dict get $deck v($node)] $from $to]
            if {$value < $low} {
                set low $value
                set lowest $node
            }
        }
    }
    puts stderr [format "bench: %s tail mean %.3f V, least %.3f V at %s" $block $mean $low $lowest]
    if {$low < $least_tail} { incr failures }
    dict set tail_mean $block $mean
    dict set tail_least $block $low
}

# Judge each latch by its pairs' current and its hold pair's loop gain at the tail dips
# A pair's tail dips lowest while the pair is off, as its emitters follow the
# falling bases, and there the dip does no harm. The dip that matters is the
# least tail voltage over each input period while the pair carries at least
# half the latch's mean current. At that instant the bench reads the pair's
# current, the sum of its collector currents, and the hold pair's loop gain
# R I / 2 VT, with R from the mean load drop over the mean load current.
set thermal [expr {1.380649e-23 * ([spice::temp] + 273.15) / 1.602176634e-19}]
set least_current Inf
set least_loop Inf
set least_on_tail Inf
foreach {latch info} $latches {
    foreach deck [list $output $prescaler] freq [list $f_out $f_presc] {
        set times [dict get $deck time]
        lassign [dict get $info out] node_p node_n
        set drops [lmap p [dict get $deck v($node_p)] n [dict get $deck v($node_n)] { expr {2.0 * $vdd - $p - $n} }]
        set currents [lrepeat [llength $times] 0.0]
        foreach device [concat [dict get $info et] [dict get $info eh]] {
            set currents [lmap total $currents value [dict get $deck [collector $latch $device]] { expr {$total + $value} }]
        }
        set mean [measure::average $times $currents $from $to]
        set load [expr {[measure::average $times $drops $from $to] / $mean}]
        foreach tail {et eh} {
            set pair [lrepeat [llength $times] 0.0]
            foreach device [dict get $info $tail] {
                set pair [lmap total $pair value [dict get $deck [collector $latch $device]] { expr {$total + $value} }]
            }
            foreach dip [conducting_dips $times [dict get $deck v(xpresc.$latch.$tail)] $pair [expr {0.5 * $mean}] $freq $from $to] {
                lassign $dip voltage current
                if {$voltage < $least_on_tail} {
                    set least_on_tail $voltage
                    set least_on_tail_at "$latch.$tail"
                }
                if {$current < $least_current} {
                    set least_current $current
                    set least_current_at "$latch.$tail"
                }
                if {$tail eq "eh"} {
                    set gain [expr {$load * $current / (2.0 * $thermal)}]
                    if {$gain < $least_loop} {
                        set least_loop $gain
                        set least_loop_at $latch
                        set least_loop_load $load
                    }
                }
            }
        }
    }
}
puts stderr [format "bench: presc tails dip to %.3f V while conducting (%s); pairs carry at least %.1f uA there (%s); hold loop gain at least %.2f (%s, %.0f ohm, VT %.2f mV)" \
    $least_on_tail $least_on_tail_at [expr {$least_current * 1e6}] $least_current_at $least_loop $least_loop_at $least_loop_load [expr {$thermal * 1e3}]]

# Measure the CML pairs' largest forward base-collector voltage and VBE there
foreach {block devices} $pairs {
    set worst -Inf
    foreach deck [list $output $prescaler] {
        set times [dict get $deck time]
        foreach device $devices {
            lassign $device c b e
            set vbc [lmap base [dict get $deck v($b)] coll [dict get $deck v($c)] { expr {$base - $coll} }]
            set vbe [lmap base [dict get $deck v($b)] emit [dict get $deck v($e)] { expr {$base - $emit} }]
            foreach time $times value $vbc on $vbe {
                if {$time < $from || $time > $to} continue
                if {$value > $worst} {
                    set worst $value
                    set worst_vbe $on
                }
            }
        }
    }
    dict set junction $block [list $worst $worst_vbe]
    puts stderr [format "bench: %s pair's base-collector junction at most %.3f V forward, VBE there %.3f V, margin %.3f V" \
        $block $worst $worst_vbe [expr {$worst_vbe - $junction_room - $worst}]]
}

# Count the prescaler's output periods in input periods
# The source frequency is exact, so each interval is rounded to whole periods.
proc periods {freq rises} {
    set counts {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set cycles [expr {($stop - $start) * $freq}]
        set n [expr {round($cycles)}]
        if {abs($cycles - $n) > 0.25} { set n -1 }
        lappend counts $n
    }
    return $counts
}
set times [dict get $prescaler time]
set pre [lmap p [dict get $prescaler v(pre_p)] n [dict get $prescaler v(pre_n)] { expr {$p - $n} }]
set pre_rises [measure::crossings $times $pre 0 rise]
set errors 0
set checked 0
foreach ratio {2 3} from_time [list $divide_start [expr {$mod_rise + 1e-9}]] to_time [list $mod_rise $divide_stop] {
    set rises [measure::window $pre_rises $from_time [expr {$to_time - $from_time}]]
    if {[llength $rises] < 4} { error "presc rose only [llength $rises] times while dividing by $ratio" }
    set counts [periods $f_presc $rises]
    puts stderr "bench: presc with mod [expr {$ratio == 3}] gives periods of $counts input cycles"
    foreach n $counts {
        incr checked
        if {$n != $ratio} { incr errors }
    }
}

# Mean high time from rising and falling edges, 0 where fewer than two pulses are whole
proc high_time {rises falls} {
    set times {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend times [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $times] < 2} { return 0.0 }
    return [measure::mean $times]
}

# Duty cycle of a deck's waveform at vdd/2 over a window
proc duty {deck name from span} {
    set times [dict get $deck time]
    set values [dict get $deck $name]
    set half [expr {[spice::vdd] / 2}]
    return [measure::duty_pct [measure::window [measure::crossings $times $values $half rise] $from $span] \
        [measure::window [measure::crossings $times $values $half fall] $from $span]]
}

# Measure outbuf's duty cycle
set times [dict get $output time]
set out_duty [duty $output v(clk_out) $from $span]

# Measure each block's supply power
foreach {block source} {vcobuf Vvcobuf outbuf Voutbuf presc Vpresc cml2cmos Vc2c} {
    dict set power $block [measure::power_mw $vdd [measure::average $times [dict get $output i($source)] $from $to]]
}

foreach block [dict keys $tails] {
    spice::figure ${block}_tail_mean_v [dict get $tail_mean $block] "mean over $span s at [expr {$f_out / 1e9}] GHz, least node"
    spice::figure ${block}_tail_least_v [dict get $tail_least $block] "least over both decks"
}
spice::figure tail_failures $failures "tails under $least_tail V at their dip"
spice::figure presc_divide_errors $errors "$checked presc periods at [expr {$f_presc / 1e9}] GHz, mod low then high"
spice::figure outbuf_duty_pct $out_duty "clk_out at vdd/2, 100 fF, [expr {$f_out / 1e9}] GHz"
foreach block {vcobuf presc cml2cmos outbuf} {
    spice::figure ${block}_power_mw [dict get $power $block] "mean supply current at [expr {$f_out / 1e9}] GHz"
}

# Measure the high time of presc and pre_clk in divide-by-3 cycles
# Both are high for one input period in either mode, so a converter whose
# edges differ in delay shortens or stretches this pulse by the difference.
set times [dict get $prescaler time]
set from3 [expr {$mod_rise + 1e-9}]
set span3 [expr {$divide_stop - $from3}]
set pre_high [high_time [measure::window [measure::crossings $times $pre 0 rise] $from3 $span3] \
    [measure::window [measure::crossings $times $pre 0 fall] $from3 $span3]]
set clk_high [high_time [measure::window [measure::crossings $times [dict get $prescaler v(pre_clk)] [expr {$vdd / 2}] rise] $from3 $span3] \
    [measure::window [measure::crossings $times [dict get $prescaler v(pre_clk)] [expr {$vdd / 2}] fall] $from3 $span3]]
puts stderr [format "bench: divide-by-3 pulse %.1f ps at presc, %.1f ps at pre_clk, for an input period of %.1f ps" \
    [expr {$pre_high * 1e12}] [expr {$clk_high * 1e12}] [expr {1e12 / $f_presc}]]

# Measure the drop across the NOR latch's mod switch while mod is high
set drop -Inf
foreach time $times eb [dict get $prescaler v(xpresc.x1.eb)] et [dict get $prescaler v(xpresc.x1.et)] {
    if {$time >= $from3 && $time <= $divide_stop} { set drop [expr {max($drop, $eb - $et)}] }
}
puts stderr [format "bench: presc mod switch drops at most %.3f V with mod high" $drop]

foreach block [dict keys $pairs] {
    lassign [dict get $junction $block] vbc vbe
    spice::figure ${block}_vbc_max_v $vbc "largest forward base-collector voltage of the pair, both decks"
    spice::figure ${block}_vbe_v $vbe "VBE of that device at that instant, at [spice::temp] C"
}
set margins [lmap block [dict keys $pairs] { expr {[lindex [dict get $junction $block] 1] - $junction_room - [lindex [dict get $junction $block] 0]} }]
spice::figure pair_junction_margin_v [tcl::mathfunc::min {*}$margins] "VBE(T) - $junction_room V less the largest Vbc, least of vcobuf and outbuf"
spice::figure presc_tail_on_v $least_on_tail "least tail of a conducting prescaler pair, $least_on_tail_at"
spice::figure presc_dip_current_ua [expr {$least_current * 1e6}] "least pair current at a conducting tail dip, $least_current_at"
spice::figure presc_hold_gain $least_loop "least hold-pair R I / 2 VT at its conducting tail dip, $least_loop_at"
spice::figure presc_mod_drop_v $drop "largest drop across the NOR latch's mod switch with mod high"
spice::figure presc_pulse3_ps [expr {$pre_high * 1e12}] "presc high time in divide-by-3 cycles at [expr {$f_presc / 1e9}] GHz"
spice::figure cml2cmos_pulse3_ps [expr {$clk_high * 1e12}] "pre_clk high time in divide-by-3 cycles at [expr {$f_presc / 1e9}] GHz"

# Measure cml2cmos's duty cycle last, since a converter that stops toggling ends the bench
spice::figure cml2cmos_duty_out_pct [duty $output v(pre_clk) $from $span] \
    "pre_clk at [expr {$f_out / 2e9}] GHz into the counter"
spice::figure cml2cmos_duty_pct [duty $prescaler v(pre_clk) $divide_start [expr {$mod_rise - $divide_start}]] \
    "pre_clk at [expr {$f_presc / 2e9}] GHz into the counter"
