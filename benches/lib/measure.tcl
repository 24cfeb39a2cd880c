# Measurements on simulated waveforms

namespace eval measure {}

# Refuse a list that is empty or holds anything but finite numbers
proc measure::numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {double($value)}} number] || $number != $number || abs($number) == Inf} {
            error "$what holds '$value', which is not a finite number"
        }
    }
    return $values
}

# Times at which a waveform crosses a level, by linear interpolation
proc measure::crossings {times values level {edge rise}} {
    numbers "the time column" $times 2
    numbers "the value column" $values 2
    if {[llength $times] != [llength $values]} {
        error "the time and value columns differ in length"
    }
    if {$edge ni {rise fall}} { error "edge is rise or fall, not '$edge'" }
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set current [expr {$value - $level}]
        if {$time < $previous_time} { error "the time column goes backwards at $time" }
        set rising [expr {$previous < 0 && $current >= 0}]
        set falling [expr {$previous > 0 && $current <= 0}]
        if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
            lappend found [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $current)}]
        }
        set previous_time $time
        set previous $current
    }
    return $found
}

# Mean frequency between the first and last rising crossings
proc measure::frequency {times values level} {
    set edges [crossings $times $values $level rise]
    if {[llength $edges] < 2} { error "fewer than two rising crossings of $level" }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Frequency of each cycle, placed at the middle of the cycle: a list of {time frequency}
proc measure::cycle_frequencies {edges} {
    numbers "the edge list" $edges 2
    set pairs {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        if {$stop <= $start} { error "the edges are not in time order at $stop" }
        lappend pairs [list [expr {($start + $stop) / 2.0}] [expr {1.0 / ($stop - $start)}]]
    }
    return $pairs
}

# Amplitude of the tone at freq in samples (time value pairs), by least squares on a
# sine, a cosine and a constant, and with trend 1 a straight line too. The line takes
# up what is left of a start's settling, which a fit over one period would otherwise
# read as part of the tone.
proc measure::tone_fit {pairs freq {trend 0}} {
    set size [expr {$trend ? 4 : 3}]
    if {[llength $pairs] < 2 * $size} { error "a tone fit needs at least [expr {2 * $size}] samples" }
    if {$freq <= 0} { error "the tone's frequency must be positive" }
    set w [expr {2.0 * acos(-1) * $freq}]
    set first [lindex $pairs 0 0]
    set span [expr {[lindex $pairs end 0] - $first}]
    if {$trend && $span * $freq < 0.99} { error "the samples span less than one period of the tone" }

    # Accumulate the normal equations
    set m [lrepeat $size [lrepeat $size 0.0]]
    set v [lrepeat $size 0.0]
    foreach pair $pairs {
        lassign [numbers "a sample" $pair 2] time value
        set basis [list [expr {sin($w * $time)}] [expr {cos($w * $time)}] 1.0]
        if {$trend} { lappend basis [expr {($time - $first) / $span - 0.5}] }
        for {set i 0} {$i < $size} {incr i} {
            lset v $i [expr {[lindex $v $i] + [lindex $basis $i] * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve $m $v] a b
    return [expr {hypot($a, $b)}]
}

# Solve a square linear system by Gaussian elimination with partial pivoting
proc measure::solve {m v} {
    set n [llength $v]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $m $row $col]) > abs([lindex $m $pivot $col])} { set pivot $row }
        }
        if {abs([lindex $m $pivot $col]) < 1e-300} { error "the samples do not resolve the fit" }
        if {$pivot != $col} {
            set swap [lindex $m $col]; lset m $col [lindex $m $pivot]; lset m $pivot $swap
            set swap [lindex $v $col]; lset v $col [lindex $v $pivot]; lset v $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $m $row $col] / [lindex $m $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset m $row $k [expr {[lindex $m $row $k] - $factor * [lindex $m $col $k]}]
            }
            lset v $row [expr {[lindex $v $row] - $factor * [lindex $v $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $v $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $m $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $m $row $row]}]
    }
    return $x
}

# Pushing gain K in Hz/V from edges under a supply ripple of vm volts peak at fm
proc measure::pushing_hz_per_v {edges vm fm {trend 1}} {
    if {$vm <= 0} { error "the ripple amplitude must be positive" }
    return [expr {[tone_fit [cycle_frequencies $edges] $fm $trend] / $vm}]
}

# Spur from a supply ripple: narrowband FM, sideband beta/2 with beta = K Vm / fm
proc measure::supply_spur_dbc {k_hz_per_v vm fm} {
    numbers "the spur inputs" [list $k_hz_per_v $vm $fm] 3
    if {$k_hz_per_v <= 0 || $vm <= 0 || $fm <= 0} { error "K, Vm and fm must be positive" }
    return [expr {20.0 * log10($k_hz_per_v * $vm / (2.0 * $fm))}]
}

# Reference spur from a ripple of amplitude a_volts at f_ref on vctrl
proc measure::reference_spur_dbc {k_hz_per_v a_volts f_ref} {
    return [supply_spur_dbc $k_hz_per_v $a_volts $f_ref]
}

# fb minus ref for each reference edge that has a feedback edge within half a period
proc measure::phase_errors {ref_edges fb_edges} {
    numbers "the reference edges" $ref_edges 2
    numbers "the feedback edges" $fb_edges 1
    set half [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1) / 2.0}]
    set errors {}
    set k 0
    foreach ref $ref_edges {
        while {$k < [llength $fb_edges] - 1 && [lindex $fb_edges [expr {$k + 1}]] <= $ref + $half} { incr k }
        set difference [expr {[lindex $fb_edges $k] - $ref}]
        if {abs($difference) < $half} { lappend errors $difference }
    }
    return $errors
}

# Largest phase error and mean frequency error over the last cycles reference periods
proc measure::lock_figures {ref_edges fb_edges cycles} {
    numbers "the reference edges" $ref_edges [expr {$cycles + 1}]
    set window [lrange $ref_edges end-$cycles end]
    set errors [phase_errors $window $fb_edges]
    if {[llength $errors] != $cycles + 1} {
        error "only [llength $errors] of [expr {$cycles + 1}] reference edges in the window have a feedback edge near them"
    }
    set worst 0.0
    foreach difference $errors {
        if {abs($difference) > abs($worst)} { set worst $difference }
    }
    set ref_span [expr {[lindex $window end] - [lindex $window 0]}]
    set fb_span [expr {$ref_span + [lindex $errors end] - [lindex $errors 0]}]
    set ppm [expr {($ref_span / $fb_span - 1.0) * 1e6}]
    return [dict create phase_error [expr {abs($worst)}] signed_phase_error $worst freq_error_ppm $ppm]
}

# Frequency error in ppm
proc measure::ppm {frequency target} {
    numbers "the frequencies" [list $frequency $target] 2
    if {$target <= 0} { error "the target frequency must be positive" }
    return [expr {($frequency / $target - 1.0) * 1e6}]
}

# Supply power in mW from the mean current drawn from the supply, in amperes
proc measure::power_mw {vdd current} {
    numbers "the supply figures" [list $vdd $current] 2
    if {$vdd <= 0} { error "the supply voltage must be positive" }
    return [expr {abs($vdd * $current) * 1e3}]
}

# Mean of samples over a window, by the trapezoid rule
proc measure::average {times values from to} {
    numbers "the time column" $times 2
    numbers "the value column" $values 2
    if {$to <= $from} { error "the window is empty" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} { error "the window lies outside the samples" }
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a || $t1 <= $t0} continue
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + ($va + $vb) / 2.0 * ($b - $a)}]
    }
    return [expr {$sum / ($to - $from)}]
}

# Least overlap of adjacent bands: table is a dict band -> list of frequencies in Hz over the control window
proc measure::band_overlap_mhz {table} {
    if {[dict size $table] < 2} { error "the tuning table needs at least two bands" }
    set bands [lsort -integer [dict keys $table]]
    set least Inf
    foreach band [lrange $bands 0 end-1] next [lrange $bands 1 end] {
        if {$next != $band + 1} { error "the tuning table lacks band [expr {$band + 1}]" }
        set a [numbers "band $band" [dict get $table $band] 2]
        set b [numbers "band $next" [dict get $table $next] 2]
        set low [expr {max([tcl::mathfunc::min {*}$a], [tcl::mathfunc::min {*}$b])}]
        set high [expr {min([tcl::mathfunc::max {*}$a], [tcl::mathfunc::max {*}$b])}]
        set least [expr {min($least, ($high - $low) / 1e6)}]
    }
    return $least
}

# Span of the DTC from code 0 to full scale: delays in ps indexed by code
proc measure::dtc_range_ps {delays} {
    numbers "the DTC delays" $delays 2
    return [expr {[lindex $delays end] - [lindex $delays 0]}]
}

# Largest step between adjacent codes, as a magnitude
proc measure::dtc_step_max_ps {delays} {
    numbers "the DTC delays" $delays 2
    set largest 0.0
    foreach a [lrange $delays 0 end-1] b [lrange $delays 1 end] {
        set largest [expr {max($largest, abs($b - $a))}]
    }
    return $largest
}

# Largest deviation from the least-squares line through the delays
proc measure::dtc_inl_ps {delays} {
    numbers "the DTC delays" $delays 2
    set n [llength $delays]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set code 0
    foreach delay $delays {
        set sx [expr {$sx + $code}]; set sy [expr {$sy + $delay}]
        set sxx [expr {$sxx + $code * $code}]; set sxy [expr {$sxy + $code * $delay}]
        incr code
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set largest 0.0
    set code 0
    foreach delay $delays {
        set largest [expr {max($largest, abs($delay - $offset - $slope * $code))}]
        incr code
    }
    return $largest
}

# Value of a waveform at time t, by linear interpolation between its samples
proc measure::value_at {times values t} {
    numbers "the time column" $times 2
    numbers "the value column" $values 2
    numbers "the time" [list $t]
    if {[llength $times] != [llength $values]} { error "the time and value columns differ in length" }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "the time $t lies outside the samples" }
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index == [llength $times] - 1} { return [lindex $values end] }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 <= $t0} { return $v0 }
    return [expr {$v0 + ([lindex $values $index+1] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Count of oscillator edges in each div cycle, an edge on a div edge counting in the cycle it ends
proc measure::period_counts {div_edges osc_edges} {
    numbers "the div edges" $div_edges 2
    numbers "the oscillator edges" $osc_edges 1
    set counts {}
    foreach start [lrange $div_edges 0 end-1] stop [lrange $div_edges 1 end] {
        if {$stop <= $start} { error "the div edges are not in time order at $stop" }
        set counted 0
        foreach edge $osc_edges {
            if {$edge > $start && $edge <= $stop} { incr counted }
        }
        lappend counts $counted
    }
    return $counts
}

# Division ratio 2P + S from the levels of the counter inputs p4 to p0, s1 and s0
proc measure::modulus {levels threshold} {
    if {[llength $levels] != 7} { error "the counter has 7 inputs (p4 to p0, s1, s0), not [llength $levels]" }
    numbers "the counter inputs and threshold" [concat $levels [list $threshold]] 8
    set word 0
    foreach level $levels { set word [expr {2 * $word + ($level > $threshold)}] }
    set p [expr {$word >> 2}]
    if {$p < 10} { error "P = $p is below 10, the least the counter supports" }
    return [expr {2 * $p + ($word & 3)}]
}

# Edges from start to start + span
proc measure::window {edges start span} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $start + $span} { lappend kept $edge }
    }
    return $kept
}

# Delay from each input edge to the first output edge after it, as {time delay} pairs
# An input edge whose output edge lies more than limit later is skipped.
proc measure::edge_delays {inputs outputs limit} {
    numbers "the input edges" $inputs 1
    numbers "the output edges" $outputs 1
    set pairs {}
    set k 0
    set count [llength $outputs]
    foreach edge $inputs {
        while {$k < $count && [lindex $outputs $k] <= $edge} { incr k }
        if {$k == $count} break
        set delay [expr {[lindex $outputs $k] - $edge}]
        if {$delay <= $limit} { lappend pairs [list $edge $delay] }
    }
    return $pairs
}

# Delay of the fundamental for each cycle: the mean of the rising-edge delay and
# the falling-edge delay that follows it, placed at the rising input edge
proc measure::cycle_delays {in_rise in_fall out_rise out_fall limit} {
    set rising [edge_delays $in_rise $out_rise $limit]
    set falling [edge_delays $in_fall $out_fall $limit]
    if {[llength $rising] < 0.9 * [llength $in_rise]} {
        error "only [llength $rising] of [llength $in_rise] rising input edges have an output edge within $limit s"
    }
    set pairs {}
    set k 0
    set count [llength $falling]
    foreach pair $rising {
        lassign $pair time delay
        while {$k < $count && [lindex $falling $k 0] <= $time} { incr k }
        if {$k == $count} break
        lappend pairs [list $time [expr {($delay + [lindex $falling $k 1]) / 2.0}]]
    }
    if {[llength $pairs] < 0.9 * [llength $rising]} {
        error "only [llength $pairs] of [llength $rising] cycles have both edge delays"
    }
    return $pairs
}

# Mean duty cycle in percent from rising and falling edges of one waveform
proc measure::duty_pct {rises falls} {
    numbers "the rising edges" $rises 2
    numbers "the falling edges" $falls 1
    set high 0.0
    set cycles 0
    set k 0
    set count [llength $falls]
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        while {$k < $count && [lindex $falls $k] <= $start} { incr k }
        if {$k == $count || [lindex $falls $k] >= $stop} {
            error "no falling edge between the rising edges at $start and $stop"
        }
        set high [expr {$high + ([lindex $falls $k] - $start) / ($stop - $start)}]
        incr cycles
    }
    return [expr {100.0 * $high / $cycles}]
}

# Mean of a list
proc measure::mean {values} {
    numbers "the values" $values 1
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Least-squares slope of values against their index
proc measure::slope {values} {
    numbers "the values" $values 2
    set n [llength $values]
    set middle [expr {($n - 1) / 2.0}]
    set mean [mean $values]
    set top 0.0
    set bottom 0.0
    set index 0
    foreach value $values {
        set top [expr {$top + ($index - $middle) * ($value - $mean)}]
        set bottom [expr {$bottom + ($index - $middle) ** 2}]
        incr index
    }
    return [expr {$top / $bottom}]
}

# Least-squares line y = a + b x through two or more points: returns a, b and
# the residue at each point
proc measure::line_fit {xs ys} {
    numbers "the abscissae" $xs 2
    numbers "the ordinates" $ys 2
    if {[llength $xs] != [llength $ys]} { error "the line fit's [llength $xs] abscissae and [llength $ys] ordinates differ in length" }
    set x0 [mean $xs]
    set y0 [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x0) ** 2}]
        set sxy [expr {$sxy + ($x - $x0) * ($y - $y0)}]
    }
    if {$sxx <= 0} { error "the line fit's abscissae are all equal" }
    set b [expr {$sxy / $sxx}]
    set a [expr {$y0 - $b * $x0}]
    return [list $a $b [lmap x $xs y $ys { expr {$y - $a - $b * $x} }]]
}
