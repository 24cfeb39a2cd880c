# Band choice and hold across temperature

namespace eval temphold {
    # One final count of band search at W = 256, in Hz
    variable count_hz 1e6
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Supplies that each sign-off corner's run covers with its own process and passives
    # The five runs cover tt, ss and ff at 1.14 and 1.26 V once each; a corner
    # not in the table covers its own supply.
    variable coverage {typ {1.14 1.26} slow 1.14 cold 1.26 fast 1.26 hot 1.14}
}

# Supplies in V that the run at a corner covers
proc temphold::supplies {corner} {
    variable coverage
    if {[dict exists $coverage $corner]} { return [dict get $coverage $corner] }
    return [list [spice::vdd]]
}

# Header text of a corner at another supply: the .param vdd line replaced
proc temphold::header_at {text supply} {
    measure::numbers "the supply" [list $supply] 1
    set count [regsub -all -line {^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$} $text ".param vdd=$supply" text]
    if {$count != 1} { error "the corner's header sets vdd $count times, not once" }
    return $text
}

# Run a script in the caller's scope with every deck at another supply
# The script's decks read a header whose vdd is the supply, and spice::vdd
# returns it, so the band, code and enable levels follow.
proc temphold::at_supply {supply script} {
    set saved [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_VDD)]
    set path [file join [spice::dir] header_$supply.spice]
    spice::write_file $path [header_at [spice::read_file [spice::env HEADER]] $supply]
    set ::env(SIGNOFF_HEADER) $path
    set ::env(SIGNOFF_VDD) $supply
    try {
        uplevel 1 $script
    } finally {
        lassign $saved ::env(SIGNOFF_HEADER) ::env(SIGNOFF_VDD)
    }
}

# Channels that band search places at the edges of the bands' shares, and the range's ends
# centres: band -> frequency at the search point. Each pair of neighbouring
# bands shares the channels at the midpoint of their centres: band search keeps
# the lower band up to half a final count above it (the top of that band's
# share) and the upper band from half a count below it (the bottom of its
# share). Each end of the range takes every band that band search may keep
# for it. The result is a list of dicts: f_hz, band and kind (top, bottom or end).
proc temphold::share_points {centres low high} {
    variable count_hz
    measure::numbers "the range" [list $low $high] 2
    if {$high <= $low} { error "the range's top must lie above its bottom" }
    set points {}
    foreach target [list $low $high] {
        foreach band [chosen $centres $target] { lappend points [dict create f_hz $target band $band kind end] }
    }
    foreach band [lsort -integer [dict keys $centres]] {
        set next [expr {$band + 1}]
        if {![dict exists $centres $next]} continue
        set lower [dict get $centres $band]
        set upper [dict get $centres $next]
        if {$upper <= $lower} { error "band $next runs below band $band at the search point" }
        set middle [expr {($lower + $upper) / 2.0}]
        set top [expr {$middle + $count_hz / 2.0}]
        set bottom [expr {$middle - $count_hz / 2.0}]
        if {$top >= $low && $top <= $high} { lappend points [dict create f_hz $top band $band kind top] }
        if {$bottom >= $low && $bottom <= $high} { lappend points [dict create f_hz $bottom band $next kind bottom] }
    }
    return $points
}

# Bands to measure at the search point before the shares across a range are known
# centres: band -> frequency measured so far. The result names the bands still
# missing: every band between the nearest bands of the range's ends, and one
# beyond each of those, so every edge inside the range and each end have both
# neighbours measured.
proc temphold::missing_bands {centres low high} {
    set first [nearest $centres $low]
    set last [nearest $centres $high]
    set wanted {}
    for {set band [expr {max(0, min($first, $last) - 1)}]} {$band <= min(31, max($first, $last) + 1)} {incr band} {
        if {![dict exists $centres $band]} { lappend wanted $band }
    }
    return $wanted
}

# Band guessed for a target from band low (0 unless given) and band 31, since 1/f^2 falls linearly with the code
proc temphold::guess {f0 f31 target {low 0}} {
    measure::numbers "the guess inputs" [list $f0 $f31 $target] 3
    if {$f0 <= 0 || $f31 <= $f0 || $target <= 0} { error "band 31 must run above band $low, and the target must be positive" }
    set guess [expr {$low + (31.0 - $low) * (1.0 / $f0**2 - 1.0 / $target**2) / (1.0 / $f0**2 - 1.0 / $f31**2)}]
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
# The slope is taken on the one piece that serves vctrl: pieces meet midway
# between points with a step in slope, and a difference across that seam
# read 276 MHz/V where either piece gives about 84.
proc temphold::gain {curve vctrl} {
    lassign [segment $curve $vctrl] kind points
    set pieces [lsort -real -index 0 $points]
    if {$kind eq "line"} {
        lassign $pieces p0 p1
        set slope [expr {([lindex $p1 1] - [lindex $p0 1]) / ([lindex $p1 0] - [lindex $p0 0])}]
    } else {
        set slope [expr {([vco::parabola $pieces [expr {$vctrl + 1e-3}]] - [vco::parabola $pieces [expr {$vctrl - 1e-3}]]) / 2e-3}]
    }
    if {$slope <= 0} { error "the oscillator gain is not positive near vctrl [format %.3f $vctrl] V" }
    return $slope
}

# Closed-loop bandwidth in MHz from the phase-domain model, with the loop's parts at the
# temperature held (a dict of loop_parts) and the pump at the logic's code for the band;
# returns the bandwidth, the phase margin, the code and its current
proc temphold::bandwidth {kvco n band parts} {
    variable root
    measure::numbers "the loop inputs" [list $kvco $n $band] 3
    foreach key {icp_a icp_step_a r1_ohm c1_f c2_f delay_s} {
        if {![dict exists $parts $key]} { error "the loop's parts lack $key" }
        measure::numbers "the loop's $key" [list [dict get $parts $key]]
    }
    set path $root
    if {[info exists ::env(PYTHONPATH)] && $::env(PYTHONPATH) ne ""} { append path : $::env(PYTHONPATH) }
    set arguments [list --kvco $kvco --n $n --band $band --icp [dict get $parts icp_a] --icp-code $model::cp_code \
        --icp-step [dict get $parts icp_step_a] --r1 [dict get $parts r1_ohm] --c1 [dict get $parts c1_f] \
        --c2 [dict get $parts c2_f] --delay [dict get $parts delay_s]]
    if {[catch {exec env PYTHONPATH=$path python3 -m model.loop {*}$arguments 2>@1} output]} {
        error "python3 -m model.loop failed: $output"
    }
    set result [dict create]
    foreach name {bw_mhz pm_deg cp_code icp_ua} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $output -> value] || ![string is double -strict $value] || $value != $value} {
            error "python3 -m model.loop printed no $name: $output"
        }
        dict set result $name $value
    }
    return $result
}

# Finish a deck run at temp, which may differ from the corner's
proc temphold::finish {handle temp} {
    set name [lindex $handle 0]
    if {[catch {spice::finish $handle} log]} {
        if {![regexp {ran at \S+ C, not at the corner's} $log]} { error $log }
        set log [spice::read_file [lindex $handle 2]]
    }
    vco::check_temperature $name $log $temp
    return $log
}

# Pump current at the model's code and the next, with vctrl held at the centre, at temp
proc temphold::pump_deck {temp} {
    set vdd [spice::vdd]
    set code $model::cp_code
    set body "Vdd vdd 0 {vdd}\n[model::bias_lines $code]\nRcp_en high cp_en 1k\nRpreset 0 preset 1k\n"
    foreach name {up upb dn dnb} level {0 {{vdd}} 0 {{vdd}}} {
        append body "V$name ${name}_drive 0 $level\nR$name ${name}_drive $name 1k\n"
    }
    append body "Xcp up upb dn dnb ibias_cp cp_en preset vpre vctrl vdd 0 cp\nVhold vctrl 0 $model::centre\n"
    append body "* run at $temp C, not at the corner's temperature\n.temp $temp\n.control\n"
    foreach {name up dn at} [list up_code 1 0 $code dn_code 0 1 $code up_above 1 0 [expr {$code + 1}] dn_above 0 1 [expr {$code + 1}]] {
        append body "alter vup dc = [expr {$up ? $vdd : 0}]\nalter vupb dc = [expr {$up ? 0 : $vdd}]\n"
        append body "alter vdn dc = [expr {$dn ? $vdd : 0}]\nalter vdnb dc = [expr {$dn ? 0 : $vdd}]\n"
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            append body "alter vcode$bit dc = [expr {($at >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append body "op\nlet $name = i(vhold)\nprint $name\n"
    }
    append body ".endc\n"
    return $body
}

# Mean of up and down at the code, and the step to the next code, from the pump deck's log
proc temphold::pump_results {log} {
    set currents [model::pump_currents $log]
    return [dict create icp_a [dict get $currents icp_a] icp_step_a [dict get $currents icp_step_a]]
}

# The loop's parts at temp: the pump's current and step, the filter with its loads, and
# the DTC's delay at code 0, as the model bench measures them at its corner
proc temphold::loop_parts {temp {tag ""}} {
    set filter_hz 2e6
    set tag [string cat $tag $temp]
    set log [finish [spice::start temphold_pump_$tag [pump_deck $temp]] $temp]
    set parts [pump_results $log]
    set body "[model::filter_deck $filter_hz]\n* run at $temp C, not at the corner's temperature\n.temp $temp\n"
    set log [finish [spice::start temphold_filter_$tag $body] $temp]
    set parts [dict merge $parts [model::filter_results $log $filter_hz]]

    # DTC at code 0 after its warmup codes, without the detectors, as in the model bench
    set codes [concat $dtc::warmup {0}]
    set table [file join [spice::dir] temphold_dtc_$tag.dat]
    set stop [expr {$dtc::start + [llength $codes] * $dtc::period}]
    set body "[dtc::body $codes {{vdd}} 0]\n* run at $temp C, not at the corner's temperature\n.temp $temp\n"
    # Shunt every node by 1 Tohm: at ss and -40 C the bias block's operating point failed
    # to converge without it (the delay moves by under 0.1 ps where both converge)
    append body ".option method=trap trtol=0.05 rshunt=1e12\n.tran 1n [format %.6e $stop] 0 1n\n"
    append body ".control\nrun\nwrdata $table v(div) v(fb)\n.endc\n"
    finish [spice::start temphold_dtc_$tag $body] $temp
    lassign [spice::read_table $table] times div fb
    set delays [dtc::edge_delays $times $div $fb [expr {[spice::vdd] / 2.0}] [llength $codes] [llength $dtc::warmup] temphold_dtc_$tag]
    dict set parts delay_s [expr {[lindex $delays 0] * 1e-12}]
    puts stderr [format "bench: at %s V and %g C the pump gives %.2f uA at code %d, %.2f uA a code; R1 %.3f kohm, C1 %.3f pF, C2 %.3f pF; DTC %.1f ps at code 0" \
        [spice::vdd] $temp [expr {[dict get $parts icp_a] * 1e6}] $model::cp_code [expr {[dict get $parts icp_step_a] * 1e6}] \
        [expr {[dict get $parts r1_ohm] / 1e3}] [expr {[dict get $parts c1_f] * 1e12}] [expr {[dict get $parts c2_f] * 1e12}] \
        [expr {[dict get $parts delay_s] * 1e12}]]
    return $parts
}
