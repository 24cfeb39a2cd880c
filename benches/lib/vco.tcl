# Oscillator runs shared by the benches

namespace eval vco {
    # Kick, settling and timing of each point
    # Each point starts at the tank's common mode of the point before, with its
    # ends apart by 9.2 % of that point's swing. Across the coil's 2.2 ohm this
    # sets a coil current near the peak of the final swing, so the frequency is
    # within about 1 MHz of its final value after 0.5 ns. The run stops 1.3
    # cycles after the last timed one, reckoned from the frequency of the point
    # before less 3 %.
    variable kick_ratio 0.046
    variable settle 0.5e-9
    variable cycles 8
    variable step 5e-12
    variable first_guess_hz 3.3e9
    variable first_swing 0.55
    variable retry_steps {4e-12 2.5e-12}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Tank current code that the logic drives for a band, from its bit-true mirror
proc vco::code {band} {
    variable root
    if {![string is integer -strict $band] || $band < 0 || $band > 31} {
        error "band must be an integer from 0 to 31, not '$band'"
    }
    set code [exec python3 -c "import sys; sys.path.insert(0, '$root'); from model.logic import vco_code; print(vco_code($band))"]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "the logic's tank current table gave '$code' for band $band" }
    return $code
}

# Sources of a 5-bit input as 0 or high, MSB first: a list of bit and level
proc vco::levels {value high what} {
    if {![string is integer -strict $value] || $value < 0 || $value > 31} {
        error "$what must be an integer from 0 to 31, not '$value'"
    }
    set levels {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend levels $bit [expr {($value >> $bit) & 1 ? $high : 0}]
    }
    return $levels
}

# Code sources, in the name order vco_code4 ... vco_code0
proc vco::code_levels {code {high {{vdd}}}} { return [levels $code $high "the tank current code"] }

# Band sources, in the name order band4 ... band0
proc vco::band_levels {band {high {{vdd}}}} { return [levels $band $high band] }

# Lines of the oscillator under test with its real loads, supplies included
# The oscillator has a supply source of its own, Vddvco, so its power can be
# read. The band sources are Vband4 ... Vband0, the tank current code sources
# Vvco_code4 ... Vvco_code0 (the logic's code for the band) and the control
# source Vctrl.
proc vco::deck_lines {band vctrl} {
    if {![string is double -strict $vctrl] || $vctrl < 0 || $vctrl > 1.3} {
        error "vctrl must be a voltage from 0 to 1.3 V, not '$vctrl'"
    }
    set lines {
        "* supplies"
        "Vdd vdd 0 {vdd}"
        "Vddvco vdd_vco 0 {vdd}"
        "* the prescaler's supply comes up after the operating point, which its latches lack"
        "Vdd_div_ramp vdd_div_ramp 0 PWL(0 0 0.05n 0 0.25n {vdd})"
        "Vdd_div vdd_div vdd_div_ramp 0"
        ""
        "* band and control inputs through a driver's impedance"
    }
    foreach {bit level} [band_levels $band] {
        lappend lines "Vband$bit band${bit}_drive 0 $level" "Rband$bit band${bit}_drive band$bit 1k"
    }
    lappend lines \
        "Vctrl vctrl_drive 0 $vctrl" \
        "Rctrl vctrl_drive vctrl 1k" \
        "Cctrl vctrl 0 1.8p" \
        "Ven vco_en_drive 0 {vdd}" \
        "Ren vco_en_drive vco_en 1k" \
        "" \
        "* bias with the pump at code 16 and the band's tank code, the pump and DTC currents sunk at a diode's voltage" \
        "Vcode_high code_high 0 {vdd}"
    foreach {bit level} [code_levels [code $band]] {
        lappend lines "Vvco_code$bit vco_code${bit}_drive 0 $level" "Rvco_code$bit vco_code${bit}_drive vco_code$bit 1k"
    }
    lappend lines \
        "Xbias code_high 0 0 0 0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0 code_high ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias" \
        "Vsink_cp ibias_cp 0 0.6" \
        "Vsink_dtc ibias_dtc 0 0.6" \
        "Cvpre vpre 0 1p" \
        "" \
        "* oscillator and its loads" \
        "Xvco vctrl band4 band3 band2 band1 band0 ibias_vco ibias_var vco_en outp outn vdd_vco 0 vco" \
        "Xvcobuf outp outn ibias_cml osc_p osc_n vdd 0 vcobuf" \
        "Xpresc osc_p osc_n 0 ibias_cml pre_p pre_n vdd_div 0 presc" \
        "Xwire_pre_p pre_p 0 cparasitic c=10f" \
        "Xwire_pre_n pre_n 0 cparasitic c=10f" \
        "Xcml2cmos pre_p pre_n pre_clk vdd_div 0 cml2cmos" \
        "Xwire_pre_clk pre_clk 0 cparasitic c=20f" \
        "Xoutbuf osc_p osc_n ibias_cml clk_out vdd 0 outbuf" \
        "Cload clk_out 0 100f"
    return [join $lines \n]
}

# Control lines that set one point, run it and echo its crossing times
# The crossing times are echoed from the end of the settling time, since the
# six digits of an echo would round an absolute time after a long settle.
# The control variables cm_next, kick_next and f_next carry the common mode,
# kick and frequency of one point to the next, since vectors die with their
# plot. A point that does not run passes on those of the last one that did,
# so its dying swing does not starve the kicks of the points after it.
proc vco::point_lines {band vctrl} {
    variable kick_ratio
    variable settle
    variable cycles
    variable step
    set lines [list "echo vco_begin $band $vctrl" "alterparam vco_cm = \$cm_next" "alterparam vco_kick = \$kick_next" reset]
    foreach {bit level} [band_levels $band [spice::vdd]] {
        lappend lines "alter vband$bit dc = $level"
    }
    foreach {bit level} [code_levels [code $band] [spice::vdd]] {
        lappend lines "alter vvco_code$bit dc = $level"
    }
    lappend lines \
        "alter vctrl dc = $vctrl" \
        "let stop_time = $settle + [expr {$cycles + 1.3}] / (0.97 * \$f_next)" \
        "set t_stop = \$&stop_time" \
        "set t_reached = 0" \
        "tran $step \$t_stop" \
        "let t_end = time\[length(time) - 1\]" \
        "set t_reached = \$&t_end" \
        "let vd = v(outp) - v(outn)" \
        "let cm = (v(outp) + v(outn)) / 2" \
        "let t_first = 0" \
        "let t_last = 0" \
        "meas tran t_first when vd=0 rise=1 td=$settle" \
        "meas tran t_last when vd=0 rise=[expr {$cycles + 1}] td=$settle" \
        "let late = t_last - 2 * (t_last - t_first) / $cycles" \
        "if late < $settle" \
        "  let late = $settle" \
        "end" \
        "set late_start = \$&late" \
        "meas tran swing max vd from=\$late_start to=\$t_stop" \
        "meas tran supply avg i(vddvco) from=$settle to=\$t_stop" \
        "meas tran cm_mean avg cm from=$settle to=\$t_stop" \
        "let vbc_p = v(xvco.bp) - v(outp)" \
        "let vbc_n = v(xvco.bn) - v(outn)" \
        "let vbc = (vbc_p + vbc_n + abs(vbc_p - vbc_n)) / 2" \
        "let vbc_max = 0" \
        "meas tran vbc_max max vbc from=\$late_start to=\$t_stop" \
        "let ct_v = 0" \
        "meas tran ct_v avg v(xvco.ct) from=$settle to=\$t_stop" \
        "let vs_v = 0" \
        "meas tran vs_v avg v(xvco.vs) from=$settle to=\$t_stop" \
        "let t_first_late = t_first - $settle" \
        "let t_last_late = t_last - $settle" \
        "echo vco_point $band $vctrl \$&t_first_late \$&t_last_late \$&swing \$&supply \$&vbc_max \$&ct_v \$&vs_v \$t_reached \$t_stop" \
        "if t_last > t_first" \
        "  if swing > 0.1" \
        "    let f_calc = $cycles / (t_last - t_first)" \
        "    set f_next = \$&f_calc" \
        "    set cm_next = \$&cm_mean" \
        "    let kick_calc = $kick_ratio * swing" \
        "    set kick_next = \$&kick_calc" \
        "  end" \
        "end" \
        "destroy all"
    return [join $lines \n]
}

# Measure {band vctrl} pairs in one ngspice session
# Every point runs in order of band and then vctrl, so that the frequency rises
# from each point to the next. The first point runs twice and its first run is
# dropped: it starts from guesses, and reads about 3 MHz low. A point whose
# transient stops early or whose oscillator does not run is kept as a failure
# that names it, and the session goes on with the next point. The result is a
# dict: frequencies keyed by "band,vctrl" in Hz, and failures, a list of
# {band vctrl reason}. A temperature in C, where given, replaces the
# corner's for this session. The swing, supply current, largest forward
# collector-junction voltage, centre-tap voltage and varactor source voltage
# of each good point are kept in the array vco::extra, keyed the same way. The
# swing and the junction voltage are read over the last two timed cycles,
# after what is left of the kick has died away.
proc vco::measure {pairs {name vco_points} {temp ""}} {
    variable step
    variable retry_steps
    set measured [session $pairs $name $temp]

    # Run the stopped points again with finer steps
    # Where the pair is driven deep into saturation (the upper bands at the fast
    # corner), the VBIC model can stop a point's transient in its first 50 ps,
    # and the same point runs with a finer step.
    set round 0
    foreach retry_step $retry_steps {
        set stopped [lmap failure [dict get $measured failures] {
            if {![string match "the transient stopped*" [lindex $failure 2]]} continue
            lrange $failure 0 1
        }]
        if {![llength $stopped]} break
        incr round
        puts stderr "bench: [llength $stopped] point(s) stopped early, run again with a [expr {$retry_step * 1e12}] ps step: [join [lmap pair $stopped { join $pair { at } }] {, }]"
        set coarse $step
        set step $retry_step
        try {
            set again [session $stopped ${name}_retry$round $temp]
        } finally {
            set step $coarse
        }
        set failures [lmap failure [dict get $measured failures] {
            if {[lrange $failure 0 1] in $stopped} continue
            set failure
        }]
        lappend failures {*}[dict get $again failures]
        set measured [dict create frequencies [dict merge [dict get $measured frequencies] [dict get $again frequencies]] failures $failures]
    }
    return [report $measured]
}

# Print the failed points of a measured dict and pass it on
proc vco::report {measured} {
    foreach failure [dict get $measured failures] {
        lassign $failure band vctrl reason
        puts stderr "bench: band $band, vctrl $vctrl V failed: $reason"
    }
    return $measured
}

# One ngspice session of {band vctrl} pairs, as measure returns them
proc vco::session {pairs name temp} {
    variable kick_ratio
    variable cycles
    variable first_guess_hz
    variable first_swing
    variable extra
    if {![llength $pairs]} { error "no points to measure" }
    # lsort is stable, so the second sort keeps the vctrl order within a band
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -integer -index 0 $pairs]
    set body [deck_lines 0 0.6]
    append body "\n\n* kick the tank so it starts at once\n"
    append body ".param vco_cm=0.75 vco_kick=0.027\n"
    append body ".ic v(outp)=\{vco_cm+vco_kick\} v(outn)=\{vco_cm-vco_kick\}\n"
    append body ".option method=trap\n.save v(outp) v(outn) v(xvco.bp) v(xvco.bn) v(xvco.ct) v(xvco.vs) i(vddvco)\n"
    if {$temp ne ""} {
        if {![string is double -strict $temp]} { error "the temperature must be a number in C, not '$temp'" }
        append body "\n* run at $temp C, not at the corner's temperature\n.temp $temp\n"
    } else {
        set temp [spice::temp]
    }
    append body "\n.control\n"

    # Start from the DC common mode less the drop that the swing brings
    append body "op\nlet cm_start = (v(outp) + v(outn)) / 2 - 0.08\nset cm_next = \$&cm_start\nset f_next = $first_guess_hz\nset kick_next = [expr {$kick_ratio * $first_swing}]\n"
    foreach pair [linsert $pairs 0 [lindex $pairs 0]] {
        lassign $pair band vctrl
        append body [point_lines $band $vctrl] \n
    }
    append body ".endc\n"

    # Run the session; a failed point must not void the others
    set handle [spice::start $name $body]
    set log_path [lindex $handle 2]
    # spice::finish holds every deck to the corner's temperature, so a deck run
    # at another one is checked against its own below.
    if {[catch {spice::finish $handle} log]} {
        set session_error $log
        set log [spice::read_file $log_path]
        if {[regexp {ran at \S+ C, not at the corner's} $session_error]} { set session_error "" }
    } else {
        set session_error ""
    }
    check_temperature $name $log $temp
    return [collect $name $log $pairs $session_error]
}

# Points of a session's log in the order of pairs, as measure returns them
# An ngspice error that no failed point explains fails the session.
proc vco::collect {name log pairs {session_error ""}} {
    variable cycles
    variable extra

    # Gather each point's line, with the ngspice errors met since it began
    set found {}
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^vco_point\s} $line]} {
            lappend found [concat [lrange $line 1 end] [list [join $errors "; "]]]
            set errors {}
        } elseif {[regexp {^vco_begin\s} $line]} {
            set errors {}
        } elseif {[regexp {Timestep too small|simulation\(s\) aborted|^\s*Error} $line]} {
            lappend errors [string trim $line]
        }
    }
    set found [lrange $found 1 end]
    if {[llength $found] != [llength $pairs]} {
        if {$session_error ne ""} { error "$name: $session_error" }
        error "$name gave [llength $found] points, not [llength $pairs]"
    }

    # Keep the points that ran and name the others
    set result [dict create]
    set failures {}
    foreach pair $pairs point $found {
        lassign $point band vctrl first last swing supply vbc ct vs reached stop errors
        set key "[lindex $pair 0],[lindex $pair 1]"
        if {$band != [lindex $pair 0] || abs($vctrl - [lindex $pair 1]) > 1e-9} {
            error "$name: point $key came back as $band,$vctrl"
        }
        set numeric 1
        foreach value [list $first $last $swing $supply $vbc $ct $vs] {
            if {![string is double -strict $value]} { set numeric 0 }
        }
        if {![string is double -strict $reached] || ![string is double -strict $stop]} {
            set reason "the transient stopped before its end"
        } elseif {$reached < 0.999 * $stop} {
            set reason [format "the transient stopped at %.3f ns of %.3f ns" [expr {$reached * 1e9}] [expr {$stop * 1e9}]]
        } elseif {!$numeric} {
            set reason "a measure of the point failed"
        } elseif {!($first > 0 && $last > $first) || $swing < 0.1} {
            set reason [format "the oscillator did not run (swing %.3f V)" $swing]
        } else {
            dict set result $key [expr {$cycles / ($last - $first)}]
            set extra($key) [list swing $swing supply [expr {-$supply}] vbc $vbc ct $ct vs $vs]
            continue
        }
        if {$errors ne ""} { append reason " ($errors)" }
        lappend failures [list {*}$pair $reason]
    }
    if {$session_error ne "" && ![llength $failures]} { error $session_error }
    return [dict create frequencies $result failures $failures]
}

# Bands that stop below the search's reach, and the failures left
# A band that does not run is set aside only where it and every band under it
# lie below band 16 (the search's first trial) and below every band in use. The
# result is the lowest band from which the table is judged, and the failures
# that still count.
proc vco::below_reach {failures used} {
    set dead [lsort -unique -integer [lmap failure $failures {
        if {![string match "the oscillator did not run*" [lindex $failure 2]]} continue
        lindex $failure 0
    }]]
    if {![llength $dead]} { return [list 0 $failures] }
    set highest [lindex $dead end]
    set lowest_used [expr {[llength $used] ? [tcl::mathfunc::min {*}$used] : -1}]
    if {$highest >= 16 || $highest >= $lowest_used} { return [list 0 $failures] }
    set kept [lmap failure $failures { if {[lindex $failure 0] <= $highest} continue; set failure }]
    return [list [expr {$highest + 1}] $kept]
}

# On-voltage of the tank's own device at its DC current, for each band
# The DC point splits the tail evenly, so the base of XQ1 sits at the VBE of
# one device at half the band's tank current and the corner's temperature. The
# result is a dict keyed by band, in V.
proc vco::on_voltages {bands {name vco_on}} {
    if {![llength $bands]} { error "no bands to measure" }
    set body "[deck_lines [lindex $bands 0] 0.6]\n.save v(xvco.bp)\n.control\n"
    foreach band $bands {
        foreach {bit level} [band_levels $band [spice::vdd]] { append body "alter vband$bit dc = $level\n" }
        foreach {bit level} [code_levels [code $band] [spice::vdd]] { append body "alter vvco_code$bit dc = $level\n" }
        append body "op\nlet vbe_on = v(xvco.bp)\necho vco_on $band \$&vbe_on\ndestroy all\n"
    }
    append body ".endc\n"
    set log [spice::run $name $body]
    return [on_collect $log $bands]
}

# On-voltages of a log in the order of bands; a missing or garbled one fails
proc vco::on_collect {log bands} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^vco_on\s+(\S+)\s+(\S+)} $line -> band value]} { dict set found $band $value }
    }
    set result [dict create]
    foreach band $bands {
        if {![dict exists $found $band]} { error "no on-voltage was printed for band $band" }
        set value [dict get $found $band]
        if {![string is double -strict $value] || $value < 0.3 || $value > 1.2} {
            error "band $band gave an on-voltage of '$value', not one from 0.3 to 1.2 V"
        }
        dict set result $band $value
    }
    return $result
}

# Collector-junction figures over the bands in use
# junction holds each band's largest forward base-collector voltage over its
# points and on its on-voltage, both dicts keyed by band. The result is the
# largest junction voltage, the least on-voltage and their difference, so the
# margin never reads better than that of the worst band.
proc vco::junction_margin {junction on} {
    if {![dict size $junction]} { error "no band's junction voltage to judge" }
    set vbc_max -Inf
    set on_min Inf
    dict for {band vbc} $junction {
        if {![dict exists $on $band]} { error "band $band has no on-voltage" }
        set vbe [dict get $on $band]
        measure::numbers "band $band's junction and on-voltages" [list $vbc $vbe] 2
        set vbc_max [expr {max($vbc_max, $vbc)}]
        set on_min [expr {min($on_min, $vbe)}]
    }
    return [dict create vbc_max $vbc_max vbe_on $on_min margin [expr {$on_min - $vbc_max}]]
}

# Check that every analysis of a log ran at the temperature asked for
proc vco::check_temperature {name log temp} {
    set temperatures [regexp -all -inline {Doing analysis at TEMP = ([-0-9.e+]+)} $log]
    if {![llength $temperatures]} { error "$name ran no analysis" }
    foreach {- used} $temperatures {
        if {abs($used - $temp) > 0.01} { error "$name ran at $used C, not at $temp C" }
    }
}

# Frequency in Hz for each {band vctrl} pair, as a dict keyed by "band,vctrl"
# Any failed point fails the call, naming each point that failed.
proc vco::frequencies {pairs {name vco_points} {temp ""}} {
    set measured [measure $pairs $name $temp]
    set failures [dict get $measured failures]
    if {[llength $failures]} {
        set names [lmap failure $failures { format "band %d, vctrl %s V: %s" {*}$failure }]
        error "$name: [llength $failures] point(s) failed: [join $names {; }]"
    }
    return [dict get $measured frequencies]
}

# Frequency at vctrl from three points by the parabola through them
proc vco::parabola {points vctrl} {
    lassign $points p0 p1 p2
    lassign $p0 x0 y0
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    set l0 [expr {($vctrl - $x1) * ($vctrl - $x2) / (($x0 - $x1) * ($x0 - $x2))}]
    set l1 [expr {($vctrl - $x0) * ($vctrl - $x2) / (($x1 - $x0) * ($x1 - $x2))}]
    set l2 [expr {($vctrl - $x0) * ($vctrl - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    return [expr {$l0 * $y0 + $l1 * $y1 + $l2 * $y2}]
}

# Band, control voltage and gain for a target frequency in Hz
# The band is the one whose control voltage for the target lies nearest 0.60 V.
# The ends give a first guess, and the guess and its neighbours are measured
# at the centre; a band's three points always share a session, so that their
# small common errors cancel in the gain.
proc vco::tune {target_hz} {
    if {![string is double -strict $target_hz] || $target_hz <= 0} { error "the target must be a frequency in Hz" }
    set centre 0.6
    set low 0.475
    set high 0.725
    puts stderr "bench: tuning the oscillator to [format %.6g $target_hz] Hz"

    # Guess the band from bands 16 and 31, since 1/f^2 grows linearly as band caps switch in
    # Band 16 runs at every corner, where the lowest bands can stop at the slow one.
    set ends [frequencies [list [list 16 $centre] [list 31 $centre]] vco_tune_ends]
    set f16 [dict get $ends 16,$centre]
    set f31 [dict get $ends 31,$centre]
    set guess [expr {16 + 15.0 * (1.0 / $f16**2 - 1.0 / $target_hz**2) / (1.0 / $f16**2 - 1.0 / $f31**2)}]
    set guess [expr {min(31, max(0, int(round($guess))))}]

    # Measure the guess around the centre and its neighbours at the centre
    set pairs [list [list $guess $low] [list $guess $centre] [list $guess $high]]
    foreach band [list [expr {$guess - 1}] [expr {$guess + 1}]] {
        if {$band >= 0 && $band <= 31} { lappend pairs [list $band $centre] }
    }
    set near [frequencies $pairs vco_tune_near]
    set best ""
    foreach pair $pairs {
        if {[lindex $pair 1] != $centre} continue
        set miss [expr {abs([dict get $near [join $pair ,]] - $target_hz)}]
        if {$best eq "" || $miss < $best_miss} {
            set best [lindex $pair 0]
            set best_miss $miss
        }
    }
    if {$best != $guess} {
        set near [frequencies [list [list $best $low] [list $best $centre] [list $best $high]] vco_tune_best]
    }

    # Solve the parabola through the band's three points for the target
    set points {}
    foreach vctrl [list $low $centre $high] { lappend points [list $vctrl [dict get $near $best,$vctrl]] }
    set vctrl $centre
    for {set k 0} {$k < 20} {incr k} {
        set slope [expr {([parabola $points [expr {$vctrl + 1e-3}]] - [parabola $points [expr {$vctrl - 1e-3}]]) / 2e-3}]
        if {$slope <= 0} { error "the oscillator gain is not positive near vctrl $vctrl in band $best" }
        set vctrl [expr {$vctrl + ($target_hz - [parabola $points $vctrl]) / $slope}]
        if {$vctrl < 0.35 || $vctrl > 0.85} {
            error "band $best needs vctrl [format %.3f $vctrl] V for [format %.6g $target_hz] Hz, outside 0.35 to 0.85 V"
        }
    }
    set kvco [expr {([parabola $points [expr {$vctrl + 1e-3}]] - [parabola $points [expr {$vctrl - 1e-3}]]) / 2e-3}]
    puts stderr [format "bench: band %d, vctrl %.3f V, gain %.1f MHz/V" $best $vctrl [expr {$kvco / 1e6}]]
    return [dict create band $best vctrl $vctrl kvco_hz_per_v $kvco]
}

# Supply pushing in Hz/V from oscillator edges under a ripple of vm volts peak at fm
# The edges' departure from a smooth parabola is the phase; a tone fit to it
# gives the time deviation X, and the frequency deviation is f X 2 pi fm.
# The phase holds the tone far above the per-cycle timing noise of the
# simulation, which a fit to cycle frequencies does not.
proc vco::phase_pushing {edges fm vm} {
    measure::numbers "the edge list" $edges 8
    measure::numbers "the ripple" [list $fm $vm] 2
    if {$fm <= 0 || $vm <= 0} { error "the ripple's frequency and amplitude must be positive" }

    # Fit the edge times with a parabola and the tone together
    # The parabola takes up the period and a settling drift. Fitted apart, it
    # would also take part of a tone that spans about one ripple period.
    set n [llength $edges]
    set w [expr {2.0 * acos(-1) * $fm}]
    set size 5
    set m [lrepeat $size [lrepeat $size 0.0]]
    set v [lrepeat $size 0.0]
    set previous -Inf
    for {set k 0} {$k < $n} {incr k} {
        set t [lindex $edges $k]
        if {$t <= $previous} { error "the edges are not in time order at $t" }
        set previous $t
        set x [expr {double($k) / $n}]
        set basis [list 1.0 $x [expr {$x * $x}] [expr {sin($w * $t)}] [expr {cos($w * $t)}]]
        for {set i 0} {$i < $size} {incr i} {
            lset v $i [expr {[lindex $v $i] + [lindex $basis $i] * $t}]
            for {set j 0} {$j < $size} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [measure::solve $m $v] - slope - a b
    set period [expr {$slope / $n}]
    set deviation [expr {hypot($a, $b)}]
    return [expr {$deviation / $period * 2.0 * acos(-1) * $fm / $vm}]
}
