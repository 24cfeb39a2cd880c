# Measurements of the detector-and-pump bench

namespace eval pfdcp {}

# Overlap of each up pulse with the dn pulse that it meets, in seconds
# Pulses are given by their rising and falling crossings; a pulse still high at
# the end of the record, or one that meets no pulse of the other side, is skipped.
proc pfdcp::overlaps {up_rises up_falls dn_rises dn_falls} {
    set up [pulses $up_rises $up_falls]
    set dn [pulses $dn_rises $dn_falls]
    set found {}
    foreach pulse $up {
        lassign $pulse up_start up_stop
        foreach other $dn {
            lassign $other dn_start dn_stop
            set start [expr {max($up_start, $dn_start)}]
            set stop [expr {min($up_stop, $dn_stop)}]
            if {$stop > $start} {
                lappend found [expr {$stop - $start}]
                break
            }
        }
    }
    if {![llength $found]} { error "no up pulse overlaps a dn pulse" }
    return $found
}

# Pair each rising crossing with the next falling one: a list of {start stop}
proc pfdcp::pulses {rises falls} {
    measure::numbers "the rising crossings" $rises 1
    measure::numbers "the falling crossings" $falls 1
    set found {}
    foreach start $rises {
        foreach stop $falls {
            if {$stop > $start} {
                lappend found [list $start $stop]
                break
            }
        }
    }
    return $found
}

# Amplitude of the tone at freq over the one period that starts at start
# The drift of the mean from the period before is taken out first, so that
# a slow ramp of vctrl does not read as a tone.
proc pfdcp::period_tone {times values start freq} {
    measure::numbers "the time column" $times 2
    measure::numbers "the value column" $values 2
    if {[llength $times] != [llength $values]} { error "the time and value columns differ in length" }
    set period [expr {1.0 / $freq}]
    set before [expr {$start - $period}]
    set stop [expr {$start + $period}]
    if {$before < [lindex $times 0] || $stop > [lindex $times end]} {
        error "the record does not hold two whole periods before [format %.4g $stop] s"
    }
    set drift [expr {[measure::average $times $values $start $stop] - [measure::average $times $values $before $start]}]
    set pairs {}
    foreach time $times value $values {
        if {$time >= $start && $time < $stop} {
            lappend pairs [list $time [expr {$value - $drift * ($time - $start) / $period}]]
        }
    }
    return [measure::tone_fit $pairs $freq]
}

# Next offset of a secant search for zero charge: offsets and charges of the last two runs
proc pfdcp::secant {offsets charges} {
    measure::numbers "the offsets" $offsets 2
    measure::numbers "the charges" $charges 2
    lassign [lrange $offsets end-1 end] o0 o1
    lassign [lrange $charges end-1 end] q0 q1
    if {$q1 == $q0} { error "two runs gave the same charge, so the offset cannot be interpolated" }
    return [expr {$o1 - $q1 * ($o1 - $o0) / ($q1 - $q0)}]
}

# Largest up and down mismatch in percent of their mean, over matched lists of currents
proc pfdcp::mismatch_pct {up down} {
    measure::numbers "the up currents" $up 1
    measure::numbers "the down currents" $down 1
    if {[llength $up] != [llength $down]} { error "the up and down sweeps differ in length" }
    set largest 0.0
    foreach a $up b $down {
        if {$a <= 0 || $b <= 0} { error "a pump current is not positive ($a, $b)" }
        set largest [expr {max($largest, 200.0 * abs($a - $b) / ($a + $b))}]
    }
    return $largest
}

# Value of a sweep at x, by linear interpolation
proc pfdcp::at {xs ys x} {
    measure::numbers "the sweep" $xs 2
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($x - $x0) * ($x - $x1) <= 0 && $x1 != $x0} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside the sweep"
}

# Least and greatest of the up and down currents at each of the given control voltages
proc pfdcp::current_range {sweep up down points} {
    measure::numbers "the up currents" $up 2
    measure::numbers "the down currents" $down 2
    measure::numbers "the control voltages" $points 1
    if {[llength $up] != [llength $sweep] || [llength $down] != [llength $sweep]} {
        error "the pump sweeps and their control voltages differ in length"
    }
    set currents {}
    foreach point $points {
        lappend currents [at $sweep $up $point] [at $sweep $down $point]
    }
    foreach current $currents {
        if {$current <= 0} { error "a pump current is not positive ($current)" }
    }
    return [list [tcl::mathfunc::min {*}$currents] [tcl::mathfunc::max {*}$currents]]
}

# PWL text of a clock with one rising edge at each of the given times
# Each pulse rises and falls in rise seconds and stays high for high seconds.
proc pfdcp::pulse_train {edges high rise level} {
    measure::numbers "the edge times" $edges 1
    measure::numbers "the pulse timing" [list $high $rise $level] 3
    if {$high <= 0 || $rise <= 0} { error "the pulse width and rise time must be positive" }
    set points [list 0 0]
    set last 0.0
    foreach edge $edges {
        if {$edge <= $last} { error "the edge at [format %.4g $edge] s does not follow the pulse before it" }
        lappend points $edge 0 [expr {$edge + $rise}] $level [expr {$edge + $rise + $high}] $level [expr {$edge + 2 * $rise + $high}] 0
        set last [expr {$edge + 2 * $rise + $high}]
    }
    set text {}
    foreach {time value} $points { append text [format " %.6g %.6g" $time $value] }
    return "PWL([string trim $text])"
}

# Width of the one pulse that starts in each window, from lists of {start stop}
proc pfdcp::widths_in {pulses starts period} {
    measure::numbers "the window starts" $starts 1
    set found {}
    foreach start $starts {
        set inside {}
        foreach pulse $pulses {
            lassign $pulse rise fall
            if {$rise >= $start && $rise < $start + $period} { lappend inside [expr {$fall - $rise}] }
        }
        if {[llength $inside] != 1} {
            error "[llength $inside] pulses start in the window at [format %.4g $start] s, not one"
        }
        lappend found [lindex $inside 0]
    }
    return $found
}

# Up and down currents from four cycles: two with fb late by different amounts, then two with fb early
# Each cycle's charge is Iup times its up width, less Idown times its down width,
# plus the charge of its edges. Two cycles of the same kind have the same edges,
# so their difference leaves only the currents, and the two differences fix both.
proc pfdcp::pump_currents {charges up_widths down_widths} {
    foreach {what list} [list "the cycle charges" $charges "the up widths" $up_widths "the down widths" $down_widths] {
        measure::numbers $what $list 4
        if {[llength $list] != 4} { error "$what hold [llength $list] values, not 4" }
    }
    lassign $charges q1 q2 q3 q4
    lassign $up_widths u1 u2 u3 u4
    lassign $down_widths d1 d2 d3 d4
    set late_up [expr {$u2 - $u1}]
    set late_down [expr {$d2 - $d1}]
    set early_up [expr {$u4 - $u3}]
    set early_down [expr {$d4 - $d3}]
    set det [expr {$early_up * $late_down - $late_up * $early_down}]
    if {abs($det) <= 1e-6 * max(abs($late_up), abs($early_down)) ** 2} {
        error "the late and early pairs do not differ in width, so the currents cannot be told apart"
    }
    set up [expr {(($q4 - $q3) * $late_down - ($q2 - $q1) * $early_down) / $det}]
    set down [expr {($late_up * ($q4 - $q3) - $early_up * ($q2 - $q1)) / $det}]
    return [list $up $down]
}

# Largest distance of b from a within the window from start to stop, over matched samples
proc pfdcp::largest_excursion {times a b start stop} {
    measure::numbers "the time column" $times 2
    measure::numbers "the first column" $a 2
    measure::numbers "the second column" $b 2
    if {[llength $times] != [llength $a] || [llength $times] != [llength $b]} { error "the columns differ in length" }
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "the record does not cover [format %.4g $start] to [format %.4g $stop] s"
    }
    set largest ""
    foreach time $times x $a y $b {
        if {$time < $start || $time > $stop} continue
        set distance [expr {abs($y - $x)}]
        if {$largest eq "" || $distance > $largest} { set largest $distance }
    }
    if {$largest eq ""} { error "no sample lies in the window" }
    return $largest
}
