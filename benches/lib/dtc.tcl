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
    # Code at which the binary weights are measured, in the middle of the range
    variable weight_bases {256 1024 1792}
    # The ref edge leads div's by this much, so it reaches the pfd and bbpd before fb at every
    # code and corner, and both detectors reset every period as in the loop
    variable ref_lead 0.3e-9
    # bbpd trim bits, trim4 first: the middle code
    variable trim {1 0 0 0 0}
    # Bottom plates of the units and bits, all of which fall at code 0
    variable plates {bp_g1 bp_g2 bp_g3 bp_g4 bp_g5 bp_g6 bp_g7 bp_u7 bp_b6 bp_b5 bp_b4 bp_b3 bp_b2 bp_b1 bp_b0}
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
    set ins [measure::crossings $times $div $level rise]
    set outs [measure::crossings $times $fb $level rise]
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
# at: dict code -> delays (a list, repeats allowed) holding codes 128m and 128m + 127 for
# every m and, above each base of weight_bases, the base and the base plus each bit. Each
# 128-code segment takes the measured delays at its ends and spreads the span in proportion
# to the binary weights. The weights are fitted above each base and taken for each segment
# on the straight line through the two nearest bases' segments, because in the drawn DTC the
# plates that are switched in move the binary bits' weights a little.
proc dtc::compose {at} {
    variable weight_bases
    if {[catch {dict size $at}]} { error "the measured delays are not a dictionary of codes" }
    dict for {code delays} $at {
        if {![string is integer -strict $code] || $code < 0 || $code > 2047} { error "'$code' is not an 11-bit code" }
        measure::numbers "code $code" $delays
    }
    set needed {}
    for {set m 0} {$m < 16} {incr m} { lappend needed [expr {128 * $m}] [expr {128 * $m + 127}] }
    foreach base $weight_bases {
        for {set bit 0} {$bit < 7} {incr bit} { lappend needed [expr {$base + (1 << $bit)}] }
    }
    foreach code $needed {
        if {![dict exists $at $code]} { error "the measured delays lack code $code" }
    }
    set fitted [lmap base $weight_bases { binary_weights $at $base }]
    set segments [lmap base $weight_bases { expr {$base / 128} }]
    set delays {}
    for {set m 0} {$m < 16} {incr m} {
        # the two bases around the segment, or the last two past either end
        set k 1
        while {$k < [llength $segments] - 1 && $m > [lindex $segments $k]} { incr k }
        set m_a [lindex $segments $k-1]
        set m_b [lindex $segments $k]
        set t [expr {double($m - $m_a) / ($m_b - $m_a)}]
        set weights [lmap a [lindex $fitted $k-1] b [lindex $fitted $k] { expr {$a + $t * ($b - $a)} }]
        set total [tcl::mathop::+ {*}$weights]
        if {$total <= 0} { error "the binary weights do not add up to a positive delay" }
        set low [measure::mean [dict get $at [expr {128 * $m}]]]
        set high [measure::mean [dict get $at [expr {128 * $m + 127}]]]
        for {set l 0} {$l < 128} {incr l} {
            set part 0.0
            for {set bit 0} {$bit < 7} {incr bit} {
                if {($l >> $bit) & 1} { set part [expr {$part + [lindex $weights $bit]}] }
            }
            lappend delays [expr {$low + ($high - $low) * $part / $total}]
        }
    }
    return $delays
}

# Weights of the seven binary bits, fitted to every delay measured from a base (by default
# the first of weight_bases) up to the base + 127 as an offset plus the weights of the bits
# that are set
proc dtc::binary_weights {at {base ""}} {
    variable weight_bases
    if {$base eq ""} { set base [lindex $weight_bases 0] }
    set rows {}
    set values {}
    dict for {code delays} $at {
        set l [expr {$code - $base}]
        if {$l < 0 || $l > 127} continue
        set row [list 1.0]
        for {set bit 0} {$bit < 7} {incr bit} { lappend row [expr {($l >> $bit) & 1 ? 1.0 : 0.0}] }
        foreach delay $delays { lappend rows $row; lappend values $delay }
    }
    # Normal equations of the 8 unknowns
    set n 8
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
    return [lrange [measure::solve $a $b] 1 end]
}


# Codes that compose needs, with checking codes, in a fixed shuffled order
# Above each base each bit goes alone. A base is measured twice, as it also starts a segment,
# so each fit has nine delays for its eight unknowns.
proc dtc::element_codes {checks} {
    variable weight_bases
    set codes $weight_bases
    for {set m 0} {$m < 16} {incr m} { lappend codes [expr {128 * $m}] [expr {128 * $m + 127}] }
    foreach base $weight_bases {
        for {set bit 0} {$bit < 7} {incr bit} { lappend codes [expr {$base + (1 << $bit)}] }
    }
    set codes [concat $codes $checks]
    return [shuffle $codes 7]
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
