# Behavioural stand-ins for the loop's blocks

namespace eval behavioural {
    variable here [file dirname [file normalize [info script]]]
}

# Project root: signoff's ROOT when given, else the tree this file sits in
proc behavioural::root {} {
    variable here
    if {[info exists ::env(ROOT)] && $::env(ROOT) ne ""} { return [file normalize $::env(ROOT)] }
    return [file normalize [file join $here .. ..]]
}

# Smooth step of x over a width w, from 0 to 1, as a B-source expression
proc behavioural::step {x w} {
    return "(0.5+0.5*tanh(($x)/($w)))"
}

# Logic level of a CMOS node as a smooth 0 to 1
proc behavioural::level {node} {
    return [step "V($node,vss)-0.5*V(vdd,vss)" 0.02]
}

# Current into a latch node q: set charges it to 1, clear (which wins) empties it, and the
# capacitor holds it otherwise. Positive feedback is avoided on purpose: with a time step
# of a few latch time constants, the trap-discretised bistable has a spurious root
# between its states, which Newton can reach from a rejected step. The leak sets the
# operating point and lets a held 1 fall by 0.8 % in 8 ns.
proc behavioural::latch {name q setting clearing {tau 4e-12}} {
    set conductance [expr {1e-12 / $tau}]
    return [list \
        "B$name vss $q I=$conductance*((1-($clearing))*($setting)*(1-V($q,vss))-($clearing)*V($q,vss))" \
        "C$name $q vss 1p" \
        "R$name $q vss 1meg"]
}

# Output stage: a normalised node through an RC edge to a CMOS level
proc behavioural::driver {name from to edge {inverted 0}} {
    set tau [expr {[logic::number $edge] / 2.2}]
    set value [expr {$inverted ? "(1-V(${name}_o,vss))" : "V(${name}_o,vss)"}]
    return [list \
        "R${name}_o $from ${name}_o 1k" \
        "C${name}_o ${name}_o vss [expr {$tau / 1e3}]" \
        "B${name}_out $to vss V=V(vdd,vss)*$value"]
}

# refbuf: threshold at vdd/2 and a clean edge
proc behavioural::refbuf {{name refbuf_behav} {edge 30p} {input 30f}} {
    set lines [list ".subckt $name ref_in ref vdd vss" \
        "Cin ref_in vss $input" \
        "Bx x vss V=[level ref_in]"]
    lappend lines {*}[driver ref x ref $edge]
    lappend lines ".ends $name"
    return [join $lines \n]
}

# pfd: two latches set on the rising edges of ref and fb, cleared together after reset_pulse
proc behavioural::pfd {{name pfd_behav} {reset_pulse 150p} {edge 20p} {input 2f}} {
    # The reset latch is set after both outputs have been high for about
    # reset_pulse and is cleared once its RC has fallen to 0.2, so that a
    # reset that starts just past its threshold still completes.
    set tau [expr {[logic::number $reset_pulse] / 0.65}]
    set lines [list ".subckt $name ref fb up upb dn dnb vdd vss" \
        "Cref ref vss $input" \
        "Cfb fb vss $input"]

    # Edge pulses of about 28 ps
    foreach input {ref fb} short {r f} {
        lappend lines "Bx$short x$short vss V=[level $input]"
        lappend lines "Rx$short x$short x${short}d 1k" "Cx$short x${short}d vss 40f"
    }
    set set_up [step "V(xr,vss)*(1-V(xrd,vss))-0.5" 0.05]
    set set_down [step "V(xf,vss)*(1-V(xfd,vss))-0.5" 0.05]

    # Up and down latches
    set clear [step "V(rs,vss)-0.5" 0.05]
    lappend lines {*}[latch up qu $set_up $clear]
    lappend lines {*}[latch down qd $set_down $clear]

    # Reset after both are high
    lappend lines "Bboth both vss V=[step {V(qu,vss)-0.5} 0.05]*[step {V(qd,vss)-0.5} 0.05]"
    lappend lines "Rboth both rd 1k" "Cboth rd vss [expr {$tau / 1e3}]"
    set start [step "V(rd,vss)-0.5" 0.05]
    set stop [step "0.2-V(rd,vss)" 0.05]
    lappend lines {*}[latch reset rs $start $stop]

    lappend lines {*}[driver up qu up $edge] {*}[driver upb qu upb $edge 1]
    lappend lines {*}[driver dn qd dn $edge] {*}[driver dnb qd dnb $edge 1]
    lappend lines ".ends $name"
    return [join $lines \n]
}

# cp: Icp steered by up and down, with a soft compliance of 150 mV at each rail
proc behavioural::cp {{name cp_behav} {icp 240u} {mismatch 0} {output 0.1p}} {
    set icp [logic::number $icp]
    set up [expr {$icp * (1 + $mismatch / 2.0)}]
    set down [expr {$icp * (1 - $mismatch / 2.0)}]
    set source "$up*[level up]*[step {V(vdd,vss)-0.15-V(vctrl,vss)} 0.03]"
    set sink "$down*[level dn]*[step {V(vctrl,vss)-0.15} 0.03]"
    set lines [list ".subckt $name up upb dn dnb ibias cp_en preset vpre vctrl vdd vss" \
        "Rbias ibias vss 15k" \
        "Bpump vss vctrl I=[level cp_en]*($source-$sink)" \
        "Bpreset vctrl vpre I=V(vctrl,vpre)*1e-3*[level preset]" \
        "Cout vctrl vss $output" \
        "Rup up vss 1g" "Rupb upb vss 1g" "Rdn dn vss 1g" "Rdnb dnb vss 1g" "Ren cp_en vss 1g" "Rpreset preset vss 1g" \
        ".ends $name"]
    return [join $lines \n]
}

# lpf: R1 in series with C1, and C2
proc behavioural::lpf {{name lpf_behav} {r1 12k} {c1 36p} {c2 1.8p}} {
    return [join [list ".subckt $name vctrl vss" \
        "R1 vctrl mid $r1" \
        "C1 mid vss $c1" \
        "C2 vctrl vss $c2" \
        ".ends $name"] \n]
}

# dtc: delay from div to fb of delay0 + step times code, on the rising edge
proc behavioural::dtc {{name dtc_behav} {delay0 300p} {step 0.46p} {edge 30p} {input 5f}} {
    # A ramp of 1 V/ns starts at div's threshold and a latch sets fb where it
    # passes delay0 + step code; div low clears both. 12.5 ps of the delay
    # are in the latch and the output edge. The crossing is only as exact as
    # the time step there: run with trtol=1.
    set offset 12.5e-12
    set base [expr {[logic::number $delay0] - $offset}]
    if {$base < 5e-12} { error "delay0 must be at least 18 ps" }
    set step [logic::number $step]
    # The code settles while div is high, long before the next ramp, so a
    # plain weighted sum of the levels serves
    set terms {}
    for {set bit 10} {$bit >= 0} {incr bit -1} {
        lappend terms "[expr {1 << $bit}]*V(code$bit,vss)"
    }
    set lines [list ".subckt $name div code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias fb vdd vss" \
        "Rbias ibias vss 20k" \
        "Cdiv div vss $input" \
        "Bxd xd vss V=[level div]" \
        "Bramp vss ramp I=1e-3*V(xd,vss)-(1-V(xd,vss))*V(ramp,vss)*0.1" \
        "Cramp ramp vss 1p" \
        "Bthreshold threshold vss V=1e9*($base+$step*([join $terms +])/V(vdd,vss))"]
    for {set bit 10} {$bit >= 0} {incr bit -1} { lappend lines "Rcode$bit code$bit vss 1g" }
    lappend lines {*}[latch fb q [step "V(ramp,vss)-V(threshold,vss)" 0.005] "(1-V(xd,vss))"]
    lappend lines {*}[driver fb q fb $edge]
    lappend lines ".ends $name"
    return [join $lines \n]
}

# bias: the plan's currents from the codes, the CML gate voltage from one unit device, and vpre
proc behavioural::bias {{name bias_behav} {vpre 0.6}} {
    set cp_code {}
    set vco_code {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend cp_code "[expr {1 << $bit}]*[level cp_code$bit]"
        lappend vco_code "[expr {1 << $bit}]*[level vco_code$bit]"
    }
    set enable [level en]
    set headroom [step {V(vdd,vss)-0.1-V(ibias_cp,vss)} 0.02]
    set lines [list ".subckt $name cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0 en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd vss" \
        "Bcp vdd ibias_cp I=1.875e-6*([join $cp_code +])*$enable*$headroom" \
        "Bvco ibias_vco vss I=6.25e-6*([join $vco_code +])*$enable*[step {V(ibias_vco,vss)-0.1} 0.02]" \
        "Bvar ibias_var vss I=6.25e-6*$enable*[step {V(ibias_var,vss)-0.1} 0.02]" \
        "Bcml vdd ibias_cml I=50e-6*$enable" \
        "Xcml ibias_cml ibias_cml vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
        "Bdtc vdd ibias_dtc I=160e-6*$enable*[step {V(vdd,vss)-0.1-V(ibias_dtc,vss)} 0.02]" \
        "Bvpre vpre vss V=$vpre*$enable"]
    foreach node {cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0 en} {
        lappend lines "R$node $node vss 1g"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# State file of the divider: count down from N = 2P + S to 1, div high from 16 up
proc behavioural::divider_states {} {
    set path [file join [root] build behavioural divider.state]
    set lines [list "* divider: count, div, p4 .. p0 s1 s0 -> next count"]
    for {set count 1} {$count <= 65} {incr count} {
        set div [expr {$count >= 16 ? "1s" : "0s"}]
        if {$count > 1} {
            lappend lines "$count $div x x x x x x x -> [expr {$count - 1}]"
            continue
        }
        # Load 2P + S; below 16 the counter would never raise div
        for {set word 0} {$word < 128} {incr word} {
            set ratio [expr {max(16, 2 * ($word >> 2) + ($word & 3))}]
            set inputs [join [split [tobinary $word] ""]]
            if {$word == 0} {
                lappend lines "$count $div $inputs -> $ratio"
            } else {
                lappend lines "$inputs -> $ratio"
            }
        }
    }
    # A trailing blank line makes d_state refuse the file
    set text "[join $lines \n]\n"
    if {![file exists $path] || [spice::read_file $path] ne $text} {
        file mkdir [file dirname $path]
        set scratch $path.[pid]
        set channel [open $scratch w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $scratch $path
    }
    return $path
}

proc behavioural::tobinary {value} {
    set digits ""
    for {set bit 6} {$bit >= 0} {incr bit -1} { append digits [expr {($value >> $bit) & 1}] }
    return $digits
}


# Frequency of the tuning table at vctrl, by linear interpolation (extrapolated at the ends)
proc behavioural::table_frequency {table vctrl} {
    set table [lsort -real -index 0 $table]
    set i 0
    while {$i < [llength $table] - 2 && $vctrl > [lindex $table [expr {$i + 1}] 0]} { incr i }
    lassign [lindex $table $i] v0 f0
    lassign [lindex $table [expr {$i + 1}]] v1 f1
    return [expr {$f0 + ($vctrl - $v0) * ($f1 - $f0) / ($v1 - $v0)}]
}

# Control voltage at which the tuning table gives frequency, by bisection over the table's span
proc behavioural::table_vctrl {table frequency} {
    set table [lsort -real -index 0 $table]
    set low [lindex $table 0 0]
    set high [lindex $table end 0]
    set f_low [table_frequency $table $low]
    set f_high [table_frequency $table $high]
    if {($frequency - $f_low) * ($frequency - $f_high) > 0} {
        error "[expr {$frequency / 1e9}] GHz is outside the tuning table"
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {([table_frequency $table $middle] - $frequency) * ($f_high - $f_low) > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Oscillator and dividers: vco, vcobuf, presc, cml2cmos and counter in one
#
# tuning_table is a list of {vctrl frequency} pairs of the band in use.
# initial_phase is the number of oscillator periods from t = 0 to the first
# rising edge of div, at least 1, so the first edge comes at initial_phase
# divided by the frequency at the starting vctrl. Options:
#   -prefix NAME        element and node prefix (osc); the oscillator's own
#                       edges are on the digital node NAME_clk
#   -vdd NODE -vss NODE supplies of the kit inverter on div (vdd, 0)
#   -delay T            oscillator edge to div edge inside the dividers (1p)
#   -edge T             rise and fall of the bridge on div (50p)
#   -cells 0            drive div from the bridge without the kit inverter,
#                       where only a behavioural dtc is attached (1)
proc behavioural::oscillator_divider_lines {vctrl_node p_nodes s_nodes div_node tuning_table initial_phase args} {
    set options [dict merge {-prefix osc -vdd vdd -vss 0 -delay 1p -edge 50p -cells 1} $args]
    dict with options {}
    set prefix ${-prefix}
    if {[llength $p_nodes] != 5 || [llength $s_nodes] != 2} { error "the dividers read 5 p and 2 s nodes" }
    if {[llength $tuning_table] < 2} { error "the tuning table needs at least two points" }
    set table [lsort -real -index 0 $tuning_table]
    if {$initial_phase < 1} { error "initial_phase must be at least one oscillator period" }

    # Start the count and the oscillator's phase so that div rises after
    # initial_phase periods. d_osc rises when its phase passes half a cycle,
    # and at t = 0 when it starts there, so the first edge is kept at least
    # a thousandth of a period after t = 0.
    set count [expr {int(floor($initial_phase)) + 1}]
    if {$count > 65} { error "initial_phase of $initial_phase periods is longer than the longest count" }
    set first [expr {max(0.001, $initial_phase - floor($initial_phase))}]
    set phase [expr {360.0 * (0.5 - $first)}]

    set lines {}
    lappend lines "* Oscillator and dividers: d_osc and a d_state counter, div rises [format %.4f $initial_phase] periods after t = 0"
    lappend lines "A${prefix} $vctrl_node ${prefix}_clk ${prefix}_vco"
    lappend lines "A${prefix}_adc \[[join [concat $p_nodes $s_nodes]]\] \[[join [lmap node [concat $p_nodes $s_nodes] {string cat ${prefix}_d $node}]]\] ${prefix}_adc"
    lappend lines "A${prefix}_count \[[join [lmap node [concat $p_nodes $s_nodes] {string cat ${prefix}_d $node}]]\] ${prefix}_clk NULL \[${prefix}_div\] ${prefix}_counter"

    # dac_bridge makes wrong edges with its levels swapped, so the kit
    # inverter's inversion is undone in the digital domain
    if {${-cells}} {
        lappend lines "A${prefix}_invert ${prefix}_div ${prefix}_divb ${prefix}_invert"
        lappend lines "A${prefix}_dac \[${prefix}_divb\] \[${prefix}_diva\] ${prefix}_dac"
        lappend lines "X${prefix}_inv $div_node ${prefix}_diva ${-vdd} ${-vss} sg13g2_inv_1"
        lappend lines ".model ${prefix}_invert d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15"
    } else {
        lappend lines "A${prefix}_dac \[${prefix}_div\] \[$div_node\] ${prefix}_dac"
    }

    set controls [join [lmap pair $table {lindex $pair 0}]]
    set frequencies [join [lmap pair $table {format %.9e [lindex $pair 1]}]]
    lappend lines ".model ${prefix}_vco d_osc cntl_array=\[$controls\] freq_array=\[$frequencies\] duty_cycle=0.5 init_phase=[format %.6f $phase] rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model ${prefix}_counter d_state clk_delay=${-delay} reset_delay=1e-12 state_file=\"[divider_states]\" reset_state=$count input_load=1e-15 clk_load=1e-15 reset_load=1e-15"
    lappend lines ".model ${prefix}_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p"
    lappend lines ".model ${prefix}_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=${-edge} t_fall=${-edge}"
    return [join $lines \n]
}

# Oscillator and dividers as one oscillator at the divider's output rate
#
# The ratio N = 2P + S is held at each rising edge of div, and d_osc runs at
# f(vctrl) / N, so that one of its cycles is one count and it places time
# points only at div's edges, not at every oscillator edge. This keeps the
# settling run's time points to those of the transistor blocks. The first
# count is held at 2 x 15 + 0, the modulator's ratio out of reset.
# initial_phase is the number of oscillator periods from t = 0 to the rising
# edge of d_osc that ends the first count; div follows it by -delay. The same
# options as oscillator_divider_lines apply, and -delay is the whole delay of
# presc, cml2cmos and counter from the oscillator's edge to div, and -bridge
# the part of it that the bridge and the kit inverter take (half the bridge's
# edge without the cells). -least is the delay of every other XSPICE model in the
# oscillator, 1 ps unless a comparison with an older run needs less. The node NAME_frequency carries the
# oscillator's frequency in GHz and NAME_ratio the ratio held for the count.
proc behavioural::divided_oscillator_lines {vctrl_node p_nodes s_nodes div_node tuning_table initial_phase args} {
    set options [dict merge {-prefix osc -vdd vdd -vss 0 -delay 20p -bridge 16p -edge 50p -cells 1 -first_ratio 30 -least 1e-12} $args]
    dict with options {}
    set prefix ${-prefix}
    if {[llength $p_nodes] != 5 || [llength $s_nodes] != 2} { error "the dividers read 5 p and 2 s nodes" }
    if {[llength $tuning_table] < 2} { error "the tuning table needs at least two points" }
    set table [lsort -real -index 0 $tuning_table]
    set first [expr {$initial_phase / double(${-first_ratio})}]
    if {$first <= 0 || $first >= 0.5} { error "the first div edge must come within half the first count" }

    # Refuse a first edge in the first eighth of the count. d_osc posts a
    # transition that is due within the last quarter of its half period at once,
    # and at the operating point that drops its delay, so div would start high.
    if {$first <= 0.125} { error "the first div edge at [format %.3f $first] of the first count would be taken at the operating point: it must come after an eighth of the count" }
    set phase [expr {360.0 * (0.5 - $first)}]

    # Hold the ratio's bits at each div edge, starting from the first count's
    set nodes [concat $p_nodes $s_nodes]
    set start [lmap k {6 5 4 3 2 1 0} { expr {((${-first_ratio} >> 1 << 2 | (${-first_ratio} & 1)) >> $k) & 1} }]
    set lines {}
    lappend lines "* Oscillator and dividers: d_osc at f(vctrl) / (2P + S), div rises [format %.4f $initial_phase] periods after t = 0"
    lappend lines "A${prefix}_adc \[[join $nodes]\] \[[join [lmap node $nodes {string cat ${prefix}_d $node}]]\] ${prefix}_adc"
    set terms {}
    foreach node $nodes bit $start weight {32 16 8 4 2 2 1} {
        lappend lines "A${prefix}_hold_$node ${prefix}_d$node ${prefix}_div NULL NULL ${prefix}_h$node NULL ${prefix}_hold$bit"
        lappend lines "A${prefix}_level_$node \[${prefix}_h$node\] \[${prefix}_a$node\] ${prefix}_level"
        lappend terms "$weight*V(${prefix}_a$node)"
    }
    set pwl [join [lmap pair $table { format "%.6g,%.9e" [lindex $pair 0] [expr {[lindex $pair 1] / 1e9}] }] ,]
    lappend lines "B${prefix}_frequency ${prefix}_frequency 0 V=pwl(V($vctrl_node),$pwl)"
    lappend lines "B${prefix}_ratio ${prefix}_ratio 0 V=[join $terms +]"
    lappend lines "B${prefix}_rate ${prefix}_rate 0 V=V(${prefix}_frequency)/V(${prefix}_ratio)"
    lappend lines "A${prefix} ${prefix}_rate ${prefix}_div ${prefix}_osc"

    # Delay div by the dividers' own delay less what the bridge and the kit
    # inverter add, and undo the inverter's inversion in the digital domain.
    # d_osc's own delay does not reach div: with 1 ps on d_osc and 1 ps less on
    # the inverter, fb came 1.0 ps early, so the inverter takes the whole remainder.
    set outer [expr {${-cells} ? [logic::number ${-bridge}] : [logic::number ${-edge}] / 2.0}]
    set least [logic::number ${-least}]
    set inner [expr {[logic::number ${-delay}] - $outer}]
    if {$inner < 1e-12} { error "the divider delay must exceed the bridge's [expr {$outer * 1e12}] ps by 2 ps" }
    if {${-cells}} {
        lappend lines "A${prefix}_invert ${prefix}_div ${prefix}_divb ${prefix}_invert"
        lappend lines "A${prefix}_dac \[${prefix}_divb\] \[${prefix}_diva\] ${prefix}_dac"
        lappend lines "X${prefix}_inv $div_node ${prefix}_diva ${-vdd} ${-vss} sg13g2_inv_1"
        lappend lines ".model ${prefix}_invert d_inverter rise_delay=$inner fall_delay=$inner input_load=1e-15"
    } else {
        lappend lines "A${prefix}_delay ${prefix}_div ${prefix}_divd ${prefix}_buffer"
        lappend lines "A${prefix}_dac \[${prefix}_divd\] \[$div_node\] ${prefix}_dac"
        lappend lines ".model ${prefix}_buffer d_buffer rise_delay=$inner fall_delay=$inner input_load=1e-15"
    }

    # Keep every XSPICE delay at 1 ps or more: a delay of 1 fs sets breakpoints
    # that restart the analog step from its smallest value
    lappend lines ".model ${prefix}_osc d_osc cntl_array=\[0 1\] freq_array=\[0 1e9\] duty_cycle=0.5 init_phase=[format %.6f $phase] rise_delay=$least fall_delay=$least"
    lappend lines ".model ${prefix}_hold0 d_dff clk_delay=$least set_delay=$least reset_delay=$least ic=0 data_load=1e-15 clk_load=1e-15"
    lappend lines ".model ${prefix}_hold1 d_dff clk_delay=$least set_delay=$least reset_delay=$least ic=1 data_load=1e-15 clk_load=1e-15"
    lappend lines ".model ${prefix}_level dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=$least t_fall=$least"
    lappend lines ".model ${prefix}_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=$least fall_delay=$least"
    lappend lines ".model ${prefix}_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=${-edge} t_fall=${-edge}"
    return [join $lines \n]
}
