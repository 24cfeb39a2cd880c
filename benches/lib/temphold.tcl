# Band choice and hold across temperature

namespace eval temphold {
    # One final count of band search at W = 256, in Hz
    variable count_hz 1e6
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Band guessed for a target from bands 0 and 31, since 1/f^2 falls linearly with the code
proc temphold::guess {f0 f31 target} {
    measure::numbers "the guess inputs" [list $f0 $f31 $target] 3
    if {$f0 <= 0 || $f31 <= $f0 || $target <= 0} { error "band 31 must run above band 0, and the target must be positive" }
    set guess [expr {31.0 * (1.0 / $f0**2 - 1.0 / $target**2) / (1.0 / $f0**2 - 1.0 / $f31**2)}]
    return [expr {min(31, max(0, int(round($guess))))}]
}

# A band and its neighbours inside 0 to 31
proc temphold::neighbours {band} {
    return [lmap b [list [expr {$band - 1}] $band [expr {$band + 1}]] { if {$b < 0 || $b > 31} continue; set b }]
}

# Band whose frequency (a dict band -> Hz) is nearest the target
proc temphold::nearest {frequencies target} {
    if {![dict size $frequencies]} { error "no band frequencies to choose from" }
    set best ""
    dict for {band frequency} $frequencies {
        set miss [expr {abs($frequency - $target)}]
        if {$best eq "" || $miss < $best_miss} {
            set best $band
            set best_miss $miss
        }
    }
    return $best
}

# Bands that band search can keep: the nearest, and any other within one final count of it
proc temphold::chosen {frequencies target} {
    variable count_hz
    set best [nearest $frequencies $target]
    set best_miss [expr {abs([dict get $frequencies $best] - $target)}]
    set kept {}
    dict for {band frequency} $frequencies {
        if {abs($frequency - $target) <= $best_miss + $count_hz} { lappend kept $band }
    }
    return [lsort -integer $kept]
}

# Frequency at vctrl on a curve of {vctrl Hz} points, rising in vctrl
# Inside the curve it is the parabola through the three nearest points;
# beyond it, the straight line through the last two.
proc temphold::frequency {curve vctrl} {
    lassign [segment $curve $vctrl] kind points
    if {$kind eq "line"} {
        lassign $points p0 p1
        lassign $p0 x0 y0
        lassign $p1 x1 y1
        return [expr {$y0 + ($y1 - $y0) * ($vctrl - $x0) / ($x1 - $x0)}]
    }
    return [vco::parabola $points $vctrl]
}

# Points that frequency and solve use near vctrl
proc temphold::segment {curve vctrl} {
    if {[llength $curve] < 3} { error "a curve needs at least three points" }
    foreach point $curve { measure::numbers "a curve point" $point 2 }
    set curve [lsort -real -index 0 $curve]
    if {$vctrl < [lindex $curve 0 0]} { return [list line [lrange $curve 0 1]] }
    if {$vctrl > [lindex $curve end 0]} { return [list line [lrange $curve end-1 end]] }
    set last [expr {[llength $curve] - 3}]
    set first 0
    for {set i 0} {$i <= $last} {incr i} {
        if {abs([lindex $curve [expr {$i + 1}] 0] - $vctrl) <= abs([lindex $curve [expr {$first + 1}] 0] - $vctrl)} { set first $i }
    }
    return [list parabola [lrange $curve $first [expr {$first + 2}]]]
}

# Control voltage and local gain for a target on a curve of {vctrl Hz} points
# A target outside the curve gives a vctrl outside it, by the end's straight line.
proc temphold::solve {curve target} {
    measure::numbers "the target" [list $target] 1
    set sorted [lsort -real -index 0 $curve]
    foreach p0 [lrange $sorted 0 end-1] p1 [lrange $sorted 1 end] {
        if {[lindex $p1 1] <= [lindex $p0 1]} { error "the curve does not rise from [lindex $p0 0] to [lindex $p1 0] V" }
    }

    # Bisect, since the piecewise curve may not suit Newton where its pieces meet
    set low [expr {[lindex $sorted 0 0] - 1.0}]
    set high [expr {[lindex $sorted end 0] + 1.0}]
    if {[frequency $sorted $low] > $target || [frequency $sorted $high] < $target} {
        error "no vctrl within 1 V of the curve reaches [format %.6g $target] Hz"
    }
    for {set k 0} {$k < 60} {incr k} {
        set vctrl [expr {($low + $high) / 2.0}]
        if {[frequency $sorted $vctrl] < $target} { set low $vctrl } else { set high $vctrl }
    }
    set vctrl [expr {($low + $high) / 2.0}]
    return [dict create vctrl $vctrl kvco [gain $sorted $vctrl]]
}

# Local slope in Hz/V, which must be positive
proc temphold::gain {curve vctrl} {
    set slope [expr {([frequency $curve [expr {$vctrl + 1e-3}]] - [frequency $curve [expr {$vctrl - 1e-3}]]) / 2e-3}]
    if {$slope <= 0} { error "the oscillator gain is not positive near vctrl [format %.3f $vctrl] V" }
    return $slope
}

# Closed-loop bandwidth in MHz from the phase-domain model
proc temphold::bandwidth {kvco icp n} {
    variable root
    measure::numbers "the loop inputs" [list $kvco $icp $n] 3
    set path $root
    if {[info exists ::env(PYTHONPATH)] && $::env(PYTHONPATH) ne ""} { append path : $::env(PYTHONPATH) }
    if {[catch {exec env PYTHONPATH=$path python3 -m model.loop --kvco $kvco --icp $icp --n $n 2>@1} output]} {
        error "python3 -m model.loop failed: $output"
    }
    if {![regexp -line {^\s*bw_mhz\s*=\s*(\S+)\s*$} $output -> bw] || ![string is double -strict $bw] || $bw != $bw} {
        error "python3 -m model.loop printed no bandwidth: $output"
    }
    return $bw
}
