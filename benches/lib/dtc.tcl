# DTC delay runs

namespace eval dtc {
    # div clock: period, high time and the first rising edge of its source
    variable period 8e-9
    variable high 3e-9
    variable start 3e-9
    # Each code is applied this long after the div edge it follows, with edges of this length.
    # The logic changes the code only after fb's edge, so it comes after the longest trip
    # (2.25 ns at cold, where 2.2 ns moved the loaded run's full-scale delay by 0.5 ps).
    variable code_at 2.5e-9
    variable code_edge 80e-12
    # Periods run before the codes asked for, so the bias and the plates settle
    variable warmup {2047 0 1024}
    # Code run before every measured code, so that no measured delay hangs on the code before
    # it. The middle code keeps the distance to the loop's own previous codes least.
    variable predecessor 1024
    # Starts of the segments whose binary weights are measured
    # Segment 15 alone, so that it is composed from its own codes. The units of the thermometer
    # are equal, so the bits see the same load in every segment. On the extracted DTC the
    # weights fitted in segments 0 and 15 differed only by the reads' scatter, and with both
    # bases the check in segment 2 missed by up to 0.14 ps more.
    variable weight_bases {1920}
    # Segment ends that are measured; the other segments take their span on the line through these
    # On the extracted DTC at slow the middle segments' spans stood 0.1 to 0.35 ps above the line
    # through segments 0 and 15, so segment 8's end is measured too.
    variable segment_ends {127 1151 2047}
    # Codes whose delay is measured after each of these codes for the memory figure
    variable memory_codes {1024 2047 0}
    # The ref edge leads div's by this much, so it reaches the pfd and bbpd before fb at every
    # code and corner, and both detectors reset every period as in the loop
    variable ref_lead 0.3e-9
    # bbpd trim bits, trim4 first: the middle code
    variable trim {1 0 0 0 0}
    # Bottom plates of the units and bits, all of which fall at code 0
    variable plates {bp_u1 bp_u2 bp_u3 bp_u4 bp_u5 bp_u6 bp_u7 bp_u8 bp_u9 bp_u10 bp_u11 bp_u12 bp_u13 bp_u14 bp_u15 bp_b6 bp_b5 bp_b4 bp_b3 bp_b2 bp_b1 bp_b0}
}

# Supply expression for a deck: the corner's vdd, shifted by offset volts
proc dtc::supply {offset} {
    if {$offset == 0} { return "{vdd}" }
    return [format "{vdd%+.4f}" $offset]
}

# Deck lines of the bias block, the div clock, the code drivers, the DTC and its loads
# With detectors 0 the pfd and bbpd blocks and their ref clock are left out of the deck.
proc dtc::body {codes supply {detectors 1}} {
    variable period
    variable high
    variable start
    variable code_at
    variable code_edge
    variable ref_lead
    variable trim

    set body "Vdd vdd 0 $supply\n"
    append body "* bias at its default codes, enabled\n"
    append body "Xbias vdd 0 0 0 0 vdd 0 0 0 0 vdd nc_cp nc_vco nc_var nc_cml ibias_dtc nc_pre vdd 0 bias\n"
    append body "Vclock clock_in 0 pulse(0 $supply $start 50p 50p [format %.4e [expr {$high - 50e-12}]] $period)\n"
    append body "Xclock div clock_in vdd 0 sg13g2_buf_2\n"

    # Drive each bit through a kit inverter, so its source holds the inverted level
    for {set bit 10} {$bit >= 0} {incr bit -1} {
        set level [expr {!(([lindex $codes 0] >> $bit) & 1)}]
        set points [list 0 [expr {$level ? $supply : 0}]]
        for {set k 1} {$k < [llength $codes]} {incr k} {
            set next [expr {!(([lindex $codes $k] >> $bit) & 1)}]
            if {$next != $level} {
                set at [expr {$start + ($k - 1) * $period + $code_at}]
                lappend points [format %.6e $at] [expr {$level ? $supply : 0}] \
                    [format %.6e [expr {$at + $code_edge}]] [expr {$next ? $supply : 0}]
                set level $next
            }
        }
        append body "Vcode$bit code${bit}_in 0 pwl([join $points " "])\n"
        append body "Xcode$bit code$bit code${bit}_in vdd 0 sg13g2_inv_1\n"
    }

    append body "Xdtc div code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias_dtc fb vdd 0 dtc\n"
    append body "* loads: the logic's clock buffer and the wire\n"
    append body "Xlogic logic_out fb vdd 0 sg13g2_buf_2\n"
    append body "Xw1 fb 0 cparasitic c=5f\n"
    if {!$detectors} { return $body }

    # Load fb as in the loop, with a ref edge every period so neither detector holds a state
    append body "* loads: the pfd and bbpd blocks, with a ref clock\n"
    append body "Vref ref_in 0 pulse(0 $supply [format %.4e [expr {$start - $ref_lead}]] 50p 50p [format %.4e [expr {$high - 50e-12}]] $period)\n"
    append body "Xref ref ref_in vdd 0 sg13g2_buf_2\n"
    append body "Xpfd ref fb up upb dn dnb vdd 0 pfd\n"
    set pins [lmap bit $trim { expr {$bit ? "vdd" : "0"} }]
    append body "Xbbpd ref fb [join $pins " "] bbpd_q vdd 0 bbpd\n"
    return $body
}

# End of a run of count codes: the fall of div after the last code, since the reset that
# follows it holds no edge that a figure reads
proc dtc::stop_time {count} {
    variable period
    variable high
    variable start
    if {![string is integer -strict $count] || $count < 1} { error "'$count' is not a count of codes" }
    return [expr {$start + ($count - 1) * $period + $high}]
}

# Run a code sequence, one code a div period, and return the columns of time, div, fb and
# the nodes asked for
proc dtc::run {codes name {offset 0} {detectors 1} {nodes {}}} {
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 2047} { error "'$code' is not an 11-bit code" }
    }
    set stop [stop_time [llength $codes]]
    set table [file join [spice::dir] $name.dat]
    file delete -force $table

    # Keep the truncation error tight: the delay steps are a few tenths of a ps, and at
    # trtol=0.1 a code still read 0.2 ps apart from one period to the next at slow
    set body [body $codes [supply $offset] $detectors]
    append body ".option method=trap trtol=0.05\n"
    append body ".tran 1n [format %.6e $stop] 0 1n\n"

    # Keep only the columns that are written; storing every node took a tenth of the run
    set saved [concat {v(div) v(fb)} $nodes]
    append body ".save [join $saved " "]\n"
    append body ".control\nrun\nrusage all\nwrdata $table [join $saved " "]\n.endc\n"
    set log [spice::run $name $body]
    puts stderr [format "bench: %s took %.1f s of CPU" $name [dict get [spice::run_cost $log] cpu_s]]

    set columns [spice::read_table $table]
    if {[llength $columns] != [llength $saved] + 1} {
        error "$name: [llength $columns] columns, not [expr {[llength $saved] + 1}]"
    }
    return $columns
}

# Delay in ps from each rising edge of div to the rising edge of fb, skipping the first edges
# The run fails when fb rises more or less often than div, which a glitch would cause.
proc dtc::edge_delays {times div fb level count skip name} {
    variable period
    set ins [rises $times $div $level]
    set outs [rises $times $fb $level]
    if {[llength $ins] != $count} { error "$name: div rose [llength $ins] times, not $count" }
    if {[llength $outs] != $count} { error "$name: fb rose [llength $outs] times for $count div edges" }
    set result {}
    foreach in [lrange $ins $skip end] out [lrange $outs $skip end] {
        set delay [expr {($out - $in) * 1e12}]
        if {$delay <= 0 || $delay >= $period * 0.5e12} { error "$name: fb at $out does not follow div at $in" }
        lappend result $delay
    }
    return $result
}

# Times at which a waveform rises through level, read on the cubic through the two samples on
# either side of each crossing, or on the straight line where those four do not rise steadily
# ngspice leaves about 16 ps between the samples on div's edge, where the straight line read
# the same edge up to 0.2 ps apart from one period to the next; the cubic reads it within 0.05 ps.
proc dtc::rises {times values level} {
    measure::numbers "the samples" $values 2
    measure::numbers "the times" $times 2
    if {[llength $times] != [llength $values]} { error "[llength $times] times and [llength $values] samples differ in length" }
    set count [llength $values]
    set result {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set a [lindex $values $i]
        set b [lindex $values $i+1]
        if {!($a < $level && $b >= $level)} continue
        set steady [expr {$i >= 1 && $i + 2 < $count}]
        if {$steady} {
            set ts [lrange $times $i-1 $i+2]
            set vs [lrange $values $i-1 $i+2]
            foreach low [lrange $vs 0 2] high [lrange $vs 1 3] {
                if {$high <= $low} { set steady 0 }
            }
        }
        if {!$steady} {
            set start [lindex $times $i]
            lappend result [expr {$start + ($level - $a) * ([lindex $times $i+1] - $start) / ($b - $a)}]
            continue
        }

        # Lagrange form of time against voltage
        set time 0.0
        for {set j 0} {$j < 4} {incr j} {
            set weight 1.0
            for {set k 0} {$k < 4} {incr k} {
                if {$k != $j} { set weight [expr {$weight * ($level - [lindex $vs $k]) / ([lindex $vs $j] - [lindex $vs $k])}] }
            }
            set time [expr {$time + $weight * [lindex $ts $j]}]
        }
        lappend result $time
    }
    return $result
}

# Delay in ps of each code in turn, after the warmup codes
proc dtc::delays {codes {name dtc} {offset 0} {detectors 1}} {
    variable warmup
    set all [concat $warmup $codes]
    lassign [run $all $name $offset $detectors] times div fb
    set level [expr {([spice::vdd] + $offset) / 2.0}]
    return [edge_delays $times $div $fb $level [llength $all] [llength $warmup] $name]
}

# Delay pushing in ps/mV at each code, from runs at vdd minus and plus 10 mV
# Both runs take the same codes after one period at full scale, so what is left of the
# start's settling cancels in the difference.
proc dtc::pushing {codes {name dtc_vdd} {detectors 0}} {
    set all [concat {2047} $codes]
    set result [dict create]
    foreach side {low high} offset {-0.01 0.01} {
        lassign [run $all ${name}_$side $offset $detectors] times div fb
        set level [expr {([spice::vdd] + $offset) / 2.0}]
        set $side [edge_delays $times $div $fb $level [llength $all] 1 ${name}_$side]
    }
    foreach code $codes down $low up $high {
        puts stderr [format "bench: code %4d delay %.3f ps at vdd - 10 mV, %.3f ps at vdd + 10 mV" $code $down $up]
        dict set result $code [expr {($up - $down) / 20.0}]
    }
    return $result
}

# Ramp voltage where every bottom plate has fallen below vdd/10 after the div edge at edge
proc dtc::ramp_start {times ramp plates vdd edge} {
    measure::numbers "the supply and the edge" [list $vdd $edge] 2
    if {![llength $plates]} { error "the ramp start needs at least one bottom plate" }
    set settled $edge
    foreach plate $plates {
        set falls [lmap t [measure::crossings $times $plate [expr {$vdd / 10.0}] fall] { expr {$t > $edge ? $t : [continue]} }]
        if {![llength $falls]} { error "a bottom plate does not fall after the div edge at $edge" }
        set settled [expr {max($settled, [lindex $falls 0])}]
    }
    return [measure::value_at $times $ramp $settled]
}

# Ramp voltage at which sense crosses vdd/2, from a DC sweep of the ramp node
proc dtc::trip_level {ramps senses vdd} {
    set trips [measure::crossings $ramps $senses [expr {$vdd / 2.0}] fall]
    if {[llength $trips] != 1} { error "sense crosses vdd/2 [llength $trips] times over the ramp sweep, not once" }
    return [lindex $trips 0]
}

# Comparator trip of the DTC, with the ramp node held by a source and swept
proc dtc::trip {{name dtc_trip}} {
    set table [file join [spice::dir] $name.dat]
    file delete -force $table
    set body [body {0} [supply 0] 0]
    append body "* hold the ramp node and sweep it\n"
    append body "Vramp xdtc.ramp 0 dc 0\n"
    append body ".dc Vramp 0 [spice::vdd] 1m\n.save v(xdtc.sense)\n"
    append body ".control\nrun\nwrdata $table v(xdtc.sense)\n.endc\n"
    spice::run $name $body
    lassign [spice::read_table $table] ramps senses
    return [trip_level $ramps $senses [spice::vdd]]
}

# Delays of all 2048 codes from the measured elements
# at: dict code -> delays (a list, repeats allowed) holding the start 128m of every segment, the
# codes of segment_ends and, above each base of weight_bases, each bit alone. Each 128-code
# segment runs from its measured start over its span, spread in proportion to the binary weights.
# A segment takes its span from its measured end where there is one, and otherwise from the line
# through the spans of the nearest segments with a measured end. This holds because the
# thermometer's units are equal and the binary part changes only smoothly with the segment.
# The weights are fitted above each base, and with more than one base taken for each segment
# on the straight line through the two nearest bases' segments.
proc dtc::compose {at} {
    variable weight_bases
    variable segment_ends
    if {[catch {dict size $at}]} { error "the measured delays are not a dictionary of codes" }
    dict for {code delays} $at {
        if {![string is integer -strict $code] || $code < 0 || $code > 2047} { error "'$code' is not an 11-bit code" }
        measure::numbers "code $code" $delays
    }
    set needed {}
    for {set m 0} {$m < 16} {incr m} { lappend needed [expr {128 * $m}] }
    lappend needed {*}$segment_ends
    foreach base $weight_bases {
        for {set bit 0} {$bit < 7} {incr bit} { lappend needed [expr {$base + (1 << $bit)}] }
    }
    foreach code $needed {
        if {![dict exists $at $code]} { error "the measured delays lack code $code" }
    }

    # Measured spans, by segment
    set spans [dict create]
    for {set m 0} {$m < 16} {incr m} {
        set end [expr {128 * $m + 127}]
        if {![dict exists $at $end]} continue
        dict set spans $m [expr {[measure::mean [dict get $at $end]] - [measure::mean [dict get $at [expr {128 * $m}]]]}]
    }
    set measured [lsort -integer [dict keys $spans]]

    set fitted [lmap base $weight_bases { binary_weights $at $base }]
    set segments [lmap base $weight_bases { expr {$base / 128} }]
    set delays {}
    for {set m 0} {$m < 16} {incr m} {
        # the two bases around the segment, or the last two past either end
        set weights [lindex $fitted 0]
        if {[llength $segments] > 1} {
            set k 1
            while {$k < [llength $segments] - 1 && $m > [lindex $segments $k]} { incr k }
            set m_a [lindex $segments $k-1]
            set m_b [lindex $segments $k]
            set t [expr {double($m - $m_a) / ($m_b - $m_a)}]
            set weights [lmap a [lindex $fitted $k-1] b [lindex $fitted $k] { expr {$a + $t * ($b - $a)} }]
        }
        set total [tcl::mathop::+ {*}$weights]
        if {$total <= 0} { error "the binary weights do not add up to a positive delay" }
        set low [measure::mean [dict get $at [expr {128 * $m}]]]
        set span [span_at $spans $measured $m]
        for {set l 0} {$l < 128} {incr l} {
            set part 0.0
            for {set bit 0} {$bit < 7} {incr bit} {
                if {($l >> $bit) & 1} { set part [expr {$part + [lindex $weights $bit]}] }
            }
            lappend delays [expr {$low + $span * $part / $total}]
        }
    }
    return $delays
}

# Span of segment m: its own where measured, else on the line through the two nearest
# measured segments around it, or the last two past either end
proc dtc::span_at {spans measured m} {
    if {[dict exists $spans $m]} { return [dict get $spans $m] }
    if {[llength $measured] == 1} { return [dict get $spans [lindex $measured 0]] }
    set k 1
    while {$k < [llength $measured] - 1 && $m > [lindex $measured $k]} { incr k }
    set m_a [lindex $measured $k-1]
    set m_b [lindex $measured $k]
    set a [dict get $spans $m_a]
    set b [dict get $spans $m_b]
    return [expr {$a + ($b - $a) * double($m - $m_a) / ($m_b - $m_a)}]
}

# Weights of the seven binary bits above a base (by default the first of weight_bases), fitted
# as an offset plus the weights of the bits that are set
# The fit takes the base, each bit alone and the segment's end. Other codes of the segment are
# left out, so that a checking code stays a check.
proc dtc::binary_weights {at {base ""}} {
    variable weight_bases
    if {$base eq ""} { set base [lindex $weight_bases 0] }
    set rows {}
    set values {}
    foreach l {0 1 2 4 8 16 32 64 127} {
        set code [expr {$base + $l}]
        if {![dict exists $at $code]} continue
        set row [list 1.0]
        for {set bit 0} {$bit < 7} {incr bit} { lappend row [expr {($l >> $bit) & 1 ? 1.0 : 0.0}] }
        foreach delay [dict get $at $code] { lappend rows $row; lappend values $delay }
    }
    return [lrange [least_squares $rows $values] 1 end]
}

# Least-squares solution of rows times the unknowns equal to values, by the normal equations
proc dtc::least_squares {rows values} {
    set n [llength [lindex $rows 0]]
    set a [lrepeat $n [lrepeat $n 0.0]]
    set b [lrepeat $n 0.0]
    foreach row $rows value $values {
        for {set i 0} {$i < $n} {incr i} {
            lset b $i [expr {[lindex $b $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [measure::solve $a $b]
}

# Codes that compose needs, each once in a fixed shuffled order, after the checking codes
# The checks go first, into the periods where the run still settles, so that the composing
# codes sit later and the checks see the worst of it.
proc dtc::element_codes {checks} {
    variable weight_bases
    variable segment_ends
    set codes {}
    for {set m 0} {$m < 16} {incr m} { lappend codes [expr {128 * $m}] }
    lappend codes {*}$segment_ends
    foreach base $weight_bases {
        for {set bit 0} {$bit < 7} {incr bit} { lappend codes [expr {$base + (1 << $bit)}] }
    }
    set unique {}
    foreach code $codes {
        if {$code ni $unique && $code ni $checks} { lappend unique $code }
    }
    return [concat $checks [shuffle $unique 7]]
}

# Codes of a run: the warmup and settle more periods of the predecessor, then each code after
# the predecessor, and the predecessor to end
# The codes of memory_codes that are asked for go last, in that order. With memory set, code 0
# is followed by 0 2047 2047 0, so that each memory code also comes after 0 and after 2047.
proc dtc::sequence {codes {memory 0} {settle 0}} {
    variable warmup
    variable predecessor
    variable memory_codes
    if {[lindex $warmup end] != $predecessor} { error "the warmup does not end with the predecessor $predecessor" }
    if {![llength $codes]} { error "a run needs at least one code" }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 2047} { error "'$code' is not an 11-bit code" }
    }
    set late [lmap code $memory_codes { expr {$code in $codes ? $code : [continue]} }]
    if {$memory && [llength $late] != [llength $memory_codes]} { error "the memory figure needs codes [join $memory_codes {, }]" }
    set order [concat [lmap code $codes { expr {$code in $memory_codes ? [continue] : $code} }] $late]

    if {![string is integer -strict $settle] || $settle < 0} { error "'$settle' is not a count of periods" }

    # The warmup's last period is the first code's predecessor
    set result [concat $warmup [lrepeat $settle $predecessor]]
    set start [llength $result]
    foreach code $order {
        if {[llength $result] > $start} { lappend result $predecessor }
        lappend result $code
    }
    if {$memory} { lappend result 0 2047 2047 0 }
    lappend result $predecessor
    return $result
}

# Delays with the run's settling drift taken out, as the predecessor's own periods show it
# codes and delays go alike, one a period, from the run's first period. The predecessor's
# delays are fitted as a constant, a decay exp(-period/tau) with tau the best of taus, and a
# straight line in the code before them where the run allows, and every delay loses the
# fitted decay. After the warmup the delays still fall by 0.3 ps (typ) to 0.9 ps (slow) over
# about ten periods, with the comparator load's filtered bias, so the first codes of a run
# would read high. The fit
# takes the predecessor's own memory apart from the drift, and it averages their scatter
# (0.02 ps), which a correction from the two periods either side of a code would pass on.
proc dtc::corrected {codes delays {taus {1 1.5 2 3 4 6 8 12 16}}} {
    variable predecessor
    if {[llength $codes] != [llength $delays]} { error "[llength $codes] codes and [llength $delays] delays differ in length" }
    measure::numbers "the delays" $delays
    set markers {}
    for {set i 1} {$i < [llength $codes]} {incr i} {
        if {[lindex $codes $i] == $predecessor} { lappend markers $i }
    }
    if {[llength $markers] < 4} { error "the run holds [llength $markers] periods of the predecessor $predecessor after its first period, not at least 4" }

    # Fit the memory only over many codes before, spread over the range
    # In a short run the predecessor follows the warmup's 0 once and otherwise a few close
    # codes, so the memory could not be told from the decay and took the fit away.
    set befores [lmap i $markers { lindex $codes $i-1 }]
    set spread [expr {[tcl::mathfunc::max {*}$befores] - [tcl::mathfunc::min {*}$befores]}]
    set memory [expr {[llength $markers] >= 8 && $spread >= 1024}]

    # Least squares of the constant, the decay's size and the memory, for each tau
    set best ""
    foreach tau $taus {
        set rows {}
        set values {}
        foreach i $markers {
            set row [list 1.0 [expr {exp(-$i / double($tau))}]]
            if {$memory} { lappend row [expr {[lindex $codes $i-1] / 2047.0}] }
            lappend rows $row
            lappend values [lindex $delays $i]
        }
        if {[catch {least_squares $rows $values} fit]} continue
        set residue 0.0
        foreach row $rows value $values {
            set model 0.0
            foreach x $row c $fit { set model [expr {$model + $x * $c}] }
            set residue [expr {$residue + ($value - $model) ** 2}]
        }
        if {$best eq "" || $residue < [lindex $best 0]} { set best [list $residue $tau [lindex $fit 1]] }
    }
    if {$best eq ""} { error "the predecessor's periods do not fit a decay" }
    lassign $best - tau size
    set result {}
    set i 0
    foreach delay $delays {
        lappend result [expr {$delay - $size * exp(-$i / double($tau))}]
        incr i
    }
    return $result
}

# Delays of a run by code and by the code before: dict code -> predecessor -> delays
# The first period has no code before it in the list and is left out.
proc dtc::pairs {codes delays} {
    if {[llength $codes] != [llength $delays]} { error "[llength $codes] codes and [llength $delays] delays differ in length" }
    measure::numbers "the delays" $delays
    set result [dict create]
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set code [lindex $codes $i]
        if {![string is integer -strict $code] || $code < 0 || $code > 2047} { error "'$code' is not an 11-bit code" }
        dict update result $code found {
            dict lappend found [lindex $codes $i-1] [lindex $delays $i]
        }
    }
    return $result
}

# Delays of each code measured after one code before: dict code -> delays
proc dtc::after {pairs before} {
    set result [dict create]
    dict for {code found} $pairs {
        if {[dict exists $found $before]} { dict set result $code [dict get $found $before] }
    }
    return $result
}

# Code memory in ps: the largest change of a code's mean delay with the code before, over the
# codes given, each after every one of the predecessors given
proc dtc::memory {pairs codes predecessors} {
    if {[llength $predecessors] < 2} { error "the memory needs at least two codes before" }
    set largest 0.0
    foreach code $codes {
        set means {}
        foreach before $predecessors {
            if {![dict exists $pairs $code $before]} { error "the delays lack code $code after code $before" }
            lappend means [measure::mean [dict get $pairs $code $before]]
        }
        set largest [expr {max($largest, [tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means])}]
    }
    return $largest
}

# Change in ps of a code's delay from code 0 to code 2047 before it, on the least-squares line
# through every delay of the code against the code before, and the count of delays
proc dtc::memory_slope {pairs code} {
    if {![dict exists $pairs $code]} { error "the delays lack code $code" }
    set befores {}
    set values {}
    dict for {before delays} [dict get $pairs $code] {
        foreach delay $delays { lappend befores [expr {$before / 2047.0}]; lappend values $delay }
    }
    if {[llength [lsort -unique $befores]] < 2} { error "code $code follows fewer than two codes" }
    return [list [lindex [measure::line_fit $befores $values] 1] [llength $values]]
}

# Upper codes of the count largest steps between adjacent codes, largest first; of equal
# steps the lower code comes first
proc dtc::worst_steps {delays count} {
    measure::numbers "the DTC delays" $delays 2
    if {![string is integer -strict $count] || $count < 1} { error "'$count' is not a count of steps" }
    set steps {}
    for {set k 1} {$k < [llength $delays]} {incr k} {
        lappend steps [list $k [expr {abs([lindex $delays $k] - [lindex $delays $k-1])}]]
    }
    return [lmap step [lrange [lsort -real -decreasing -index 1 $steps] 0 $count-1] { lindex $step 0 }]
}

# Largest step between adjacent codes as a magnitude, and its upper code, with each measured
# step in place of the composed one
# measured: dict upper code -> step in ps from the code below, both codes from one run
proc dtc::largest_step {delays measured} {
    measure::numbers "the DTC delays" $delays 2
    if {[catch {dict size $measured}]} { error "the measured steps are not a dictionary of codes" }
    dict for {code step} $measured {
        if {![string is integer -strict $code] || $code < 1 || $code >= [llength $delays]} { error "'$code' is not the upper code of a step" }
        measure::numbers "the step into code $code" [list $step]
    }
    set largest -1.0
    set at 0
    for {set k 1} {$k < [llength $delays]} {incr k} {
        if {[dict exists $measured $k]} {
            set step [expr {abs([dict get $measured $k])}]
        } else {
            set step [expr {abs([lindex $delays $k] - [lindex $delays $k-1])}]
        }
        if {$step > $largest} { set largest $step; set at $k }
    }
    return [list $largest $at]
}

# Upper code of the boundary step into a segment that is still to be measured, or nothing
# That is the step the figure rests on, when it is composed, into a multiple of 128, and more
# than margin ps above every measured step.
proc dtc::boundary_to_measure {delays measured {margin 0.05}} {
    lassign [largest_step $delays $measured] step code
    if {[dict exists $measured $code] || $code % 128 != 0} { return {} }
    set largest 0.0
    dict for {- value} $measured { set largest [expr {max($largest, abs($value))}] }
    if {$step <= $largest + $margin} { return {} }
    return $code
}

# Fixed pseudo-random order (a linear congruential generator with a given seed)
proc dtc::shuffle {items seed} {
    set state $seed
    set items [lrange $items 0 end]
    for {set i [expr {[llength $items] - 1}]} {$i > 0} {incr i -1} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set j [expr {$state % ($i + 1)}]
        set swap [lindex $items $i]
        lset items $i [lindex $items $j]
        lset items $j $swap
    }
    return $items
}

# Codes spread over the range that compose does not measure, for checking it
proc dtc::check_codes {count seed} {
    set state $seed
    set codes {}
    while {[llength $codes] < $count} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set code [expr {($state >> 8) % 2048}]
        set l [expr {$code % 128}]
        if {$l != 0 && $l != 127 && ($l & ($l - 1)) != 0 && $code ni $codes} { lappend codes $code }
    }
    return $codes
}

# Wiring capacitance on the ramp node, in fF: the sum of the plain capacitors of the dtc
# subcircuit that touch ramp. An extracted netlist has them; the schematic has none, so its
# figure is 0. Values are numbers in farads or with an f or a suffix.
proc dtc::ramp_wiring_ff {text} {
    set body [spice::subckt_body $text dtc]
    set total 0.0
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        if {[string tolower $a] ne "ramp" && [string tolower $b] ne "ramp"} continue
        if {[regexp -nocase {^([-+0-9.eE]+)f$} $value -> number]} {
            set farads [expr {$number * 1e-15}]
        } elseif {[regexp -nocase {^([-+0-9.eE]+)a$} $value -> number]} {
            set farads [expr {$number * 1e-18}]
        } elseif {[string is double -strict $value]} {
            set farads $value
        } else {
            error "ramp wiring: cannot read the value of '$line'"
        }
        set total [expr {$total + $farads}]
    }
    return [expr {$total * 1e15}]
}
