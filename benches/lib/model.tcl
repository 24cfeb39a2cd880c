# Block measurements for the phase-domain model

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable reference 125e6
    variable ratios {30.0 30.25 30.5 30.75 31.0 31.25 31.5}
    variable controls {0.35 0.475 0.6 0.725 0.85}
    variable centre 0.6
    variable cp_code 16

    # Settling time of each tuning point
    # Each varactor gate sits on its tap through 10 kohm and about 1 pF, and the
    # swing moves its mean when a point starts. A point read 12 ns after the kick
    # lies within 0.16 MHz of its frequency after 400 ns at slow and cold, where
    # one read at once lay up to 0.6 MHz off.
    variable settle 12e-9

    # Charge kicks for the impulse sensitivity: kicks, whole cycles between them,
    # cycles of phase that they sweep, charge, width of each triangle, the tank's
    # start-up before the first, and the bias points of the cycle for .noise
    # The kicks sweep one and a half cycles of phase, so that a period 0.3 % off
    # the tuning run's still leaves every phase of the cycle kicked.
    variable kicks 20
    variable kick_spacing 3
    variable kick_sweep 1.5
    variable kick_charge 5e-15
    variable kick_width 4e-12
    variable kick_start 3e-9
    variable isf_step 2e-12
    variable noise_phases 16

    # Offsets of the noise tables, five a decade from 10 kHz to 100 MHz
    variable noise_points 5
    variable noise_start 10e3
    variable noise_stop 100e6

    # Supply ripple on the oscillator and its loads
    variable ripple 0.01
    variable ripple_hz 10e6
    # The window starts 30 ns after the kick, as in the vcobuf bench, because the
    # tank's swing and bias are still settling before then at the slow corner
    variable ripple_settle 30e-9
    variable ripple_step 5e-12

    # DTC code of the pushing run. The table's run takes it first after the warmup, as
    # the pushing run does, so that both reach it from the same code. Code 0 pushes most.
    variable dtc_push_code 0

    # Pump codes of the logic's per-band table at the reset base, and how far
    # the current may leave the straight line through code 16 there
    variable pump_table_codes {15}
    variable pump_linearity 0.02
    variable dtc_push_offset -0.01

    # DTC noise: div held high and the ramp held at the comparator's trip through a small
    # resistance, which carries the ramp current and its noise; the sweep of the integration
    variable dtc_hold_ohm 10
    # The ramp current's noise is read with the ramp held this far above the trip, where it
    # runs with the comparator off. Held at the trip, the comparator's output noise came back
    # through its input's gate-drain capacitance and was counted a second time as ramp current
    # (3.9 against 1.4 ps at hot).
    variable dtc_ramp_above 0.15
    variable dtc_noise_points 10
    variable dtc_noise_start 10e3
    variable dtc_noise_stop 100e9

    # Tail pushing: a current led into the centre tap from each drive level through a
    # resistor, and the window of the frequency after the start
    # The gain settles slowly: at typ it read 3.6 MHz/mA over 6 to 12 ns, 2.8 over 24 to 30 ns
    # and 2.7 from 36 ns on, so the window over 24 to 36 ns leans a few percent high.
    variable tail_push_ohm 10e3
    variable tail_push_drives {-1.1 2.9}
    variable tail_push_settle 24e-9
    variable tail_push_stop 36e-9
    variable tail_push_step 5e-12
    # Instance paths of the tail source, its gate filter, its mirror and the bias block
    variable tail_devices {xvco.xmt. xvco.xmd. xvco.xmen. xvco.xrf. xbias.}

    # CPU seconds of each ngspice run, by run name
    variable cpu
    array set cpu {}
}

# CPU seconds of the children that this process has waited for so far
# /proc counts in clock ticks, which Linux reports at 100 a second to user space.
proc model::children_cpu {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# CPU seconds of this process itself
proc model::own_cpu {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
}

# Run a blocking script and book the CPU of the runs that it waits for under name
proc model::timed {name script} {
    variable cpu
    set before [children_cpu]
    set result [uplevel 1 $script]
    set cpu($name) [expr {[children_cpu] - $before}]
    puts stderr [format "bench: %s took %.1f s of CPU" $name $cpu($name)]
    return $result
}

# Finish a deck started with spice::start, booking its CPU
proc model::finish {handle} {
    return [timed [lindex $handle 0] { spice::finish $handle }]
}

# Stop started decks after a failure, then raise the failure
proc model::abandon {handles message} {
    foreach handle $handles {
        catch {exec kill {*}[pid [lindex $handle 1]]}
        catch {close [lindex $handle 1]}
    }
    error $message
}

# Vectors of an ASCII raw file as a dict name -> list of values
# A name that appears twice (a device with two flicker generators) gets #2, #3 ...
proc model::read_raw {path {plot ""}} {
    set text [spice::read_file $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        error "$path is not an ASCII raw file"
    }
    if {$plot ne "" && ![regexp -line "^Plotname: $plot\\s*\$" $text]} { error "$path does not hold the plot '$plot'" }
    set start [string first "\nVariables:" $text]
    set values_at [string first "\nValues:" $text]
    if {$start < 0 || $values_at < 0} { error "$path lacks its variables or values" }
    set names {}
    foreach line [lrange [split [string range $text $start $values_at] \n] 2 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} continue
        set name [lindex $words 1]
        set base $name
        for {set k 2} {$name in $names} {incr k} { set name "$base#$k" }
        lappend names $name
    }
    if {[llength $names] != $count} { error "$path names [llength $names] variables, not $count" }
    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values_at + 8}] end]]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "$path holds [llength $numbers] numbers, not [expr {$points * ($count + 1)}]"
    }
    set result [dict create]
    foreach name $names { dict set result $name {} }
    for {set p 0} {$p < $points} {incr p} {
        set row [lrange $numbers [expr {$p * ($count + 1) + 1}] [expr {($p + 1) * ($count + 1) - 1}]]
        foreach name $names value $row {
            set value [lindex [split $value ,] 0]
            if {![string is double -strict $value]} { error "$path: '$value' of $name is not a number" }
            dict lappend result $name $value
        }
    }
    return $result
}

# Control lines that make the spectral plot of the last .noise sweep the current one
# A sweep leaves its integrated plot current, and plot names follow a counter
# shared by every analysis, so the plot before the last is found by walking the list.
proc model::spectral_plot {} {
    return "set before = none\nset last = none\nforeach name \$plots\n  set before = \$last\n  set last = \$name\nend\nsetplot \$before\n"
}

# Tuning

# Frequency of each channel of the sweep, as a list of {ratio frequency}
proc model::targets {} {
    variable ratios
    variable reference
    return [lmap ratio $ratios { list $ratio [expr {$ratio * $reference}] }]
}

# Band of each target that band search keeps: the nearest at the centre voltage
# centre: dict band -> frequency at the centre. A band whose neighbours are not
# both in centre is returned with the neighbour missing, so the caller measures it.
proc model::nearest_bands {centre targets} {
    set chosen {}
    set missing {}
    foreach target $targets {
        set best ""
        dict for {band f} $centre {
            set miss [expr {abs($f - $target)}]
            if {$best eq "" || $miss < $best_miss} { set best $band; set best_miss $miss }
        }
        lappend chosen $best
        foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
            if {$neighbour >= 0 && $neighbour <= 31 && ![dict exists $centre $neighbour] && $neighbour ni $missing} {
                lappend missing $neighbour
            }
        }
    }
    return [list $chosen $missing]
}

# Control voltage and gain for a target from a band's points, a list of {vctrl frequency}
# The parabola through the three points nearest the solution gives both, so
# the gain is the local slope there.
proc model::solve_control {points target} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 3} { error "a band needs three tuning points, not [llength $points]" }
    set vctrl [lindex $points [expr {[llength $points] / 2}] 0]
    for {set k 0} {$k < 30} {incr k} {
        set order [lsort -real -index 1 [lmap point $points { list $point [expr {abs([lindex $point 0] - $vctrl)}] }]]
        set near [lsort -real -index 0 [lmap pair [lrange $order 0 2] { lindex $pair 0 }]]
        set f [vco::parabola $near $vctrl]
        set slope [expr {([vco::parabola $near [expr {$vctrl + 1e-3}]] - [vco::parabola $near [expr {$vctrl - 1e-3}]]) / 2e-3}]
        if {!($slope > 0)} { error "the oscillator gain is not positive near vctrl [format %.3f $vctrl] V" }
        set next [expr {$vctrl + ($target - $f) / $slope}]
        set next [expr {min(1.2, max(0.0, $next))}]
        if {abs($next - $vctrl) < 1e-7} { set vctrl $next; break }
        set vctrl $next
    }
    if {abs([vco::parabola $near $vctrl] - $target) > 1e3} {
        error [format "no control voltage gives %.6g Hz in the band" $target]
    }
    return [list $vctrl $slope]
}

# Band, control voltage and gain of every channel and share edge, and the tuning points of the bands used
# Returns a dict: channels and edges (lists of dicts nf f_hz band vctrl_v
# kvco_hz_per_v, edges with kind top or bottom too), centre (band -> frequency
# at the centre voltage) and curves (band -> list of {vctrl frequency}). The
# edges are the channels at the top and bottom of each band's share across the
# range, where band search leaves the lock point furthest from the centre.
proc model::tuning {} {
    variable controls
    variable centre
    variable settle
    variable reference
    set targets [targets]
    set frequencies [lmap pair $targets { lindex $pair 1 }]
    set low [tcl::mathfunc::min {*}$frequencies]
    set high [tcl::mathfunc::max {*}$frequencies]

    # Measure three anchors across the bank at the centre, read at once for a guess
    # The end bands are left out because the channels never use them, and a band
    # whose tank does not start fails the whole session. The low bands can stop
    # at the slow corner, so the lowest anchor is band 16 and a channel below
    # it is guessed beyond the anchors.
    set anchors {16 22 28}
    set vco::settle 0.5e-9
    set measured [timed model_tune_anchors { vco::frequencies [lmap band $anchors { list $band $centre }] model_tune_anchors }]
    set vco::settle $settle
    set guide [dict create]
    foreach band $anchors { dict set guide $band [dict get $measured $band,$centre] }

    # Guess each channel's band from 1/f^2, which grows about linearly as bank capacitance
    # switches in, between the two anchors around the target
    set wanted {}
    foreach target $frequencies {
        lassign $anchors first last
        if {$target > [dict get $guide $last]} { lassign [lrange $anchors 1 2] first last }
        set a [expr {1.0 / [dict get $guide $first]**2}]
        set b [expr {1.0 / [dict get $guide $last]**2}]
        set guess [expr {$first + ($last - $first) * ($a - 1.0 / $target**2) / ($a - $b)}]
        set guess [expr {min(31, max(0, int(round($guess))))}]
        foreach band [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
            if {$band >= 0 && $band <= 31 && $band ni $wanted} { lappend wanted $band }
        }
    }

    # Measure the bands at the centre until every band across the range has both neighbours
    set at_centre [dict create]
    for {set round 0} {[llength $wanted] && $round < 6} {incr round} {
        set pairs [lmap band [lsort -integer $wanted] { list $band $centre }]
        set measured [timed model_tune_centre$round { vco::frequencies $pairs model_tune_centre$round }]
        foreach band $wanted { dict set at_centre $band [dict get $measured $band,$centre] }
        lassign [nearest_bands $at_centre $frequencies] chosen wanted
        foreach band [temphold::missing_bands $at_centre $low $high] {
            if {$band ni $wanted} { lappend wanted $band }
        }
    }
    if {[llength $wanted]} { error "band search did not settle on bands with measured neighbours" }
    puts stderr "bench: channels fall in bands [join $chosen { }]"

    # Take the share edges inside the range
    set edges [lmap point [temphold::share_points $at_centre $low $high] {
        if {[dict get $point kind] eq "end"} continue
        set point
    }]

    # Measure each band in use at the window's ends and midway to each side where its points lie
    set bands [lsort -integer -unique [concat $chosen [lmap point $edges { dict get $point band }]]]
    set sides [dict create]
    foreach target $frequencies band $chosen { dict lappend sides $band $target }
    foreach point $edges { dict lappend sides [dict get $point band] [dict get $point f_hz] }
    set pairs {}
    foreach band $bands {
        set points [list [lindex $controls 0] [lindex $controls end]]
        foreach target [dict get $sides $band] {
            set side [expr {$target < [dict get $at_centre $band] ? [lindex $controls 1] : [lindex $controls end-1]}]
            if {$side ni $points} { lappend points $side }
        }
        foreach vctrl [lsort -real $points] { lappend pairs [list $band $vctrl] }
    }
    set measured [timed model_tune_bands { vco::frequencies $pairs model_tune_bands }]
    set curves [dict create]
    foreach pair $pairs {
        lassign $pair band vctrl
        dict lappend curves $band [list $vctrl [dict get $measured $band,$vctrl]]
    }
    foreach band $bands {
        dict lappend curves $band [list $centre [dict get $at_centre $band]]
        dict set curves $band [lsort -real -index 0 [dict get $curves $band]]
    }

    # Solve each channel and each edge
    set channels {}
    foreach pair $targets band $chosen {
        lassign $pair ratio target
        lappend channels [solved [dict get $curves $band] $ratio $target $band "N.f $ratio"]
    }
    set solved_edges {}
    foreach point $edges {
        dict with point {}
        set ratio [format %.6f [expr {$f_hz / $reference}]]
        lappend solved_edges [dict merge [solved [dict get $curves $band] $ratio $f_hz $band "$kind of band $band" 0] [dict create kind $kind]]
    }
    return [dict create channels $channels edges $solved_edges centre $at_centre curves $curves]
}

# One operating point solved on its band's curve, as a dict nf f_hz band vctrl_v kvco_hz_per_v
proc model::solved {curve ratio target band label {strict 1}} {
    lassign [solve_control $curve $target] vctrl kvco
    if {$strict && ($vctrl < 0.35 || $vctrl > 0.85)} {
        error [format "%s (%.5f GHz) needs vctrl %.3f V in band %d, outside 0.35 to 0.85 V" $label [expr {$target / 1e9}] $vctrl $band]
    }
    puts stderr [format "bench: %-16s %.5f GHz, band %2d, vctrl %.4f V, gain %.1f MHz/V" \
        $label [expr {$target / 1e9}] $band $vctrl [expr {$kvco / 1e6}]]
    return [dict create nf $ratio f_hz $target band $band vctrl_v $vctrl kvco_hz_per_v $kvco]
}

# Pump

# Bias block at a pump code and the tank code of a band, each bit from its own source, and its other outputs loaded
proc model::bias_lines {code {band 0}} {
    set tank_code [vco::code $band]
    set lines "Vhigh high 0 {vdd}\n"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        append lines "Vcode$bit code${bit}_drive 0 $level\nRcode$bit code${bit}_drive cp_code$bit 1k\n"
        append lines "Rvcode$bit [expr {($tank_code >> $bit) & 1 ? "high" : 0}] vco_code$bit 1k\n"
    }
    append lines {Ren high en 1k
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias
* the oscillator's and the DTC's bias inputs
XMvco_rx ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=96u l=2u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
XMvar_rx ibias_var ibias_var vdd vdd sg13_lv_pmos w=6u l=2u ng=2 as=1.28p ad=0.71p ps=8.88u pd=4.38u
XMdtc_rx ibias_dtc ibias_dtc 0 0 sg13_lv_nmos w=11.2u l=0.35u ng=8 ad=1.904p as=2.142p pd=16.64u ps=17.83u
Xwire_cml ibias_cml 0 cparasitic c=20f
}
    return $lines
}

# Deck of the pump with vctrl held at the centre: currents at the code and the code
# above, and the output current noise with both pairs on and with both off
proc model::pump_deck {} {
    variable cp_code
    variable pump_table_codes
    variable centre
    variable noise_points
    variable noise_start
    variable noise_stop
    set vdd [spice::vdd]
    set dir [spice::dir]
    set body "Vdd vdd 0 {vdd}\n[bias_lines $cp_code]\n"
    append body "Rcp_en high cp_en 1k\nRpreset 0 preset 1k\n"
    foreach name {up upb dn dnb} level {0 {{vdd}} 0 {{vdd}}} {
        append body "V$name ${name}_drive 0 $level\nR$name ${name}_drive $name 1k\n"
    }
    append body "Xcp up upb dn dnb ibias_cp cp_en preset vpre vctrl vdd 0 cp\n"
    append body "* the held vctrl and a sense of its current for .noise\n"
    append body "Vhold vctrl 0 $centre\nHsense sense 0 Vhold 1\nVinput input 0 dc 0 ac 1\nRinput input 0 1k\n"
    append body ".control\nset filetype=ascii\n"
    set above [expr {$cp_code + 1}]
    set rows [list up_code 1 0 $cp_code dn_code 0 1 $cp_code up_above 1 0 $above dn_above 0 1 $above]
    foreach code $pump_table_codes { lappend rows up_at_$code 1 0 $code dn_at_$code 0 1 $code }
    foreach {name up dn code} $rows {
        append body "alter vup dc = [expr {$up ? $vdd : 0}]\nalter vupb dc = [expr {$up ? 0 : $vdd}]\n"
        append body "alter vdn dc = [expr {$dn ? $vdd : 0}]\nalter vdnb dc = [expr {$dn ? 0 : $vdd}]\n"
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            append body "alter vcode$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append body "op\nlet $name = i(vhold)\nprint $name\n"
    }
    foreach {name on} {pump_on 1 pump_off 0} {
        foreach source {vup vdn} { append body "alter $source dc = [expr {$on ? $vdd : 0}]\n" }
        foreach source {vupb vdnb} { append body "alter $source dc = [expr {$on ? 0 : $vdd}]\n" }
        append body "noise v(sense) vinput dec $noise_points $noise_start $noise_stop 1\n"
        append body "[spectral_plot]write $dir/$name.raw\n"
    }
    append body ".endc\n"
    return $body
}

# Current, step and noise of the pump from the log of pump_deck and its tables
# Up and down currents at the code, their mean and the step to the next code,
# from a pump deck's log
proc model::pump_currents {log} {
    variable cp_code
    set up [spice::value $log up_code]
    set down [expr {-[spice::value $log dn_code]}]
    set up_above [spice::value $log up_above]
    set down_above [expr {-[spice::value $log dn_above]}]
    if {$up <= 0 || $down <= 0} { error "the pump sources [format %.3g $up] A up and [format %.3g $down] A down" }
    set icp [expr {($up + $down) / 2.0}]
    set step [expr {($up_above + $down_above) / 2.0 - $icp}]
    if {$step <= 0} { error "the pump current does not rise from code $cp_code to the next" }
    return [dict create icp_a $icp icp_up_a $up icp_dn_a $down icp_step_a $step]
}

# White and flicker parts (A^2/Hz) of a .noise table's output density: the flicker part
# sums every flicker generator in power, the white part is the rest
proc model::noise_parts {table} {
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $table $name]} { error "the noise table has no $name column" }
    }
    set frequencies [dict get $table frequency]
    set count [llength $frequencies]
    set flicker [lrepeat $count 0.0]
    set generators 0
    dict for {name values} $table {
        if {![string match *flicker* $name] && ![string match *1overf* $name]} continue
        if {[llength $values] != $count} { error "$name has [llength $values] points, not $count" }
        incr generators
        set index 0
        foreach value $values {
            lset flicker $index [expr {[lindex $flicker $index] + $value * $value}]
            incr index
        }
    }
    if {!$generators} { error "the noise table holds no flicker generator" }
    set total [lmap value [dict get $table onoise_spectrum] { expr {$value * $value} }]
    if {[llength $total] != $count} { error "the noise table's output has [llength $total] points, not $count" }
    return [dict create f_hz $frequencies white [lmap a $total b $flicker { expr {max(0.0, $a - $b)} }] flicker $flicker]
}

# Density of a current that flows for a fraction of each reference period: its white part
# scales with the fraction, and its flicker, slow against the period and switched on for the
# fraction of each, with the square of the fraction
proc model::switched_density {white flicker fraction} {
    measure::numbers "the fraction" [list $fraction]
    if {$fraction < 0 || $fraction > 1} { error "the fraction $fraction of the period is not within 0 to 1" }
    if {[llength $white] != [llength $flicker]} { error "the white and flicker parts differ in length" }
    return [lmap a $white b $flicker { expr {$a * $fraction + $b * $fraction * $fraction} }]
}

# on_fraction is the share of the reference period while both pairs are on.
proc model::pump_results {log on_fraction} {
    variable cp_code
    set dir [spice::dir]
    if {![regexp {Using SPARSE} $log] || [regexp {Using KLU} $log]} { error "the pump's .noise did not run on the sparse solver" }
    set currents [pump_currents $log]
    set icp [dict get $currents icp_a]
    set icp_up [dict get $currents icp_up_a]
    set icp_dn [dict get $currents icp_dn_a]
    set step [dict get $currents icp_step_a]

    # Check the straight line that the model takes through the per-band codes
    variable pump_table_codes
    variable pump_linearity
    set worst 0.0
    foreach code $pump_table_codes {
        set measured [expr {([spice::value $log up_at_$code] - [spice::value $log dn_at_$code]) / 2.0}]
        set line [expr {$icp + ($code - $cp_code) * $step}]
        set worst [expr {max($worst, abs($measured / $line - 1.0))}]
    }
    puts stderr [format "bench: pump current within %.2f %% of the line over codes %s" [expr {100 * $worst}] $pump_table_codes]
    if {$worst > $pump_linearity} {
        error [format "the pump current departs %.1f %% from the line through code %d over codes %s" [expr {100 * $worst}] $cp_code $pump_table_codes]
    }
    if {$on_fraction <= 0 || $on_fraction >= 0.5} { error "the on-time fraction $on_fraction is not a reset pulse" }
    set on [noise_parts [read_raw $dir/pump_on.raw "Noise Spectral Density Curves"]]
    set off [noise_parts [read_raw $dir/pump_off.raw "Noise Spectral Density Curves"]]
    set frequencies [dict get $on f_hz]
    if {$frequencies ne [dict get $off f_hz]} { error "the pump's two noise tables have different frequencies" }
    set density [lmap a [switched_density [dict get $on white] [dict get $on flicker] $on_fraction] \
        b [switched_density [dict get $off white] [dict get $off flicker] [expr {1.0 - $on_fraction}]] { expr {$a + $b} }]
    set flat [lmap a [dict get $on white] b [dict get $on flicker] c [dict get $off white] d [dict get $off flicker] {
        expr {($a + $b) * $on_fraction + ($c + $d) * (1.0 - $on_fraction)}
    }]
    puts stderr [format "bench: pump noise %.3g A^2/Hz at %.0f kHz and %.3g at %.0f MHz with the flicker weighted by the on-fraction %.4f squared (%.3g and %.3g by the on-fraction)" \
        [lindex $density 0] [expr {[lindex $frequencies 0] / 1e3}] [lindex $density end] [expr {[lindex $frequencies end] / 1e6}] \
        $on_fraction [lindex $flat 0] [lindex $flat end]]
    puts stderr [format "bench: pump %.2f uA up, %.2f uA down at code %d, step %.2f uA" \
        [expr {$icp_up * 1e6}] [expr {$icp_dn * 1e6}] $cp_code [expr {$step * 1e6}]]
    return [dict create icp_a $icp icp_up_a $icp_up icp_dn_a $icp_dn icp_step_a $step f_hz $frequencies a2_per_hz $density]
}

# Reference path: refbuf into the detector with both inputs on ref, and the pump
# as the detector's load. Both pulses then start together, as they do in lock.
proc model::edges_deck {} {
    variable cp_code
    set dir [spice::dir]
    set body "Vdd vdd 0 {vdd}\n[bias_lines $cp_code]\nRcp_en high cp_en 1k\nRpreset 0 preset 1k\n"
    append body {
* reference, 125 MHz from 50 ohm with 100 ps edges
Vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
Rref ref_source ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Xpfd ref ref up upb dn dnb vdd 0 pfd
Xwire_ref ref 0 cparasitic c=10f
Xcp up upb dn dnb ibias_cp cp_en preset vpre vctrl vdd 0 cp
Xlpf vctrl 0 lpf
.ic v(vctrl)=0.6 v(xlpf.mid)=0.6
.option method=trap
.save v(ref_in) v(ref) v(up) v(dn)
.tran 5p 18n 0 10p
.control
run
}
    append body "wrdata $dir/edges.txt v(ref_in) v(ref) v(up) v(dn)\n.endc\n"
    return $body
}

# refbuf's delay and the time both pump pairs are on, from the last two reference cycles
proc model::edges_results {} {
    variable reference
    set half [expr {[spice::vdd] / 2.0}]
    lassign [spice::read_table [file join [spice::dir] edges.txt]] times ref_in ref up dn
    set inputs [lrange [measure::crossings $times $ref_in $half rise] end-1 end]
    set outputs [measure::crossings $times $ref $half rise]
    set delays [measure::edge_delays $inputs $outputs 1e-9]
    if {[llength $delays] != 2} { error "refbuf gave [llength $delays] of its last two edges" }
    set refbuf [expr {([lindex $delays 0 1] + [lindex $delays 1 1]) / 2.0}]
    set overlaps [pfdcp::overlaps [measure::crossings $times $up $half rise] [measure::crossings $times $up $half fall] \
        [measure::crossings $times $dn $half rise] [measure::crossings $times $dn $half fall]]
    if {[llength $overlaps] < 2} { error "the detector gave fewer than two reset pulses" }
    set on_time [measure::mean [lrange $overlaps end-1 end]]
    puts stderr [format "bench: refbuf delay %.1f ps, both pump pairs on for %.1f ps a cycle" [expr {$refbuf * 1e12}] [expr {$on_time * 1e12}]]
    return [dict create refbuf_delay_s $refbuf on_time_s $on_time on_fraction [expr {$on_time * $reference}]]
}

# Filter

# Filter alone, and the filter with the pump's output and the oscillator's control input,
# each driven by 1 V of AC on vctrl
proc model::filter_deck {frequency} {
    variable cp_code
    variable centre
    set body "Vdd vdd 0 {vdd}\n[bias_lines $cp_code 0]\nRcp_en high cp_en 1k\nRpreset 0 preset 1k\n"
    append body "Vac vctrl 0 dc $centre ac 1\nXlpf vctrl 0 lpf\n"
    append body "Vac_loaded loaded 0 dc $centre ac 1\nXlpf_loaded loaded 0 lpf\n"
    append body {
* pump off, both sources steered to the dummy node
Vsw_low sw_low 0 0
Vsw_high sw_high 0 {vdd}
Xcp sw_low sw_high sw_low sw_high ibias_cp cp_en preset vpre loaded vdd 0 cp
Xvco loaded 0 0 0 0 0 ibias_vco ibias_var vco_en outp outn vdd 0 vco
Rvco_en high vco_en 1k
.control
}
    append body "ac lin 1 $frequency $frequency\n"
    foreach {name source node} {plain vac xlpf.mid loaded vac_loaded xlpf_loaded.mid} {
        append body "let ${name}_ir = real(-i($source))\nlet ${name}_ii = imag(-i($source))\n"
        append body "let ${name}_mr = real(v($node))\nlet ${name}_mi = imag(v($node))\n"
        append body "print ${name}_ir ${name}_ii ${name}_mr ${name}_mi\n"
    }
    append body ".endc\n"
    return $body
}

# R1, C1 and C2 from the current into vctrl and the voltage at the R1-C1 node, both per
# volt on vctrl at omega: I = j w C1 vm + j w C2 and 1 - vm = R1 j w C1 vm
proc model::filter_values {omega current_re current_im mid_re mid_im} {
    measure::numbers "the filter's response" [list $omega $current_re $current_im $mid_re $mid_im] 5
    if {$omega <= 0 || $mid_im == 0} { error "the filter's response does not resolve C1" }
    set c1 [expr {-$current_re / ($omega * $mid_im)}]
    set c2 [expr {$current_im / $omega - $c1 * $mid_re}]
    # (1 - vm) / (j w C1 vm), real part
    set a_re [expr {1.0 - $mid_re}]
    set a_im [expr {-$mid_im}]
    set b_re [expr {-$omega * $c1 * $mid_im}]
    set b_im [expr {$omega * $c1 * $mid_re}]
    set r1 [expr {($a_re * $b_re + $a_im * $b_im) / ($b_re * $b_re + $b_im * $b_im)}]
    if {$c1 <= 0 || $c2 <= 0 || $r1 <= 0} { error "the filter fit gives R1 $r1, C1 $c1, C2 $c2" }
    return [list $r1 $c1 $c2]
}

proc model::filter_results {log frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set result [dict create]
    foreach name {plain loaded} {
        set values [lmap part {ir ii mr mi} { spice::value $log ${name}_$part }]
        dict set result $name [filter_values $omega {*}$values]
    }
    lassign [dict get $result plain] r1 c1 c2
    lassign [dict get $result loaded] - - c2_loaded
    puts stderr [format "bench: R1 %.3f kohm, C1 %.3f pF, C2 %.3f pF alone and %.3f pF with the pump and oscillator" \
        [expr {$r1 / 1e3}] [expr {$c1 * 1e12}] [expr {$c2 * 1e12}] [expr {$c2_loaded * 1e12}]]
    return [dict create r1_ohm $r1 c1_f $c1 c2_f $c2_loaded c2_filter_f $c2]
}

# Oscillator noise

# Oscillator and vcobuf with its bias, for the kicks and the noise points
# presc and outbuf hang on vcobuf's outputs, not on the tank, so their input wires
# stand in for them here; the full deck costs half as much again per time point.
proc model::tank_lines {band vctrl} {
    set lines [vco::deck_lines $band $vctrl]
    foreach pattern {{(?n)^Xpresc .*$} {(?n)^Xoutbuf .*$}} {
        if {[regsub -- $pattern $lines {} lines] != 1} { error "the oscillator's deck lines hold no line matching $pattern" }
    }
    regsub -all -- {(?n)^(Xwire_pre|Xcml2cmos |Cload ).*$} $lines {} lines
    append lines "\nXwire_osc_p osc_p 0 cparasitic c=30f\nXwire_osc_n osc_n 0 cparasitic c=30f\n"
    return $lines
}

# Base nodes of the tank's cross-coupled pair that are not the tank's own ends
proc model::tank_bases {} {
    set text "\n[spice::read_file [spice::env NETLIST]]"
    if {![regexp -nocase -- {\n\.subckt[ \t]+?vco[ \t](.*?)\n\.ends} $text -> body]} { error "the netlist holds no .subckt vco" }
    set bases {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 5 && [string match -nocase x* [lindex $words 0]] && [lsearch -nocase $words npn13G2] >= 0
            && [lindex $words 1] in {outp outn}} {
            set base [lindex $words 2]
            if {$base ni {outp outn} && "xvco.$base" ni $bases} { lappend bases xvco.$base }
        }
    }
    return $bases
}

# Base of the pair's device on each tank end, as a dict of tank end to base node
proc model::pair_bases {} {
    set text "\n[spice::read_file [spice::env NETLIST]]"
    if {![regexp -nocase -- {\n\.subckt[ \t]+?vco[ \t](.*?)\n\.ends} $text -> body]} { error "the netlist holds no .subckt vco" }
    set bases [dict create]
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 5 && [string match -nocase x* [lindex $words 0]] && [lsearch -nocase $words npn13G2] >= 0
            && [lindex $words 1] in {outp outn} && ![dict exists $bases [lindex $words 1]]} {
            dict set bases [lindex $words 1] xvco.[lindex $words 2]
        }
    }
    if {[dict size $bases] != 2} { error "the oscillator's pair has no device on each tank end" }
    return $bases
}

# Node of the oscillator that sets the varactors' bias: the terminal of a varactor (an
# rfmode=1 device) that is neither tank end
proc model::tuning_node {} {
    set text "\n[spice::read_file [spice::env NETLIST]]"
    if {![regexp -nocase -- {\n\.subckt[ \t]+?vco[ \t](.*?)\n\.ends} $text -> body]} { error "the netlist holds no .subckt vco" }
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lsearch -nocase $words rfmode=1] >= 0} {
            foreach node [lrange $words 1 3] {
                if {$node ni {outp outn}} { return xvco.$node }
            }
        }
    }
    error "the oscillator holds no varactor with a bias node"
}

# Kick times: one every few cycles, each a further step of phase on
proc model::kick_times {period} {
    variable kicks
    variable kick_spacing
    variable kick_sweep
    variable kick_start
    set times {}
    for {set k 0} {$k < $kicks} {incr k} {
        lappend times [expr {$kick_start + $k * ($kick_spacing + $kick_sweep / $kicks) * $period}]
    }
    return $times
}

# Value at phase x of samples at phases (0 to 1, any order), by linear interpolation around the cycle
proc model::periodic_at {phases values x} {
    measure::numbers "the phases" $phases 2
    set pairs [lsort -real -index 0 [lmap phase $phases value $values { list [expr {$phase - floor($phase)}] $value }]]
    set first [lindex $pairs 0]
    set last [lindex $pairs end]
    lappend pairs [list [expr {[lindex $first 0] + 1.0}] [lindex $first 1]]
    set pairs [linsert $pairs 0 [list [expr {[lindex $last 0] - 1.0}] [lindex $last 1]]]
    set x [expr {$x - floor($x)}]
    foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] {
        lassign $a x0 y0
        lassign $b x1 y1
        if {$x >= $x0 && $x <= $x1} {
            if {$x1 == $x0} { return $y0 }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "phase $x is not covered"
}

# Largest gap between the phases around the cycle
proc model::phase_gap {phases} {
    set sorted [lsort -real [lmap phase $phases { expr {$phase - floor($phase)}}]]
    set gap [expr {[lindex $sorted 0] + 1.0 - [lindex $sorted end]}]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] { set gap [expr {max($gap, $b - $a)}] }
    return $gap
}

# Deck of the kicked tank: a large differential kick starts it, then charge kicks of
# q into outp and out of outn at the kick times
proc model::kick_deck {band vctrl period} {
    variable kick_spacing
    variable kick_charge
    variable kick_width
    variable isf_step
    set peak [expr {2.0 * $kick_charge / $kick_width}]
    set points {0 0 25e-12 20e-3 50e-12 0}
    foreach time [kick_times $period] {
        lappend points [format %.6e $time] 0 [format %.6e [expr {$time + $kick_width / 2}]] [format %.6e $peak] \
            [format %.6e [expr {$time + $kick_width}]] 0
    }
    set stop [expr {[lindex [kick_times $period] end] + ($kick_spacing + 1) * $period}]
    set saved [concat outp outn [tank_bases]]
    set body "[tank_lines $band $vctrl]\n* start the tank with 0.5 pC, then kick it\n"
    append body "Ikick_p 0 outp pwl([join $points { }])\nIkick_n outn 0 pwl([join $points { }])\n"
    append body ".option method=trap\n.save [join [lmap node $saved { string cat v( $node ) }] { }]\n"
    append body ".tran $isf_step [format %.6e $stop] 0 $isf_step\n.control\nrun\n"
    append body "wrdata [file join [spice::dir] kicks.txt] v(outp)-v(outn) [join [lmap node $saved { string cat v( $node ) }] { }]\n.endc\n"
    return $body
}

# Phase of each kick in its cycle (0 to 1 from the rising zero of the differential
# voltage) and the shift that it leaves on the later zero crossings
# The period is taken locally from the cycle before the kick and the last cycle
# before the next, so a slow drift of the frequency does not read as a shift.
proc model::kick_shifts {times differential kick_times spacing} {
    set crossings [measure::crossings $times $differential 0.0 rise]
    set result {}
    foreach kick $kick_times {
        set last [expr {[lsearch -sorted -real -bisect $crossings $kick]}]
        if {$last < 1 || $last + $spacing >= [llength $crossings]} { error "the kick at $kick has too few zero crossings around it" }
        set before [expr {[lindex $crossings $last] - [lindex $crossings [expr {$last - 1}]]}]
        set after [expr {[lindex $crossings [expr {$last + $spacing}]] - [lindex $crossings [expr {$last + $spacing - 1}]]}]
        set period [expr {($before + $after) / 2.0}]
        if {abs($after - $before) > 0.01 * $period} { error "the period moves by [format %.3g [expr {$after - $before}]] s across the kick at $kick" }
        set phase [expr {($kick - [lindex $crossings $last]) / $period}]
        set shift [expr {[lindex $crossings [expr {$last + $spacing}]] - [lindex $crossings $last] - $spacing * $period}]
        lappend result [list $phase $shift $period]
    }
    return $result
}

# Node voltages at each phase of the settled cycle before the first kick
proc model::cycle_points {times columns phases first_kick} {
    set differential [lindex $columns 0]
    set crossings [measure::crossings $times $differential 0.0 rise]
    set last [lsearch -sorted -real -bisect $crossings $first_kick]
    if {$last < 3} { error "the tank has too few cycles before the first kick" }
    set start [lindex $crossings [expr {$last - 1}]]
    set period [expr {[lindex $crossings $last] - $start}]
    set points {}
    foreach phase $phases {
        set time [expr {$start + $phase * $period}]
        set index [lsearch -sorted -real -bisect $times $time]
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set row {}
        foreach column [lrange $columns 1 end] {
            set v0 [lindex $column $index]
            set v1 [lindex $column [expr {$index + 1}]]
            lappend row [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lappend points $row
    }
    return $points
}

# Deck of the tank held at each bias point of the cycle, with .noise of the
# differential current that the held tank ends take, half of outp's less outn's
proc model::noise_deck {band vctrl nodes points f0} {
    variable noise_points
    variable noise_start
    variable noise_stop
    set dir [spice::dir]
    set body "[tank_lines $band $vctrl]\n* hold the tank at a bias point of its cycle\n"
    set k 0
    foreach node $nodes value [lindex $points 0] {
        append body "Vhold$k $node 0 [format %.6f $value]\n"
        incr k
    }
    if {[regsub -line {^Vctrl vctrl_drive 0 (\S+)$} $body {Vctrl vctrl_drive 0 dc \1 ac 1} body] != 1} {
        error "the oscillator's deck lines hold no control source"
    }
    append body "Hsense_p half 0 Vhold0 0.5\nHsense_n sense half Vhold1 -0.5\n"

    # Sum the currents of every hold, the common mode that the tail feeds
    set previous 0
    set last [expr {[llength $nodes] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set next [expr {$k == $last ? "common" : "common$k"}]
        append body "Hcommon$k $next $previous Vhold$k 1\n"
        set previous $next
    }
    append body "Vinput input 0 dc 0 ac 1\nRinput input 0 1k\n.control\nset filetype=ascii\n"
    set index 0
    foreach row $points {
        set k 0
        foreach value $row { append body "alter vhold$k dc = [format %.6f $value]\n"; incr k }
        append body "noise v(sense) vinput dec $noise_points $noise_start [format %.6e [expr {1.25 * $f0}]] 1\n"
        append body "[spectral_plot]write $dir/tank_noise_$index.raw\n"
        incr index
    }
    append body "noise v([tuning_node]) vctrl dec $noise_points $noise_start $noise_stop\n"
    append body "[spectral_plot]wrdata $dir/tuning_noise.txt inoise_spectrum\n"
    append body "noise v(common) vctrl dec $noise_points $noise_start $noise_stop 1\n"
    append body "[spectral_plot]write $dir/tail_noise.raw\n"
    append body "noise v(common) vctrl lin 3 [format %.6e [expr {1.9 * $f0}]] [format %.6e [expr {2.1 * $f0}]] 1\n"
    append body "[spectral_plot]write $dir/tail_noise_2f0.raw\n"
    append body ".endc\n"
    return $body
}

# Phase noise L(f) in dBc/Hz from the sensitivity and the noise of each bias point
# sensitivity: rad per coulomb at each point; white: total white density (A^2/Hz) at
# each point; flicker: dict generator -> list over points of lists over offsets of
# amplitude densities (A/rtHz). Each generator is coherent over the cycle, so its
# sensitivity-weighted mean is squared; the white parts add in power.
proc model::phase_noise {offsets sensitivity white flicker} {
    set count [llength $sensitivity]
    if {[llength $white] != $count} { error "the white densities and the sensitivities differ in length" }
    set white_sum 0.0
    foreach h $sensitivity s $white { set white_sum [expr {$white_sum + $h * $h * $s}] }
    set white_sum [expr {$white_sum / $count}]
    set pi [expr {acos(-1)}]
    set levels {}
    set index 0
    foreach f $offsets {
        set flicker_sum 0.0
        dict for {name rows} $flicker {
            set mean 0.0
            foreach h $sensitivity row $rows { set mean [expr {$mean + $h * [lindex $row $index]}] }
            set flicker_sum [expr {$flicker_sum + ($mean / $count) ** 2}]
        }
        lappend levels [expr {10.0 * log10(($white_sum + $flicker_sum) / (8.0 * $pi * $pi * $f * $f))}]
        incr index
    }
    return $levels
}

# Kick the tank at one band and control voltage; returns the started deck
proc model::kick_start {band vctrl f0} {
    return [spice::start model_kicks [kick_deck $band $vctrl [expr {1.0 / $f0}]]]
}

# Phase, shift and sensitivity (rad per coulomb) of each kick, and the tank's nodes at the bias points
proc model::kick_results {f0} {
    variable kick_spacing
    variable kick_charge
    variable noise_phases
    set period [expr {1.0 / $f0}]
    set columns [spice::read_table [file join [spice::dir] kicks.txt]]
    set times [lindex $columns 0]
    set kick_list [kick_times $period]
    set shifts [kick_shifts $times [lindex $columns 1] $kick_list $kick_spacing]
    set pi [expr {acos(-1)}]
    set phases {}
    set sensitivity {}
    foreach row $shifts {
        lassign $row phase shift local
        lappend phases $phase
        lappend sensitivity [expr {-2.0 * $pi * $shift / $local / $kick_charge}]
    }
    if {[phase_gap $phases] > 0.1} { error "the kicks leave [format %.2f [phase_gap $phases]] of the cycle unkicked" }
    set noise_at {}
    for {set k 0} {$k < $noise_phases} {incr k} { lappend noise_at [expr {double($k) / $noise_phases}] }
    set points [cycle_points $times [concat [list [lindex $columns 1]] [lrange $columns 2 end]] $noise_at [lindex $kick_list 0]]
    return [dict create phases $phases shifts [lmap row $shifts { lindex $row 1 }] sensitivity $sensitivity \
        noise_phases $noise_at points $points]
}

# Hold the tank at evenly spread bias points of a settled cycle; returns the started deck
proc model::tank_noise_start {band vctrl f0 kicked} {
    set nodes [concat outp outn [tank_bases]]
    return [spice::start model_tank_noise [noise_deck $band $vctrl $nodes [dict get $kicked points] $f0]]
}

# L(f) from the kicks and the noise at each held point, and from the tuning path's noise with gain kvco
proc model::tank_noise_results {log kicked f0 kvco} {
    variable noise_stop
    set dir [spice::dir]
    if {![regexp {Using SPARSE} $log] || [regexp {Using KLU} $log]} { error "the tank's .noise did not run on the sparse solver" }
    set sensitivity [lmap phase [dict get $kicked noise_phases] {
        periodic_at [dict get $kicked phases] [dict get $kicked sensitivity] $phase
    }]
    set white {}
    set flicker [dict create]
    for {set index 0} {$index < [llength [dict get $kicked points]]} {incr index} {
        set table [read_raw $dir/tank_noise_$index.raw "Noise Spectral Density Curves"]
        set frequencies [dict get $table frequency]

        # Take the white part at the point nearest the oscillator's frequency, where the
        # coil's loss sits across the tank as its parallel resistance
        set top [expr {[llength $frequencies] - 1}]
        set f_top [lindex $frequencies $top]
        if {abs(log($f_top / $f0)) > log(1.3)} { error "the tank's .noise ends at $f_top Hz, not near $f0 Hz" }
        set total [lindex [dict get $table onoise_spectrum] $top]
        set flicker_at_top 0.0
        dict for {name values} $table {
            if {[string match *flicker* $name] || [string match *1overf* $name]} {
                set flicker_at_top [expr {$flicker_at_top + [lindex $values $top] ** 2}]
            }
        }
        lappend white [expr {max(0.0, $total * $total - $flicker_at_top)}]

        # Keep the flicker generators over the offsets of the table
        set kept [llength [lmap f $frequencies { expr {$f <= $noise_stop * 1.001 ? 1 : [continue]} }]]
        set offsets [lrange $frequencies 0 [expr {$kept - 1}]]
        dict for {name values} $table {
            if {[string match *flicker* $name] || [string match *1overf* $name]} {
                dict lappend flicker $name [lrange $values 0 [expr {$kept - 1}]]
            }
        }
    }
    if {![dict size $flicker]} { error "the tank's .noise gave no flicker generators" }
    set levels [phase_noise $offsets $sensitivity $white $flicker]

    # Add the noise of the varactors' bias, referred to vctrl, as frequency modulation through K
    lassign [spice::read_table $dir/tuning_noise.txt] frequencies referred
    if {[llength $frequencies] != [llength $offsets]} { error "the tuning path's noise has [llength $frequencies] offsets, not [llength $offsets]" }
    set total {}
    set tuning_levels {}
    foreach f $offsets level $levels v $referred {
        set tuning_level [expr {10.0 * log10($kvco * $kvco * $v * $v / (2.0 * $f * $f))}]
        lappend tuning_levels $tuning_level
        lappend total [expr {10.0 * log10(10 ** ($level / 10.0) + 10 ** ($tuning_level / 10.0))}]
    }

    # Report the sensitivity and the white level over the cycle
    set rms 0.0
    set mean 0.0
    foreach h $sensitivity { set rms [expr {$rms + $h * $h}]; set mean [expr {$mean + $h}] }
    set rms [expr {sqrt($rms / [llength $sensitivity])}]
    set mean [expr {$mean / [llength $sensitivity]}]
    puts stderr [format "bench: tank sensitivity %.3g rad/pC rms, %.3g rad/pC mean over %d bias points; white noise %.3g to %.3g A^2/Hz" \
        [expr {$rms * 1e-12}] [expr {$mean * 1e-12}] [llength $sensitivity] \
        [tcl::mathfunc::min {*}$white] [tcl::mathfunc::max {*}$white]]
    set table [open [file join $dir isf.txt] w]
    puts $table "# kicks: phase shift_s sensitivity_rad_per_c"
    foreach phase [dict get $kicked phases] shift [dict get $kicked shifts] h [dict get $kicked sensitivity] {
        puts $table [format "%.4f %.4e %.4e" $phase $shift $h]
    }
    puts $table "# bias points: phase sensitivity_rad_per_c white_a2_per_hz"
    foreach phase [dict get $kicked noise_phases] h $sensitivity s $white {
        puts $table [format "%.4f %.4e %.4e" $phase $h $s]
    }
    close $table
    puts stderr [format "bench: at 1 MHz the tank gives %.1f dBc/Hz and the tuning path %.1f dBc/Hz" \
        [level_at $offsets $levels 1e6] [level_at $offsets $tuning_levels 1e6]]
    return [dict create f_hz $offsets dbc_per_hz $total tank_dbc_per_hz $levels tuning_dbc_per_hz $tuning_levels \
        isf_rms $rms isf_mean $mean]
}

# Tail source

# Noise density (A^2/Hz) at each point of a .noise table from the devices whose instance path
# holds one of the patterns; returns the densities and the devices summed
# Each device's total is summed, never its generators, whose vectors carry the total's name
# and a suffix after an underscore.
proc model::device_density {table patterns} {
    if {![llength $patterns]} { error "no device patterns were given" }
    if {![dict exists $table frequency]} { error "the noise table has no frequency column" }
    set count [llength [dict get $table frequency]]
    set density [lrepeat $count 0.0]
    set devices {}
    dict for {name values} $table {
        if {![string match onoise_* $name] || $name in {onoise_spectrum onoise_total}} continue
        set matched 0
        foreach pattern $patterns {
            if {[string first $pattern $name] >= 0} { set matched 1; break }
        }
        if {!$matched} continue

        # Skip a generator: a shorter name that ends before one of its underscores is a total
        set generator 0
        for {set at [string first _ $name 7]} {$at >= 0} {set at [string first _ $name [expr {$at + 1}]]} {
            if {[dict exists $table [string range $name 0 [expr {$at - 1}]]]} { set generator 1; break }
        }
        if {$generator} continue
        if {[llength $values] != $count} { error "$name has [llength $values] points, not $count" }
        lappend devices $name
        set index 0
        foreach value $values {
            lset density $index [expr {[lindex $density $index] + $value * $value}]
            incr index
        }
    }
    if {![llength $devices]} { error "the noise table holds no device matching [join $patterns {, }]" }
    return [list $density $devices]
}

# Amplitude of harmonic n of a periodic function sampled at evenly spread phases of its cycle
proc model::harmonic {values n} {
    set count [llength $values]
    if {$count < 2 * $n + 1} { error "$count samples cannot resolve harmonic $n" }
    measure::numbers "the samples" $values $count
    set pi [expr {acos(-1)}]
    set re 0.0
    set im 0.0
    set k 0
    foreach value $values {
        set x [expr {2.0 * $pi * $n * $k / $count}]
        set re [expr {$re + $value * cos($x)}]
        set im [expr {$im - $value * sin($x)}]
        incr k
    }
    if {$n == 0} { return [expr {$re / $count}] }
    return [expr {2.0 * hypot($re, $im) / $count}]
}

# Sensitivity of the phase to the tail current (rad per coulomb) at evenly spread phases of
# the cycle, from the tank's sensitivity (rad/C at the kicks' phases) and the pair's base
# difference (V at the bias points' phases): a tail current i reaches the tank ends as
# i (1 + s) / 2 and i (1 - s) / 2, with s = tanh of the base difference over 2 VT, so its
# differential part is a kick of i s / 2. The common-mode half is left out.
proc model::tail_isf {phases sensitivity drive_phases drive temp {samples 256}} {
    measure::numbers "the temperature" [list $temp]
    if {[llength $drive] != [llength $drive_phases] || [llength $drive] < 2} { error "the base difference needs a value at each of two or more phases" }
    set thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set values {}
    for {set k 0} {$k < $samples} {incr k} {
        set x [expr {double($k) / $samples}]
        set h [periodic_at $phases $sensitivity $x]
        set v [periodic_at $drive_phases $drive $x]
        lappend values [expr {$h * tanh($v / (2.0 * $thermal)) / 2.0}]
    }
    return $values
}

# Base difference of the pair, outp's device less outn's, at the kicked cycle's bias points
proc model::pair_drive {kicked bases} {
    set nodes [concat outp outn [tank_bases]]
    set p_at [lsearch -exact $nodes [dict get $bases outp]]
    set n_at [lsearch -exact $nodes [dict get $bases outn]]
    if {$p_at < 2 || $n_at < 2} { error "the pair's bases are not among the tank's held nodes" }
    return [lmap row [dict get $kicked points] { expr {[lindex $row $p_at] - [lindex $row $n_at]} }]
}

# Phase noise L(f) in dBc/Hz of a current noise density (A^2/Hz) that moves the frequency by gain (Hz/A)
proc model::fm_level {gain density f} {
    measure::numbers "the gain, density and offset" [list $gain $density $f] 3
    if {$density <= 0 || $f <= 0} { error "the density and the offset must be positive" }
    return [expr {10.0 * log10($gain * $gain * $density / (2.0 * $f * $f))}]
}

# Tank with a current led into its centre tap from each drive level in turn; returns the started deck
proc model::tail_push_start {band vctrl} {
    variable tail_push_ohm
    variable tail_push_drives
    variable tail_push_stop
    variable tail_push_step
    set dir [spice::dir]
    set body "[tank_lines $band $vctrl]\n* current into the centre tap from a source through a resistor\n"
    append body "Vpush push_drive 0 dc [lindex $tail_push_drives 0]\nRpush push_drive xvco.ct $tail_push_ohm\n"
    append body ".ic v(outp)=0.775 v(outn)=0.725\n.option method=trap\n.save v(outp) v(outn) v(xvco.ct)\n"
    append body ".tran $tail_push_step [format %.6e $tail_push_stop] 0 $tail_push_step\n.control\n"
    # Reset before each run: without it the second run started with the centre tap at 1.6 V
    # and ran 21 MHz away from the same run made first
    set index 0
    foreach drive $tail_push_drives {
        append body "reset\nalter vpush dc = $drive\nrun\nwrdata $dir/tail_push_$index.txt v(outp)-v(outn) v(xvco.ct)\n"
        incr index
    }
    append body ".endc\n"
    return [spice::start model_tail_push $body]
}

# Current led into the centre tap and the tank's frequency over the window of one push run
proc model::tail_push_point {times differential centre drive} {
    variable tail_push_ohm
    variable tail_push_settle
    variable tail_push_stop
    set span [expr {$tail_push_stop - $tail_push_settle}]
    set edges [measure::window [measure::crossings $times $differential 0.0 rise] $tail_push_settle $span]
    if {[llength $edges] < 10} { error "the tank made only [llength $edges] cycles in the push window" }
    set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    set level [measure::average $times $centre $tail_push_settle $tail_push_stop]
    return [list [expr {($drive - $level) / $tail_push_ohm}] $frequency]
}

# Phase noise L(f) in dBc/Hz of a current noise density (A^2/Hz) near harmonic n of the
# oscillator, through the sensitivity's harmonic c_n (rad/C): L = c_n^2 S / (4 (2 pi f)^2)
proc model::harmonic_level {coefficient density f} {
    measure::numbers "the coefficient, density and offset" [list $coefficient $density $f] 3
    if {$density <= 0 || $f <= 0} { error "the density and the offset must be positive" }
    set omega [expr {2.0 * acos(-1) * $f}]
    return [expr {10.0 * log10($coefficient * $coefficient * $density / (4.0 * $omega * $omega))}]
}

# Frequency gain of the tail current from the push runs, and the tail's current noise from
# the common mode of the held tank; with the FM level that they give. Near 2 f0 the tail's
# noise is weighed by the second harmonic of its sensitivity from the kicks.
proc model::tail_results {f0 kicked} {
    variable tail_push_drives
    variable tail_devices
    set dir [spice::dir]
    set currents {}
    set frequencies {}
    set index 0
    foreach drive $tail_push_drives {
        lassign [spice::read_table $dir/tail_push_$index.txt] times differential centre
        lassign [tail_push_point $times $differential $centre $drive] current frequency
        puts stderr [format "bench: %+.1f uA into the centre tap, %.6f GHz" [expr {$current * 1e6}] [expr {$frequency / 1e9}]]
        lappend currents $current
        lappend frequencies $frequency
        incr index
    }
    set spread [expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}]
    if {$spread < 100e-6} { error "the push runs led currents only [format %.3g $spread] A apart into the centre tap" }
    set gain [lindex [line_fit $currents $frequencies] 0]

    set table [read_raw $dir/tail_noise.raw "Noise Spectral Density Curves"]
    lassign [device_density $table $tail_devices] density devices
    set offsets [dict get $table frequency]
    set levels [lmap f $offsets s $density { fm_level $gain $s $f }]
    set l1mhz [level_at $offsets $levels 1e6]
    puts stderr [format "bench: tail gain %.2f MHz/mA, noise %.3g A/rtHz at 1 MHz from %d devices, L(1 MHz) %.1f dBc/Hz" \
        [expr {$gain / 1e9}] [expr {sqrt([measure::value_at $offsets $density 1e6])}] [llength $devices] $l1mhz]

    # Weigh the noise near 2 f0 by the second harmonic of the tail's sensitivity
    set table [read_raw $dir/tail_noise_2f0.raw "Noise Spectral Density Curves"]
    lassign [device_density $table $tail_devices] near
    set density_2f0 [measure::value_at [dict get $table frequency] $near [expr {2.0 * $f0}]]
    set isf [tail_isf [dict get $kicked phases] [dict get $kicked sensitivity] [dict get $kicked noise_phases] \
        [pair_drive $kicked [pair_bases]] [spice::temp]]
    set c0 [harmonic $isf 0]
    set c2 [harmonic $isf 2]
    set l2f0 [harmonic_level $c2 $density_2f0 1e6]
    puts stderr [format "bench: tail sensitivity %.3g rad/pC mean (%.2f MHz/mA), %.3g rad/pC at 2 f0; noise %.3g A/rtHz at 2 f0, L(1 MHz) %.1f dBc/Hz" \
        [expr {$c0 * 1e-12}] [expr {$c0 / (2.0 * acos(-1)) / 1e9}] [expr {$c2 * 1e-12}] [expr {sqrt($density_2f0)}] $l2f0]
    return [dict create hz_per_a $gain f_hz $offsets a2_per_hz $density l1mhz_dbc $l1mhz \
        a2_per_hz_2f0 $density_2f0 isf2_rad_per_c $c2 isf0_rad_per_c $c0 l2f0_dbc $l2f0]
}

# Kicks, bias points and .noise of the tank at one band and control voltage, one after the other
proc model::oscillator_noise {band vctrl f0 kvco} {
    model::finish [kick_start $band $vctrl $f0]
    set kicked [kick_results $f0]
    set log [model::finish [tank_noise_start $band $vctrl $f0 $kicked]]
    return [tank_noise_results $log $kicked $f0 $kvco]
}

# Level of a table at f by interpolation in log f
proc model::level_at {offsets levels f} {
    foreach f0 [lrange $offsets 0 end-1] f1 [lrange $offsets 1 end] l0 [lrange $levels 0 end-1] l1 [lrange $levels 1 end] {
        if {$f >= $f0 && $f <= $f1} {
            return [expr {$l0 + ($l1 - $l0) * log($f / $f0) / log($f1 / $f0)}]
        }
    }
    error "$f Hz lies outside the table"
}

# Supply pushing

# Ripple deck on the oscillator and its loads, as the oscillator-and-buffer bench has it
proc model::ripple_deck {band vctrl span} {
    variable ripple
    variable ripple_hz
    variable ripple_settle
    variable ripple_step
    set supply "dc {vdd} sin({vdd} [expr {$ripple * 1e3}]m [expr {$ripple_hz / 1e6}]meg)"
    set lines [vco::deck_lines $band $vctrl]
    foreach {pattern replacement} [list \
        {(?n)^Vdd vdd 0 \{vdd\}$} "Vdd vdd 0 $supply" \
        {(?n)^Vddvco vdd_vco 0 \{vdd\}$} "Vddvco vdd_vco 0 $supply" \
        {(?n)^Vdd_div vdd_div vdd_div_ramp 0$} "Vdd_div vdd_div vdd_div_ramp dc 0 sin(0 [expr {$ripple * 1e3}]m [expr {$ripple_hz / 1e6}]meg)"] {
        if {[regsub -- $pattern $lines $replacement lines] != 1} {
            error "the oscillator's deck lines hold no line matching $pattern"
        }
    }
    if {![regexp -line {^Xcml2cmos } $lines]} {
        append lines "\nXcml2cmos pre_p pre_n pre_clk vdd_div 0 cml2cmos\nXwire_pre_clk pre_clk 0 cparasitic c=20f"
    }
    append lines "\n"
    append lines ".ic v(outp)=0.775 v(outn)=0.725\n.option method=trap\n.save v(osc_p) v(osc_n) v(clk_out)\n"
    set stop [expr {$ripple_settle + $span + 2e-9}]
    append lines ".tran $ripple_step [format %.6e $stop] 0 $ripple_step\n.control\nrun\n"
    append lines "wrdata [file join [spice::dir] ripple.txt] v(osc_p)-v(osc_n) v(clk_out)\n.endc\n"
    return $lines
}

# K from the frequency of vcobuf's output and outbuf's delay pushing, both demodulated at the ripple
proc model::ripple_results {span} {
    variable ripple
    variable ripple_hz
    variable ripple_settle
    set half [expr {[spice::vdd] / 2.0}]
    lassign [spice::read_table [file join [spice::dir] ripple.txt]] times osc clk
    set osc_rise [measure::window [measure::crossings $times $osc 0 rise] $ripple_settle $span]
    set osc_fall [measure::window [measure::crossings $times $osc 0 fall] $ripple_settle $span]
    set clk_rise [measure::window [measure::crossings $times $clk $half rise] $ripple_settle [expr {$span + 1e-9}]]
    set clk_fall [measure::window [measure::crossings $times $clk $half fall] $ripple_settle [expr {$span + 1e-9}]]
    if {[llength $osc_rise] < 300} { error "the oscillator made only [llength $osc_rise] cycles under the ripple" }
    set frequency [expr {([llength $osc_rise] - 1) / ([lindex $osc_rise end] - [lindex $osc_rise 0])}]
    set k [vco::phase_pushing $osc_rise $ripple_hz $ripple]
    set delays [measure::cycle_delays $osc_rise $osc_fall $clk_rise $clk_fall [expr {1.0 / $frequency}]]
    set pushing [expr {[measure::tone_fit $delays $ripple_hz 1] / $ripple}]
    puts stderr [format "bench: under ripple the oscillator runs at %.4f GHz, K %.3f MHz/V, outbuf %.2f ps/V" \
        [expr {$frequency / 1e9}] [expr {$k / 1e6}] [expr {$pushing * 1e12}]]
    return [dict create kpush_hz_per_v $k outbuf_pushing_s_per_v $pushing frequency_hz $frequency]
}

# DTC

# Least-squares line through delays at codes; returns gain, offset and the residue at each code
proc model::line_fit {codes delays} {
    lassign [measure::line_fit $codes $delays] offset gain residues
    return [list $gain $offset $residues]
}

# Slope of sampled values at time t, from the two samples around it
proc model::slope_at {times values t} {
    measure::numbers "the time column" $times 2
    measure::numbers "the value column" $values 2
    measure::numbers "the time" [list $t]
    if {[llength $times] != [llength $values]} { error "the time and value columns differ in length" }
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} { error "the time $t lies outside the samples" }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    if {$t1 <= $t0} { error "the samples are not in time order at $t" }
    return [expr {([lindex $values $index+1] - [lindex $values $index]) / ($t1 - $t0)}]
}

# Integral over frequency of a density sampled at rising frequencies, by trapezoids of
# density times frequency in log f, which is exact for a 1/f density
proc model::log_integral {frequencies densities} {
    measure::numbers "the frequencies" $frequencies 2
    measure::numbers "the densities" $densities 2
    if {[llength $frequencies] != [llength $densities]} { error "the frequencies and densities differ in length" }
    set total 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] s0 [lrange $densities 0 end-1] s1 [lrange $densities 1 end] {
        if {$f0 <= 0 || $f1 <= $f0} { error "the frequencies do not rise from zero at $f1 Hz" }
        set total [expr {$total + ($s0 * $f0 + $s1 * $f1) / 2.0 * log($f1 / $f0)}]
    }
    return $total
}

# Mean of span^2 sinc^2(pi f span) over the spans at each frequency: the weight of a ramp
# current's noise density in the square of the charge that it adds over a ramp of span seconds
proc model::ramp_weights {frequencies spans} {
    if {![llength $spans]} { error "the ramp weights need at least one span" }
    measure::numbers "the spans" $spans [llength $spans]
    foreach span $spans {
        if {$span <= 0} { error "a ramp's span of $span s is not positive" }
    }
    set pi [expr {acos(-1)}]
    set count [llength $spans]
    set result {}
    foreach f $frequencies {
        if {![string is double -strict $f] || $f <= 0} { error "the frequency '$f' is not positive" }
        set sum 0.0
        foreach span $spans {
            set x [expr {$pi * $f * $span}]
            set sum [expr {$sum + ($span * sin($x) / $x) ** 2}]
        }
        lappend result [expr {$sum / $count}]
    }
    return $result
}

# Density (s^2/Hz) of an edge's time from the comparator's output noise (V^2/Hz) over its
# slew, and from the ramp current's noise (A^2/Hz) integrated over each ramp's span (a list
# of seconds, its weights span^2 sinc^2(pi f span) averaged over the list), over the ramp current
proc model::edge_spectrum {frequencies sense_densities slew ramp_densities current spans} {
    measure::numbers "the slew and current" [list $slew $current] 2
    if {$slew <= 0 || $current <= 0} { error "the slew and the ramp current must be positive" }
    if {[llength $frequencies] != [llength $sense_densities] || [llength $frequencies] != [llength $ramp_densities]} {
        error "the frequencies and densities differ in length"
    }
    set result {}
    foreach weight [ramp_weights $frequencies $spans] sense $sense_densities ramp $ramp_densities {
        if {$sense < 0 || $ramp < 0} { error "a noise density is negative" }
        lappend result [expr {$sense / ($slew * $slew) + $ramp * $weight / ($current * $current)}]
    }
    return $result
}

# Density of a sequence of edge times at rate from the density of the continuous time error:
# the table up to rate/2, with the part above folded down as white noise, 2 sigma^2 / rate;
# returns its frequencies and densities
proc model::sequence_spectrum {frequencies densities rate} {
    measure::numbers "the rate" [list $rate]
    set kept [llength [lmap f $frequencies { expr {$f <= $rate / 2.0 ? 1 : [continue]} }]]
    if {$kept < 2 || $kept == [llength $frequencies]} { error "the table does not reach both sides of [format %.4g [expr {$rate / 2.0}]] Hz" }
    set folded [expr {2.0 * [log_integral [lrange $frequencies $kept-1 end] [lrange $densities $kept-1 end]] / $rate}]
    return [list [lrange $frequencies 0 $kept-1] [lmap s [lrange $densities 0 $kept-1] { expr {$s + $folded} }]]
}

# DTC at code 0 with div high and the ramp held at the comparator's trip: .noise of the
# comparator's output and of the ramp current; returns the started deck
proc model::dtc_noise_start {} {
    variable dtc_hold_ohm
    variable dtc_ramp_above
    variable dtc_noise_points
    variable dtc_noise_start
    variable dtc_noise_stop
    set dir [spice::dir]
    set half [expr {[spice::vdd] / 2.0}]
    set body [dtc::body {0} [dtc::supply 0] 0]
    if {[regsub -line {^Vclock .*$} $body "Vclock clock_in 0 {vdd}" body] != 1} { error "the DTC's deck lines hold no div clock" }

    # Hold the ramp through a small noiseless resistance and read its current with a sensor.
    # The resistance is the bench's, not the circuit's, so its noise stays out.
    append body "* ramp held through a small noiseless resistance, its current read by a sensor\n"
    append body "Vramp ramp_drive 0 dc $half ac 1\nRramp ramp_drive xdtc.ramp $dtc_hold_ohm noisy=0\nHramp ramp_current 0 Vramp 1\n"
    # Shunt every node by 1 Tohm. With div held high the keepers of the binary
    # dividers are off, so at ss and -40 C those nodes have no DC path for the
    # operating point; in the circuit they hold their charge for the ramp's few ns.
    # 1 Tohm adds 1.6e-32 A^2/Hz, far under the devices' noise.
    append body ".option rshunt=1e12\n"
    append body ".control\nset filetype=ascii\n"
    append body "dc vramp 0 [spice::vdd] 1m\nmeas dc trip when v(xdtc.sense)=$half fall=1\n"
    append body "let above = trip + $dtc_ramp_above\nset ramp_above = \"\$&above\"\n"

    # Comparator at its trip
    append body "alter vramp dc = \$&trip\nop\n"
    append body "let held_sense = v(xdtc.sense)\nprint held_sense\n"
    append body "noise v(xdtc.sense) vramp dec $dtc_noise_points $dtc_noise_start $dtc_noise_stop\n"
    append body "[spectral_plot]wrdata $dir/dtc_sense_noise.txt onoise_spectrum\n"

    # Ramp current above the trip, with the comparator off
    append body "alter vramp dc = \$ramp_above\nop\n"
    append body "let ramp_level = v(xdtc.ramp)\nlet ramp_sense = v(xdtc.sense)\nlet held_current = -i(vramp)\nprint ramp_level ramp_sense held_current\n"
    append body "noise v(ramp_current) vramp dec $dtc_noise_points $dtc_noise_start $dtc_noise_stop\n"
    append body "[spectral_plot]wrdata $dir/dtc_ramp_noise.txt onoise_spectrum\n"
    append body ".endc\n"
    return [spice::start model_dtc_noise $body]
}

# Noise densities of the held comparator's output (V^2/Hz) and of the ramp current (A^2/Hz), and the ramp current
proc model::dtc_noise_results {log} {
    if {![regexp {Using SPARSE} $log] || [regexp {Using KLU} $log]} { error "the DTC's .noise did not run on the sparse solver" }
    set half [expr {[spice::vdd] / 2.0}]
    set held [spice::value $log held_sense]
    if {abs($held - $half) > 0.05} { error [format "the comparator's output sits at %.3f V, not at its trip %.3f V" $held $half] }
    set current [spice::value $log held_current]
    if {$current <= 0} { error "the held ramp takes [format %.3g $current] A" }
    set off [spice::value $log ramp_sense]
    if {$off > 0.1 * [spice::vdd]} { error [format "with the ramp above the trip the comparator's output sits at %.3f V, not off" $off] }
    set dir [spice::dir]
    lassign [spice::read_table $dir/dtc_sense_noise.txt] frequencies sense
    lassign [spice::read_table $dir/dtc_ramp_noise.txt] ramp_frequencies ramp
    if {$frequencies ne $ramp_frequencies} { error "the DTC's two noise tables have different frequencies" }
    return [dict create current_a $current f_hz $frequencies sense_v2_per_hz [lmap a $sense { expr {$a * $a} }] \
        ramp_a2_per_hz [lmap a $ramp { expr {$a * $a} }]]
}

# Whole code table of the DTC, composed from measured codes as the dtc bench composes it
# Only this proc calls the dtc bench's choice of codes and its composition, so a change
# there is met here. The run takes the pushing code first after the warmup, as the pushing
# run does, then the codes that the composition needs, one after the other. The dtc bench
# runs each after a fixed predecessor and takes the run's settling out; the DTC's delay moves
# by about 0.1 ps with the code before (the dtc bench's memory_ps), under its read scatter, so
# the model's run leaves the predecessor's periods out and saves half its periods. Returns a
# dict: codes (in run order), delays_ps (one a code run), table_ps (all 2048 codes) and the
# run's columns.
proc model::dtc_table {nodes} {
    variable dtc_push_code
    set codes [concat $dtc_push_code [dtc::element_codes {}]]
    set all [concat $dtc::warmup $codes]
    set columns [timed model_dtc { dtc::run $all model_dtc 0 0 $nodes }]
    set half [expr {[spice::vdd] / 2.0}]
    set delays [dtc::edge_delays {*}[lrange $columns 0 2] $half [llength $all] [llength $dtc::warmup] model_dtc]

    # Compose from the element codes alone, leaving out the pushing code's own period
    set at [dict create]
    foreach code [lrange $codes 1 end] delay [lrange $delays 1 end] { dict lappend at $code $delay }
    set table [dtc::compose $at]
    if {[llength $table] != 2048} { error "the composition gave [llength $table] delays, not 2048" }
    return [dict create codes $codes delays_ps $delays table_ps $table columns $columns]
}

# Spans of the ramps of the codes that a fractional channel uses: codes 0 to one period of
# the oscillator over the step (at most 2047), each span(0) + code step
proc model::used_spans {span0 step period} {
    measure::numbers "the span, step and period" [list $span0 $step $period] 3
    if {$span0 <= 0 || $step <= 0 || $period <= 0} { error "the span at code 0, the step and the period must be positive" }
    set top [expr {min(2047, int(round($period / $step)))}]
    set spans {}
    for {set code 0} {$code <= $top} {incr code} { lappend spans [expr {$span0 + $code * $step}] }
    return $spans
}

# Delays of every code, the gain and INL, the delay pushing at the pushing code and the random jitter
# The pushing is the magnitude of the change from a run with vdd lowered by 10 mV. The jitter
# takes the least slew of sense over the codes run and the ramps, from div's edge, which turns
# the precharge off, to the trip of sense, of the codes that the fractional channels use with
# LMS converged: 0 to one period of the slowest channel over the step, spread evenly.
proc model::dtc {channels} {
    variable dtc_push_code
    variable dtc_push_offset
    variable reference
    set half [expr {[spice::vdd] / 2.0}]
    set table [dtc_table {v(xdtc.sense) v(xdtc.ramp)}]
    set codes [dict get $table codes]
    set measured [dict get $table delays_ps]
    lassign [dict get $table columns] times div fb sense ramp

    # Fit the gain and INL over all 2048 codes
    set delays [lmap delay [dict get $table table_ps] { expr {$delay * 1e-12} }]
    set every {}
    for {set code 0} {$code < 2048} {incr code} { lappend every $code }
    lassign [line_fit $every $delays] step offset inl
    if {$step <= 0} { error "the DTC delay does not grow with the code" }
    set worst 0.0
    foreach residue $inl { set worst [expr {max($worst, abs($residue))}] }
    set delay0 [lindex $delays 0]

    # Compare the pushing code with its twin at vdd - 10 mV
    set shifted [lindex [timed model_dtc_supply { dtc::delays [list $dtc_push_code] model_dtc_supply $dtc_push_offset 0 }] 0]
    set pushing [expr {abs(([lindex $measured 0] - $shifted) * 1e-12 / $dtc_push_offset)}]
    puts stderr [format "bench: DTC %.1f ps at code 0, %.4f ps a code, INL %.3f ps and largest step %.3f ps over 2048 codes composed from %d codes run, pushing %.3f ps/mV" \
        [expr {$delay0 * 1e12}] [expr {$step * 1e12}] [expr {$worst * 1e12}] \
        [measure::dtc_step_max_ps [dict get $table table_ps]] [llength $codes] [expr {$pushing * 1e9}]]

    # Read the slew of sense, the ramp's slope where sense crosses its trip, and the ramp's length
    set crossings [lrange [measure::crossings $times $sense $half rise] [llength $dtc::warmup] end]
    set starts [lrange [measure::crossings $times $div $half rise] [llength $dtc::warmup] end]
    if {[llength $crossings] != [llength $codes] || [llength $starts] != [llength $codes]} {
        error "sense rose [llength $crossings] times and div [llength $starts] times for [llength $codes] codes"
    }
    set slews [lmap t $crossings { slope_at $times $sense $t }]
    set slopes [lmap t $crossings { slope_at $times $ramp $t }]
    set spans [lmap start $starts t $crossings { expr {$t - $start} }]
    set slew [tcl::mathfunc::min {*}$slews]
    if {[tcl::mathfunc::min {*}$spans] <= 0} { error "sense trips before div rises" }

    # Spread the ramps over the codes of one period of the slowest channel
    set span0 [measure::mean [lmap code $codes span $spans { expr {$code == 0 ? $span : [continue]} }]]
    set period [expr {1.0 / [tcl::mathfunc::min {*}[lmap channel $channels { dict get $channel f_hz }]]}]
    set used [used_spans $span0 $step $period]

    # Combine the held comparator's noise with the ramp's, as a density and as an rms per edge
    set noise [dtc_noise_results [model::finish [dtc_noise_start]]]
    set frequencies [dict get $noise f_hz]
    set sense_noise [dict get $noise sense_v2_per_hz]
    set ramp_noise [dict get $noise ramp_a2_per_hz]
    set current [dict get $noise current_a]
    set zeros [lrepeat [llength $frequencies] 0.0]
    set comparator [expr {sqrt([log_integral $frequencies [edge_spectrum $frequencies $sense_noise $slew $zeros $current $used]])}]
    set ramp_part [expr {sqrt([log_integral $frequencies [edge_spectrum $frequencies $zeros $slew $ramp_noise $current $used]])}]
    set density [edge_spectrum $frequencies $sense_noise $slew $ramp_noise $current $used]
    set jitter [expr {sqrt([log_integral $frequencies $density])}]
    lassign [sequence_spectrum $frequencies $density $reference] psd_f psd
    puts stderr [format "bench: DTC sense slews %.2f to %.2f V/ns with the ramp at %.3f to %.3f V/ns; ramp %.1f uA over %.0f to %.0f ps (codes 0 to %d, one period of %.5f GHz)" \
        [expr {$slew * 1e-9}] [expr {[tcl::mathfunc::max {*}$slews] * 1e-9}] [expr {[tcl::mathfunc::min {*}$slopes] * 1e-9}] \
        [expr {[tcl::mathfunc::max {*}$slopes] * 1e-9}] [expr {$current * 1e6}] [expr {[lindex $used 0] * 1e12}] \
        [expr {[lindex $used end] * 1e12}] [expr {[llength $used] - 1}] [expr {1e-9 / $period}]]
    puts stderr [format "bench: DTC jitter %.1f fs rms: comparator %.1f fs, ramp current %.1f fs; edge density %.3g s^2/Hz at %.0f kHz, %.3g at %.0f MHz" \
        [expr {$jitter * 1e15}] [expr {$comparator * 1e15}] [expr {$ramp_part * 1e15}] \
        [lindex $psd 0] [expr {[lindex $psd_f 0] / 1e3}] [lindex $psd end] [expr {[lindex $psd_f end] / 1e6}]]
    return [dict create codes $every delays_s $delays step_s $step inl_s $inl inl_max_s $worst \
        delay0_s $delay0 pushing_s_per_v $pushing jitter_s $jitter comparator_jitter_s $comparator ramp_jitter_s $ramp_part \
        slew_v_per_s $slew psd_f_hz $psd_f psd_s2_per_hz $psd used_codes [expr {[llength $used] - 1}] run_codes [llength $codes]]
}

# Delay pushing of the divider chain in s/V, by block and summed
# vcobuf is driven with the least swing that the tuning runs read in the
# bands of the channels.
proc model::divider {channels} {
    set bands [lmap channel $channels { dict get $channel band }]
    set tank [divider::measured_swing [tcl::mathfunc::min {*}$bands] [tcl::mathfunc::max {*}$bands]]
    set v_cml [timed model_divider_bias { divider::cml_bias }]
    return [timed model_divider_push { divider::pushing [dict get $tank swing] "Vcml ibias_cml 0 $v_cml\n" model_divider_push }]
}

# Whole measurement

# Every block measurement at this corner; returns a dict of params (the parameter
# file's fields) and figures (a list of {name value source} to print)
proc model::measure {} {
    set filter_hz 2e6

    # Measure the reference path, the pump and the filter
    model::finish [spice::start model_edges [model::edges_deck]]
    set edges [model::edges_results]
    set log [model::finish [spice::start model_pump [model::pump_deck]]]
    set pump [model::pump_results $log [dict get $edges on_fraction]]
    set log [model::finish [spice::start model_filter [model::filter_deck $filter_hz]]]
    set filter [model::filter_results $log $filter_hz]

    # Find the band, control voltage and gain of every channel and share edge
    set tuning [model::tuning]
    set channels [dict get $tuning channels]
    set share_edges [dict get $tuning edges]
    set middle [lindex $channels [expr {[llength $channels] / 2}]]
    set band [dict get $middle band]
    set vctrl [format %.4f [dict get $middle vctrl_v]]
    set f0 [dict get $middle f_hz]
    puts stderr "bench: oscillator noise and pushing at N.f [dict get $middle nf], band $band, vctrl $vctrl V"

    # Kick the tank beside the ripple run, then take the tank's noise and the DTC while the ripple runs on
    set span 100e-9
    set ripple [spice::start model_ripple [model::ripple_deck $band $vctrl $span]]
    set running [list $ripple]
    if {[catch {
        model::finish [model::kick_start $band $vctrl $f0]
        set kicked [model::kick_results $f0]
        set log [model::finish [model::tank_noise_start $band $vctrl $f0 $kicked]]
        set oscillator [model::tank_noise_results $log $kicked $f0 [dict get $middle kvco_hz_per_v]]
        model::finish [model::tail_push_start $band $vctrl]
        set tail [model::tail_results $f0 $kicked]
        set dtc [model::dtc $channels]
        set divider [model::divider $channels]
    } message]} {
        model::abandon $running $message
    }
    model::finish $ripple
    set pushing [model::ripple_results $span]

    # Check the oscillator's noise at 1 MHz against the plan's -110 dBc/Hz
    set l1mhz [model::level_at [dict get $oscillator f_hz] [dict get $oscillator dbc_per_hz] 1e6]
    puts stderr [format "bench: L(1 MHz) %.1f dBc/Hz, %s the plan's -110 dBc/Hz" $l1mhz [expr {$l1mhz <= -110 ? "within" : "above"}]]

    # Gather the parameters and say how each was measured
    set notes [list \
        "measured at [spice::corner] ([spice::vdd] V, [spice::temp] C) on the schematic netlist" \
        [format "channels: band nearest the target at 0.60 V from vco runs at 0.60 V (every band across the range and one beyond each end, found from anchors 16, 22 and 28 read at once and the 1/f^2 guesses), then each band used at 0.35 and 0.85 V and at 0.475 or 0.725 V on the side of each of its points; vctrl and K from the parabola through the three points nearest the solution; every point read %.0f ns after the kick, when the varactor gates have taken up the swing" [expr {$model::settle * 1e9}]] \
        "edges: the channels half a final count of band search (0.5 MHz) either side of the midpoint of two neighbouring bands at 0.60 V, inside the range, each in the band that band search keeps for it there (top of the lower band's share, bottom of the upper's), solved as the channels" \
        "bands: f_mid at 0.60 V for the bands measured there, f_low and f_high at 0.35 and 0.85 V for the bands that the channels and edges use, null elsewhere" \
        [format "icp: mean of up and down at code %d with vctrl held at 0.60 V; step from code %d" $model::cp_code [expr {$model::cp_code + 1}]] \
        [format "pump_noise: .noise of the current into vctrl held at 0.60 V, bias block included, with both pairs on, during the on-time %.1f ps of %.0f ns (reset pulse with ref on both detector inputs), plus the off-state noise for the rest of the cycle; in each state the white part (the output less its devices' flicker generators) is weighted by the state's share of the cycle and the flicker part by the square of the share" [expr {[dict get $edges on_time_s] * 1e12}] [expr {1e9 / $model::reference}]] \
        [format "vco_noise: N.f %s, band %d, vctrl %s V; impulse sensitivity from %d kicks of %.0f fC into the tank in one transient, .noise of the tank's differential current at %d bias points of the cycle (tank ends and the pair's bases held), white part at f0 and flicker generators weighted coherently over the cycle, plus the varactor bias node's noise referred to vctrl times K as FM; the tail source's common-mode noise is in tail_noise" [dict get $middle nf] $band $vctrl $model::kicks [expr {$model::kick_charge * 1e15}] $model::noise_phases] \
        [format "tail_noise: hz_per_a from two runs of %.0f ns of the tank with current led into the centre tap from %s V through %.0f kohm, frequency and current over %.0f to %.0f ns; a2_per_hz is .noise of the summed currents of the held tank (last bias point) from the devices %s; a2_per_hz_2f0 is the same at 2 f0 (from 1.9 to 2.1 f0), and isf2_rad_per_c the second harmonic of the tail's sensitivity, the tank's kicks times half the pair's steering tanh of the base difference over 2 VT at the bias points" \
            [expr {$model::tail_push_stop * 1e9}] [join $model::tail_push_drives " and "] [expr {$model::tail_push_ohm / 1e3}] \
            [expr {$model::tail_push_settle * 1e9}] [expr {$model::tail_push_stop * 1e9}] [join $model::tail_devices " "]] \
        [format "dtc: delays of all 2048 codes composed as the dtc bench composes them from %d codes run in one transient (segment ends and binary weights), step and INL from a least-squares line through them; pushing is the magnitude at code %d from a run at vdd - 10 mV against the same code at the start of the table's run; jitter_s is the rms of an edge's time and jitter_psd the density of the edge sequence up to fref/2, the part above folded in as white noise; both from the held comparator's output noise density (.noise at code 0, div high, ramp held at the trip through %g ohm without its noise, %.0f kHz to %.0f GHz) over the least slew of sense at vdd/2 in the table's run, and the ramp current's noise density (.noise with the ramp held %.2f V above the trip, the comparator off) divided by the ramp current and weighted by span^2 sinc^2 averaged over the ramps (div's edge to the trip of sense) of codes 0 to %d, the codes of one period of the slowest channel that LMS spreads evenly, span(code) = span(0) + code step" \
            [dict get $dtc run_codes] $model::dtc_push_code $model::dtc_hold_ohm [expr {$model::dtc_noise_start / 1e3}] [expr {$model::dtc_noise_stop / 1e9}] $model::dtc_ramp_above [dict get $dtc used_codes]] \
        "kpush and outbuf pushing (magnitudes): 10 mV peak of 10 MHz ripple on every supply of the oscillator and its loads, the phase of vcobuf's output and outbuf's delay demodulated over one ripple period from 30 ns after the kick" \
        [format "filter: R1, C1 and C2 fitted to the AC response at %.0f MHz; C2 includes the pump's output and the oscillator's control input (%.3f pF for the filter alone)" [expr {$filter_hz / 1e6}] [expr {[dict get $filter c2_filter_f] * 1e12}]] \
        [format "divider_pushing: delay pushing of presc, cml2cmos and counter summed, from div's edge with each block's supply %g mV up and down in turn (P %s, %.4g GHz), vcobuf driven with the least tank swing of the channels' bands" \
            [expr {$divider::push_offset * 1e3}] [join $divider::push_setting " S "] [expr {$divider::push_freq / 1e9}]] \
        "refbuf_delay: 50 % of ref_in to 50 % of ref; feedback_delay: DTC delay from div to fb at code 0"]
    set params [dict create \
        corner [spice::corner] vdd [spice::vdd] temp [spice::temp] fref_hz $model::reference \
        r1_ohm [dict get $filter r1_ohm] c1_f [dict get $filter c1_f] c2_f [dict get $filter c2_f] \
        icp_a [dict get $pump icp_a] icp_code $model::cp_code icp_step_a [dict get $pump icp_step_a] \
        pump_noise [dict create f_hz [dict get $pump f_hz] a2_per_hz [dict get $pump a2_per_hz]] \
        vco_noise [dict create f_hz [dict get $oscillator f_hz] dbc_per_hz [dict get $oscillator dbc_per_hz]] \
        channels $channels \
        edges $share_edges \
        bands [model::band_table $tuning] \
        dtc [dict create codes [dict get $dtc codes] delays_s [dict get $dtc delays_s] step_s [dict get $dtc step_s] \
            inl_s [dict get $dtc inl_s] jitter_s [dict get $dtc jitter_s] pushing_s_per_v [dict get $dtc pushing_s_per_v] \
            jitter_psd [dict create f_hz [dict get $dtc psd_f_hz] s2_per_hz [dict get $dtc psd_s2_per_hz]]] \
        tail_noise [dict create f_hz [dict get $tail f_hz] a2_per_hz [dict get $tail a2_per_hz] hz_per_a [dict get $tail hz_per_a] \
            a2_per_hz_2f0 [dict get $tail a2_per_hz_2f0] isf2_rad_per_c [dict get $tail isf2_rad_per_c]] \
        kpush_hz_per_v [dict get $pushing kpush_hz_per_v] outbuf_pushing_s_per_v [dict get $pushing outbuf_pushing_s_per_v] \
        divider_pushing_s_per_v [dict get $divider sum] \
        refbuf_delay_s [dict get $edges refbuf_delay_s] feedback_delay_s [dict get $dtc delay0_s] \
        netlist [file normalize [spice::env NETLIST]] notes $notes]

    # Collect the block figures
    set figures {}
    set gains [lmap channel $channels { dict get $channel kvco_hz_per_v }]
    lappend figures [list l1mhz_dbc $l1mhz "the kicks and the tank's .noise"]
    lappend figures [list icp_ua [expr {[dict get $pump icp_a] * 1e6}] "the pump at code $model::cp_code"]
    lappend figures [list icp_step_ua [expr {[dict get $pump icp_step_a] * 1e6}] "the pump at the next code"]
    lappend figures [list kvco_min_mhz_per_v [expr {[tcl::mathfunc::min {*}$gains] / 1e6}] "the channels' operating points"]
    lappend figures [list kvco_max_mhz_per_v [expr {[tcl::mathfunc::max {*}$gains] / 1e6}] "the channels' operating points"]
    set places [lmap edge $share_edges { dict get $edge vctrl_v }]
    lappend figures [list edge_vctrl_min_v [tcl::mathfunc::min {*}$places] "the share edges' operating points"]
    lappend figures [list edge_vctrl_max_v [tcl::mathfunc::max {*}$places] "the share edges' operating points"]
    lappend figures [list kpush_mhz_per_v [expr {[dict get $pushing kpush_hz_per_v] / 1e6}] "the ripple run"]
    lappend figures [list outbuf_pushing_ps_per_v [expr {[dict get $pushing outbuf_pushing_s_per_v] * 1e12}] "the ripple run"]
    lappend figures [list dtc_step_ps [expr {[dict get $dtc step_s] * 1e12}] "the DTC's table of all 2048 codes"]
    lappend figures [list dtc_inl_ps [expr {[dict get $dtc inl_max_s] * 1e12}] "the DTC's table of all 2048 codes"]
    lappend figures [list dtc_pushing_ps_per_mv [expr {[dict get $dtc pushing_s_per_v] * 1e9}] "the DTC runs"]
    lappend figures [list divider_pushing_ps_per_mv [expr {[dict get $divider sum] * 1e9}] "the divider's stepped-supply run"]
    lappend figures [list dtc_jitter_fs [expr {[dict get $dtc jitter_s] * 1e15}] "the DTC's .noise and delay run"]
    lappend figures [list dtc_comparator_jitter_fs [expr {[dict get $dtc comparator_jitter_s] * 1e15}] "the DTC's .noise and delay run"]
    lappend figures [list tail_push_mhz_per_ma [expr {[dict get $tail hz_per_a] / 1e9}] "the tail push runs"]
    lappend figures [list tail_l1mhz_dbc [dict get $tail l1mhz_dbc] "the tail push runs and the tank's .noise"]
    lappend figures [list tail_2f0_l1mhz_dbc [dict get $tail l2f0_dbc] "the kicks and the tank's .noise at 2 f0"]
    lappend figures [list feedback_delay_ps [expr {[dict get $dtc delay0_s] * 1e12}] "the DTC at code 0"]
    lappend figures [list refbuf_delay_ps [expr {[dict get $edges refbuf_delay_s] * 1e12}] "the reference path run"]
    lappend figures [list r1_kohm [expr {[dict get $filter r1_ohm] / 1e3}] "the filter's AC response"]
    lappend figures [list c1_pf [expr {[dict get $filter c1_f] * 1e12}] "the filter's AC response"]
    lappend figures [list c2_pf [expr {[dict get $filter c2_f] * 1e12}] "the filter's AC response with its loads"]
    return [dict create params $params figures $figures]
}

# Parameter file

# JSON text of a value described by a type: num, int, str, null, or list TYPE, or a dict of keys to types
proc model::json {value type} {
    switch -- [lindex $type 0] {
        num {
            if {$value eq "null"} { return null }
            measure::numbers "a parameter" [list $value]
            return [format %.8g $value]
        }
        int {
            if {![string is integer -strict $value]} { error "'$value' is not an integer" }
            return $value
        }
        str {
            return "\"[string map [list \\ \\\\ \" \\\" \n \\n \t \\t] $value]\""
        }
        list {
            return "\[[join [lmap item $value { json $item [lindex $type 1] }] {, }]\]"
        }
        dict {
            set parts {}
            foreach {key kind} [lindex $type 1] {
                if {![dict exists $value $key]} { error "the parameters lack $key" }
                lappend parts "\"$key\": [json [dict get $value $key] $kind]"
            }
            return "{[join $parts {, }]}"
        }
    }
    error "unknown JSON type $type"
}

# Write params.json from a dict that follows the model's parameter file
proc model::write_params {path params} {
    set channel {dict {nf num f_hz num band int vctrl_v num kvco_hz_per_v num}}
    set type [list dict [list \
        corner str vdd num temp num fref_hz num r1_ohm num c1_f num c2_f num \
        icp_a num icp_code int icp_step_a num \
        pump_noise {dict {f_hz {list num} a2_per_hz {list num}}} \
        vco_noise {dict {f_hz {list num} dbc_per_hz {list num}}} \
        channels [list list $channel] \
        edges [list list {dict {nf num f_hz num band int vctrl_v num kvco_hz_per_v num kind str}}] \
        bands {dict {band {list int} f_low_hz {list num} f_mid_hz {list num} f_high_hz {list num}}} \
        dtc {dict {codes {list int} delays_s {list num} step_s num inl_s {list num} jitter_s num pushing_s_per_v num
            jitter_psd {dict {f_hz {list num} s2_per_hz {list num}}}}} \
        tail_noise {dict {f_hz {list num} a2_per_hz {list num} hz_per_a num a2_per_hz_2f0 num isf2_rad_per_c num}} \
        kpush_hz_per_v num outbuf_pushing_s_per_v num divider_pushing_s_per_v num refbuf_delay_s num feedback_delay_s num \
        netlist str notes {list str}]]
    spice::write_file $path "[json $params $type]\n"
}

# Band table for the parameter file: every band, null where a point was not measured
proc model::band_table {tuning} {
    set table [dict create band {} f_low_hz {} f_mid_hz {} f_high_hz {}]
    set curves [dict get $tuning curves]
    set centre [dict get $tuning centre]
    for {set band 0} {$band < 32} {incr band} {
        dict lappend table band $band
        set low null
        set high null
        set mid [expr {[dict exists $centre $band] ? [dict get $centre $band] : "null"}]
        if {[dict exists $curves $band]} {
            set low [lindex [dict get $curves $band] 0 1]
            set high [lindex [dict get $curves $band] end 1]
        }
        dict lappend table f_low_hz $low
        dict lappend table f_mid_hz $mid
        dict lappend table f_high_hz $high
    }
    return $table
}

# Run the model on a parameter file and return its figures as a dict
proc model::run_model {path} {
    variable here
    set root [file normalize [file join $here .. ..]]
    if {[info exists ::env(PYTHONPATH)] && $::env(PYTHONPATH) ne ""} {
        set ::env(PYTHONPATH) "$root:$::env(PYTHONPATH)"
    } else {
        set ::env(PYTHONPATH) $root
    }
    puts stderr "bench: running the model on $path"
    if {[catch {exec python3 -m model.run $path 2>@ stderr} output]} {
        error "the model failed on $path: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            measure::numbers "the model's $name" [list $value]
            dict set figures $name $value
        }
    }
    if {![dict size $figures]} { error "the model printed no figures" }
    return $figures
}
