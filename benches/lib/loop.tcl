# Closed-loop decks and lock figures

namespace eval loop {
    variable integer 30
    variable frac 0x4000
    variable reference 125e6
    variable window 32
    variable offset 0.8e-9

    # The settling run's first div edge, as a share of the divider's first count
    # (2P + S out of reset). d_osc takes an edge early in the count at the
    # operating point, which starts div high, the DTC's ramp discharged and fb
    # high, so the first placed div edge would give no fb edge.
    variable first_edge 0.3
    variable first_ratio 30
    variable trim 16
    variable pump_base 16
    variable cp_code 16
    variable tank_band 16
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable p_nodes {p4 p3 p2 p1 p0}
    variable s_nodes {s1 s0}
    variable code_nodes {code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0}
    variable blocks {refbuf pfd bbpd cp lpf vco coil vcobuf presc cml2cmos counter fcount dtc outbuf bias}

    # Settling run: tested every settle_every from settle_first, never past settle_limit.
    # Once settled, the windows' frequency error moves by about 3 ppm from one
    # cycle to the next, so the test is made every eight reference cycles.
    variable settle_first 1.5e-6
    variable settle_every 64e-9
    variable settle_limit 4e-6
    variable settle_ppm 2.5
    variable settle_ps 25
    variable settle_maxstep 200e-12

    # Rows that the figures are held to
    variable limit_ppm 5.0
    variable limit_ps 50.0

    # Transient options of every loop run. XSPICE elements would force trtol to 1,
    # which set a 4.15 ps step and four times the settling run's points. xtrtol=7,
    # the default trtol, stopped the typ settling run at 183 ns with "Timestep too
    # small" on ref_in, so 5 is used.
    variable transient "method=trap reltol=1e-3 xtrtol=5"

    # Judged window: it starts at the first ref edge after the settling test has
    # passed, and grows by judged_step cycles while the frequency's standard
    # error exceeds judged_se_ppm
    variable judged_least 32
    variable judged_step 16
    variable judged_most 96
    variable judged_se_ppm 0.5

    # Tank started from its settled swing: the state is read from a run of the
    # oscillator with its loads, at the instants where the coil current peaks
    variable tank_settle 30e-9
    variable tank_sample 8e-9
    variable tank_nodes {bp bn vs gph gnh gpl gnl x0 x1 x2 x3 x4 y0 y1 y2 y3 y4}
    variable tuning_points {0.35 0.475 0.6 0.725 0.85}
    variable tuning_near 0.01
    variable tuning_skip 2e-9
    variable tuning_span 8e-9

    # Short run of the transistor deck that reads its own tank frequency,
    # judged after the first dry_skip
    variable dry_run 10e-9
    variable dry_skip 4e-9

    # Transistor run: pump off while the divider starts, ref placed from the fb
    # edge after the fourth div edge, the pump enabled 1 ns after ref's first
    # edge and at least lead before the first of `cycles` compared edges. The
    # first div edge comes from the divider's start-up, and the modulator's
    # codes fall into their pattern two cycles later.
    # A stop at exactly 30 ns stopped the typ run with "Timestep too small" in
    # outbuf's npn13G2, so the looks fall off the round nanoseconds.
    variable look_first 30.0037e-9
    variable look_every 2.0011e-9
    variable looks 30
    variable steady_div_edges 4
    variable late 40e-12
    variable lead 30e-9
    variable cycles 10
    variable margin_ps 2.0
    variable preroll_skip 2e-9
    variable start_ppm_limit 20.0
    variable drift_limit_ps 0.2

    # Wire loads between blocks, as in blocks/pll.spice
    variable wires {ref 10f fb 10f div 10f vctrl 30f up 5f upb 5f dn 5f dnb 5f}
}

# Level of each bit as 0 or {vdd}, for sources
proc loop::levels {bits} {
    lmap bit $bits { expr {$bit ? "{vdd}" : "0"} }
}

proc loop::target {} {
    variable integer
    variable frac
    variable reference
    return [expr {($integer + ($frac + 0.0) / 65536) * $reference}]
}

proc loop::ratio {} {
    variable integer
    variable frac
    return [expr {$integer + ($frac + 0.0) / 65536}]
}

# Wire loads on the named nets, with a prefix for nodes inside an instance
proc loop::wire_lines {nets {prefix ""}} {
    variable wires
    set lines {}
    foreach net $nets {
        lappend lines "Xwire_$net $prefix$net 0 cparasitic c=[dict get $wires $net]"
    }
    return [join $lines \n]
}

# Take the pump code of a band from the logic's table, through its Python mirror
proc loop::pump_code {band} {
    variable pump_base
    variable root
    set code [exec python3 -c "import sys; sys.path.insert(0, '$root'); from model.logic import pump_code; print(pump_code($pump_base, $band))"]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "the logic's pump table gave '$code' for band $band" }
    return $code
}

# Static control sources shared by the decks
proc loop::control_lines {} {
    variable trim
    variable cp_code
    variable tank_band
    set trim_levels [levels [lmap k {4 3 2 1 0} { expr {($trim >> $k) & 1} }]]
    set cp_levels [levels [lmap k {4 3 2 1 0} { expr {($cp_code >> $k) & 1} }]]
    set tank_code [vco::code $tank_band]
    set tank_levels [levels [lmap k {4 3 2 1 0} { expr {($tank_code >> $k) & 1} }]]
    set lines {}
    foreach k {4 3 2 1 0} cp_level $cp_levels level $tank_levels {
        lappend lines "Vcp_code$k cp_code$k 0 $cp_level" "Vvco_code$k vco_code$k 0 $level"
    }
    foreach k {4 3 2 1 0} level $trim_levels { lappend lines "Vtrim$k trim$k 0 $level" }
    return [join $lines \n]
}

# Oscillator run from a kick, long enough for its swing to settle
proc loop::tank_settle_deck {name band vctrl} {
    variable tank_nodes
    variable tank_settle
    variable transient
    set saved [concat {v(outp) v(outn) v(xvco.xcoil.ma) v(xvco.xcoil.mb) v(xvco.vgh) v(xvco.vgl)} [lmap node $tank_nodes { string cat "v(xvco.$node)" }]]
    return "[vco::deck_lines $band $vctrl]

* Kick the tank from its common mode at the operating point
.param loop_cm=0.75 loop_kick=0.017
.ic v(outp)={loop_cm+loop_kick} v(outn)={loop_cm-loop_kick}
.option [regsub {\s*xtrtol=\S+} $transient {}]
.save [join $saved]
.control
op
let cm_start = (v(outp) + v(outn)) / 2 - 0.08
set loop_cm = \$&cm_start
let vgh_dc = v(xvco.vgh)
set vgh_dc = \$&vgh_dc
let vgl_dc = v(xvco.vgl)
set vgl_dc = \$&vgl_dc
let vs_low = v(xvco.vs)
set vs_low = \$&vs_low
alter vctrl dc = [expr {$vctrl + 0.02}]
op
let vs_high = v(xvco.vs)
echo loop_bias \$vgh_dc \$vgl_dc \$vs_low \$&vs_high
alterparam loop_cm = \$loop_cm
reset
tran 5p $tank_settle 0 5p
rusage all
wrdata [file join [spice::dir] $name.txt] [join $saved]
.endc
"
}

# Tank state at the coil current's peaks over the settle run's last tank_sample
#
# At a peak the coil's own voltage is zero, so the tank's ends differ by the
# coil current times its 2.2 ohm: the operating point under .ic then carries
# that current, and the run starts on the settled swing. The varactor gates
# take their bias's operating point (vgh, vgl) in place of the run's, which
# the kick's common-mode step has moved. vs_gain is the follower's gain from
# vctrl to the varactor source at the operating point.
proc loop::tank_state {path log} {
    variable tank_nodes
    variable tank_sample
    if {![regexp -line {^loop_bias\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $log -> vgh_dc vgl_dc vs_low vs_high]} { error "the tank run printed no bias levels" }
    set columns [spice::read_table $path]
    lassign $columns times outp outn ma mb vgh vgl
    set nodes [concat {tank_p tank_n} $tank_nodes]
    set waves [concat [list $outp $outn] [lrange $columns 7 end]]
    set coil [lmap a $outp b $outn c $ma d $mb { expr {($a - $b) - ($c - $d)} }]
    set peaks [measure::crossings $times $coil 0.0 fall]
    set peaks [lmap peak $peaks { if {$peak >= [lindex $times end] - $tank_sample} { set peak } else continue }]
    if {[llength $peaks] < 4} { error "the tank run has [llength $peaks] coil current peaks in its last [expr {$tank_sample * 1e9}] ns" }
    set state [dict create]
    foreach node $nodes wave $waves {
        dict set state $node [measure::mean [lmap peak $peaks { measure::value_at $times $wave $peak }]]
    }
    set vgh_shift [expr {$vgh_dc - [measure::mean [lmap peak $peaks { measure::value_at $times $vgh $peak }]]}]
    set vgl_shift [expr {$vgl_dc - [measure::mean [lmap peak $peaks { measure::value_at $times $vgl $peak }]]}]
    foreach node {gph gnh} { dict set state $node [expr {[dict get $state $node] + $vgh_shift}] }
    foreach node {gpl gnl} { dict set state $node [expr {[dict get $state $node] + $vgl_shift}] }
    dict set state vs_gain [expr {($vs_high - $vs_low) / 0.02}]
    return $state
}

# .ic terms of a tank state for a run at vctrl: the follower's source moves with vctrl
proc loop::tank_ic {state tank_p tank_n prefix vctrl state_vctrl} {
    set terms [list "v($tank_p)=[format %.6f [dict get $state tank_p]]" "v($tank_n)=[format %.6f [dict get $state tank_n]]"]
    dict for {node value} $state {
        if {$node in {tank_p tank_n vs_gain}} continue
        if {$node eq "vs"} { set value [expr {$value + [dict get $state vs_gain] * ($vctrl - $state_vctrl)}] }
        lappend terms "v($prefix$node)=[format %.6f $value]"
    }
    return $terms
}

# Tuning points of the band from the settled tank state, each written to NAME_K.txt
proc loop::tuning_deck {name band vctrls state state_vctrl} {
    variable tuning_skip
    variable tuning_span
    variable transient
    set ic [tank_ic $state outp outn xvco. 0 0]
    set ic [lmap term $ic { if {[string match "v(xvco.vs)=*" $term]} { string cat "v(xvco.vs)=\{loop_vs\}" } else { set term } }]
    set lines [list "[vco::deck_lines $band [lindex $vctrls 0]]" "" "* Start every point from the settled tank" \
        ".param loop_vs=[dict get $state vs]" ".ic [join $ic]" ".option [regsub {\s*xtrtol=\S+} $transient {}]" \
        ".save v(outp) v(outn)" ".control"]
    set k 0
    foreach vctrl $vctrls {
        lappend lines "alterparam loop_vs = [format %.6f [expr {[dict get $state vs] + [dict get $state vs_gain] * ($vctrl - $state_vctrl)}]]" reset \
            "alter vctrl dc = $vctrl" "tran 5p [expr {$tuning_skip + $tuning_span}] 0 5p" \
            "wrdata [file join [spice::dir] ${name}_$k.txt] v(outp)-v(outn)" "destroy all"
        incr k
    }
    lappend lines "rusage all" ".endc"
    return [join $lines \n]
}

# Frequency of a tank from its rising crossings between from and to, by a
# least-squares line through their times, with the line's standard error
proc loop::tank_frequency {times wave from to} {
    set edges [measure::crossings $times $wave 0.0 rise]
    set edges [lmap edge $edges { if {$edge >= $from && $edge <= $to} { set edge } else continue }]
    if {[llength $edges] < 8} { error "the tank crosses zero [llength $edges] times from [expr {$from * 1e9}] to [expr {$to * 1e9}] ns, fewer than 8" }
    set indices {}
    for {set k 0} {$k < [llength $edges]} {incr k} { lappend indices $k }
    lassign [line_fit $indices $edges] - period period_se
    return [dict create hz [expr {1.0 / $period}] se_hz [expr {$period_se / $period ** 2}] count [llength $edges]]
}

# Least-squares line y = a + b x: returns a, b and the standard error of b
proc loop::line_fit {xs ys} {
    measure::numbers "the abscissae" $xs 3
    lassign [measure::line_fit $xs $ys] a b residues
    set x0 [measure::mean $xs]
    set sxx 0.0
    foreach x $xs { set sxx [expr {$sxx + ($x - $x0) ** 2}] }
    set residual 0.0
    foreach r $residues { set residual [expr {$residual + $r ** 2}] }
    return [list $a $b [expr {sqrt($residual / ([llength $xs] - 2) / $sxx)}]]
}

# Frequencies of the tuning points, keyed by vctrl, from their tables
proc loop::tuning_values {name vctrls} {
    variable tuning_skip
    variable tuning_span
    set table {}
    set k 0
    foreach vctrl $vctrls {
        lassign [spice::read_table [file join [spice::dir] ${name}_$k.txt]] times wave
        set measured [tank_frequency $times $wave $tuning_skip [expr {$tuning_skip + $tuning_span}]]
        lappend table [list $vctrl [dict get $measured hz]]
        incr k
    }
    return [lsort -real -index 0 $table]
}

# Short fit runs: pump current, the varactor follower's load and the filter as built
proc loop::fit_ac_deck {name band vctrl} {
    set band_levels [levels [lmap k {4 3 2 1 0} { expr {($band >> $k) & 1} }]]
    return "* Supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vvco_en vco_en 0 {vdd}
Vcp_en cp_en 0 {vdd}
Vpreset preset 0 0
[control_lines]
[join [lmap k {4 3 2 1 0} level $band_levels { string cat "Vband$k band$k 0 $level" }] \n]
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias
Vsink_cml ibias_cml 0 0.6
Vsink_dtc ibias_dtc 0 0.6

* Pump into vctrl held at the operating point, up or dn asserted
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp up upb dn dnb ibias_cp cp_en preset vpre pump vdd 0 cp
Vpump pump 0 $vctrl

* Oscillator with its control input driven for the AC run
Xvco vctrl_vco band4 band3 band2 band1 band0 ibias_vco ibias_var vco_en tank_p tank_n vdd 0 vco
Vvco vctrl_vco 0 DC $vctrl AC 1

* Filter alone
Xlpf filter 0 lpf
Vfilter filter 0 DC 0 AC 1

.control
op
print i(vpump)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
print i(vpump)
ac dec 1 10k 1g
print real(i(vvco)) imag(i(vvco))
print real(i(vfilter)) imag(i(vfilter))
rusage all
.endc
"
}

# Pump current and the three admittances from the fit_ac log
proc loop::fit_ac_values {log} {
    set currents [regexp -all -inline -line {^\s*i\(vpump\)\s*=\s*(\S+)} $log]
    if {[llength $currents] != 4} { error "the fit run printed [expr {[llength $currents] / 2}] pump currents, not 2" }
    set up [lindex $currents 1]
    set down [expr {-[lindex $currents 3]}]
    if {$up <= 0 || $down <= 0} { error "the pump's currents run the wrong way: up [expr {$up * 1e6}] uA, dn [expr {$down * 1e6}] uA" }

    # Rows of the two AC tables: index, frequency, real and imaginary current
    set rows [dict create vvco {} vfilter {}]
    set source ""
    foreach line [split $log \n] {
        if {[regexp {real\(i\((\w+)} $line -> name]} { set source $name; continue }
        set words [regexp -all -inline {\S+} $line]
        if {$source ne "" && [llength $words] == 4 && [string is integer -strict [lindex $words 0]]} {
            dict lappend rows $source [lrange $words 1 end]
        }
    }
    foreach source {vvco vfilter} {
        if {[llength [dict get $rows $source]] != 6} { error "the fit run printed [llength [dict get $rows $source]] AC rows of $source, not 6" }
    }
    set pi [expr {acos(-1)}]

    # Follower input: the current drawn from the source at 1 MHz
    lassign [lindex [dict get $rows vvco] 2] f - vco_imag
    set varactor [expr {-$vco_imag / (2 * $pi * $f)}]

    # Filter: C1 + C2 at 10 kHz, 1 / R1 and C2 at 100 MHz, below the resistor's own roll-off
    lassign [lindex [dict get $rows vfilter] 0] f_low - filter_low
    lassign [lindex [dict get $rows vfilter] 4] f_high filter_real filter_high
    set total [expr {-$filter_low / (2 * $pi * $f_low)}]
    set r1 [expr {-1.0 / $filter_real}]
    set c2 [expr {-$filter_high / (2 * $pi * $f_high)}]
    set c1 [expr {$total - $c2}]
    foreach {what value low high} [list "the varactor load" $varactor 1e-15 10e-12 R1 $r1 1e3 1e5 C1 $c1 5e-12 100e-12 C2 $c2 0.2e-12 10e-12] {
        if {!($value > $low && $value < $high)} { error "$what of [format %.4g $value] is outside [format %g $low] to [format %g $high]" }
    }
    return [dict create icp_up_a $up icp_down_a $down icp_a [expr {($up + $down) / 2.0}] varactor_f $varactor r1_ohm $r1 c1_f $c1 c2_f $c2]
}

# Short fit run: refbuf's delay with its loads, and the delay of the settling
# run's bridge and kit inverter on div, loaded by the DTC
proc loop::fit_delay_deck {name} {
    variable reference
    variable code_nodes
    set period [expr {1.0 / $reference}]
    return "* Supplies, controls and the DTC's bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
[control_lines]
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias
Vsink_cp ibias_cp 0 0.6
Vsink_cml ibias_cml 0 0.6
Rvco_stand_in vdd ibias_vco 6k
Rvar_stand_in vdd ibias_var 100k

* Reference from 50 ohm with 100 ps edges into refbuf, loaded by pfd and bbpd
Vref ref_source 0 PULSE(0 {vdd} 1n 100p 100p [expr {$period / 2 - 100e-12}] $period)
Rref ref_source ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Vfb fb_low 0 0
Xpfd ref fb_low up upb dn dnb vdd 0 pfd
Xbbpd ref fb_low trim4 trim3 trim2 trim1 trim0 bbpd_q vdd 0 bbpd
Xbbpd_load bbpd_q_buffered bbpd_q vdd 0 sg13g2_buf_1
[wire_lines {ref}]

* The settling run's bridge on div: a 50 ps ramp into the kit inverter, loaded by the DTC
Vbridge bridge 0 PULSE({vdd} 0 1n 50p 50p 3n $period)
Xbridge_inv div bridge vdd 0 sg13g2_inv_1
[join [lmap node $code_nodes { string cat "V$node $node 0 0" }] \n]
Xdtc div [join $code_nodes] ibias_dtc fb vdd 0 dtc
[wire_lines {div fb}]

.option method=trap reltol=1e-3
.save v(ref_source) v(ref) v(div)
.control
tran 5p 9.5n 0 5p
rusage all
wrdata [file join [spice::dir] $name.txt] v(ref_source) v(ref) v(div)
.endc
"
}

# Delay from each output edge back to the input edge that caused it
#
# stages is a list of edge lists, output first, each later one the stage before.
# From an output edge the walk goes to the latest edge of the stage before that
# comes at least `least` earlier, and so on to the input. Each step must be
# shorter than `longest`, so that a stage whose delay passes its input's half
# period is refused rather than read as a shorter delay.
proc loop::chain_delays {stages least longest} {
    if {[llength $stages] < 2} { error "a chain needs an output and at least one input" }
    set delays {}
    foreach edge [lindex $stages 0] {
        set time $edge
        set whole 1
        foreach edges [lrange $stages 1 end] {
            set index [expr {[lsearch -sorted -real -bisect $edges [expr {$time - $least}]]}]
            if {$index < 0} { set whole 0; break }
            set before [lindex $edges $index]
            if {$time - $before > $longest} { error "a stage takes [format %.1f [expr {($time - $before) * 1e12}]] ps, longer than [format %.1f [expr {$longest * 1e12}]] ps" }
            set time $before
        }
        if {$whole} { lappend delays [expr {$edge - $time}] }
    }
    return $delays
}

# Refbuf and bridge delays from the fit_delay table
proc loop::fit_delay_values {path} {
    set level [expr {[spice::vdd] / 2}]
    lassign [spice::read_table $path] times source ref div
    set sources [measure::crossings $times $source $level rise]
    set refs [measure::crossings $times $ref $level rise]
    set pairs [measure::edge_delays $sources $refs 1e-9]
    if {[llength $pairs] < 2} { error "refbuf gave [llength $pairs] edges within 1 ns of the source's" }
    set refbuf [measure::mean [lmap pair $pairs { lindex $pair 1 }]]

    # The ramp's middle comes 25 ps after it starts at 1 ns
    set edges [measure::crossings $times $div $level rise]
    if {![llength $edges]} { error "the bridge's kit inverter gave no edge" }
    set bridge [expr {[lindex $edges 0] - 1.025e-9}]
    if {$bridge <= 0 || $bridge > 1e-9} { error "the bridge's kit inverter took [expr {$bridge * 1e12}] ps" }
    return [dict create refbuf_delay_s $refbuf bridge_delay_s $bridge]
}

# Divider delay from the transistor run's start: each div edge traced back
# through pre_clk, the prescaler and vcobuf to the tank's crossing that set it.
# The first div edge, which the divider's start-up places, is dropped.
proc loop::divider_delay {path} {
    set level [expr {[spice::vdd] / 2}]
    lassign [spice::read_table $path] times tank osc pre pre_clk div
    set crossings {}
    foreach wave [list $tank $osc $pre] {
        lappend crossings [lsort -real [concat [measure::crossings $times $wave 0.0 rise] [measure::crossings $times $wave 0.0 fall]]]
    }
    lassign $crossings tank_edges osc_edges pre_edges
    set clock_edges [measure::crossings $times $pre_clk $level rise]
    set div_edges [lrange [measure::crossings $times $div $level rise] 1 end]
    if {![llength $div_edges] || [llength $tank_edges] < 3} { error "the transistor run's start has no div edge after the first, or no oscillation" }
    set period [expr {2 * ([lindex $tank_edges end] - [lindex $tank_edges 0]) / ([llength $tank_edges] - 1)}]
    set delays [chain_delays [list $div_edges $clock_edges $pre_edges $osc_edges $tank_edges] 1e-12 [expr {2 * $period}]]
    if {![llength $delays]} { error "no div edge could be traced back to the tank" }
    return [measure::mean $delays]
}

# Start of the settling run: the first div edge at first_edge of the divider's
# first count after t = 0, and ref started so that fb's first edge trails ref's by
# offset at the PFD. Returns ref_start and initial_phase (oscillator periods from
# t = 0 to that div edge's oscillator edge).
proc loop::settle_start {f_start delay0 refbuf_delay divider_delay} {
    variable offset
    variable first_edge
    variable first_ratio
    measure::numbers "the settling run's start" [list $f_start $delay0 $refbuf_delay $divider_delay] 4
    set osc_edge [expr {$first_edge * $first_ratio / $f_start}]
    set ref_edge [expr {$osc_edge + $divider_delay + $delay0 - $offset}]
    set ref_start [expr {$ref_edge - 50e-12 - $refbuf_delay}]
    if {$ref_start < 0.5e-9} { error "ref would start at [format %.3f [expr {$ref_start * 1e9}]] ns, before 0.5 ns" }
    return [dict create ref_start $ref_start initial_phase [expr {$osc_edge * $f_start}]]
}

# Settling run: behavioural oscillator and dividers, every other block transistors
#
# Options: -least (the oscillator's XSPICE delays), -maxstep, -options (the
# .option line), so that the run can be compared with an older form of itself.
proc loop::settle_deck {name tuning vctrl g delay0 refbuf_delay divider_delay bridge_delay varactor args} {
    variable reference
    variable first_ratio
    variable settle_limit
    variable settle_maxstep
    variable p_nodes
    variable s_nodes
    variable code_nodes
    variable integer
    variable frac
    variable transient
    variable judged_most
    set options [dict merge [list -least 1e-12 -maxstep $settle_maxstep -options $transient] $args]
    set period [expr {1.0 / $reference}]
    set f_start [behavioural::table_frequency $tuning $vctrl]
    set start [settle_start $f_start $delay0 $refbuf_delay $divider_delay]
    set ref_start [dict get $start ref_start]
    set initial_phase [dict get $start initial_phase]

    return "* Supplies: the IP on vdd, the bench's logic glue on vdd_logic
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* Reference from 50 ohm with 100 ps edges
Vref ref_source 0 PULSE(0 {vdd} $ref_start 100p 100p [expr {$period / 2 - 100e-12}] $period)
Rref ref_source ref_in 50

* Static controls
Ven en 0 {vdd}
Vcp_en cp_en 0 {vdd}
Vpreset preset 0 0
[control_lines]

* Transistor blocks, with the wire loads of pll.spice
Xrefbuf ref_in ref vdd 0 refbuf
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xbbpd ref fb trim4 trim3 trim2 trim1 trim0 bbpd_q vdd 0 bbpd
Xbbpd_load bbpd_q_buffered bbpd_q vdd_logic 0 sg13g2_buf_1
Xcp up upb dn dnb ibias_cp cp_en preset vpre vctrl vdd 0 cp
Xlpf vctrl 0 lpf
Xdtc div [join $code_nodes] ibias_dtc fb vdd 0 dtc
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias
Rvco_stand_in vdd ibias_vco 6k
Rvar_stand_in vdd ibias_var 100k
[wire_lines {ref fb div vctrl up upb dn dnb}]

* Behavioural oscillator and dividers, fitted at this corner, with the varactor follower's load
[behavioural::divided_oscillator_lines vctrl $p_nodes $s_nodes div $tuning $initial_phase -first_ratio $first_ratio -vdd vdd_logic -cells 1 -delay $divider_delay -bridge $bridge_delay -least [dict get $options -least]]
Cvaractor vctrl 0 [format %.4g $varactor]

* Modulator
[logic::modulator_lines fb $p_nodes $s_nodes $code_nodes $integer $frac $g 1 -vdd vdd_logic -cells 1]

.ic v(vctrl)=$vctrl v(xlpf.mid)=$vctrl
.option [dict get $options -options] acct
.save v(ref) v(fb) v(vctrl) v(xlpf.mid) v(osc_frequency) v(osc_ratio)
.tran 10p [expr {$settle_limit + ($judged_most + 2) * $period}] 0 [dict get $options -maxstep]
"
}

# Settling test and lock figures of a settling run
#
# errors are fb - ref at each reference cycle (s), one a cycle from the first,
# counts the ref and fb edges over the run's second half, ratios the ratio held
# at each cycle of the last window, which must average target_ratio. The frequency error of a window is the
# least-squares slope of its phase error, in ppm of the reference period, with
# fb slow negative.
proc loop::window_figures {errors first} {
    variable window
    variable reference
    set part [lrange $errors $first [expr {$first + $window}]]
    measure::numbers "the window's phase errors" $part [expr {$window + 1}]
    set slope [measure::slope $part]
    set worst 0.0
    foreach error $part { if {abs($error) > abs($worst)} { set worst $error } }
    return [dict create ppm [expr {-$slope * $reference * 1e6}] phase_ps [expr {$worst * 1e12}]]
}

proc loop::lock_figures {errors ref_count fb_count ratios target_ratio} {
    variable window
    set count [llength $errors]
    if {$count < 2 * $window + 1} { error "the settling run has [llength $errors] phase errors, fewer than [expr {2 * $window + 1}]" }
    if {$ref_count != $fb_count || $ref_count < 1} { error "the run's second half has $ref_count ref edges and $fb_count fb edges" }
    measure::numbers "the held ratios" $ratios $window
    set last [window_figures $errors [expr {$count - $window - 1}]]
    set before [window_figures $errors [expr {$count - 2 * $window - 1}]]
    set mean [measure::mean $ratios]
    if {abs($mean - $target_ratio) > 1e-6} { error "the held ratio averages [format %.6f $mean] over the window, not [format %.6f $target_ratio]" }
    return [dict create last_ppm [dict get $last ppm] last_ps [dict get $last phase_ps] \
        before_ppm [dict get $before ppm] before_ps [dict get $before phase_ps] mean_ratio $mean \
        freq_error_ppm [expr {max(abs([dict get $last ppm]), abs([dict get $before ppm]))}] \
        phase_error_ps [expr {max(abs([dict get $last phase_ps]), abs([dict get $before phase_ps]))}]]
}

# Oscillator phase in cycles at each of the sorted times `at`, by the trapezoid
# rule over a frequency column in GHz
proc loop::phase_at {times frequency at} {
    measure::numbers "the time column" $times 2
    measure::numbers "the frequency column" $frequency 2
    measure::numbers "the phase times" $at 1
    if {[llength $times] != [llength $frequency]} { error "the time and frequency columns differ in length" }
    if {[lindex $at 0] < [lindex $times 0] || [lindex $at end] > [lindex $times end]} { error "a phase time lies outside the samples" }
    set phases {}
    set phase 0.0
    set k 0
    set count [llength $times]
    foreach t $at {
        if {[llength $phases] && $t < $previous} { error "the phase times are not in order at $t" }
        set previous $t
        while {$k < $count - 1 && [lindex $times $k+1] <= $t} {
            set phase [expr {$phase + 0.5e9 * ([lindex $frequency $k] + [lindex $frequency $k+1]) * ([lindex $times $k+1] - [lindex $times $k])}]
            incr k
        }
        set t0 [lindex $times $k]
        set f0 [lindex $frequency $k]
        if {$t > $t0} {
            set f1 [lindex $frequency $k+1]
            set ft [expr {$f0 + ($f1 - $f0) * ($t - $t0) / ([lindex $times $k+1] - $t0)}]
            lappend phases [expr {$phase + 0.5e9 * ($f0 + $ft) * ($t - $t0)}]
        } else {
            lappend phases $phase
        }
    }
    return $phases
}

# Frequency error of a window from the oscillator's phase at its ref edges: the
# least-squares slope of phase against time, with its standard error, in ppm of target
proc loop::phase_frequency {times frequency edges target} {
    measure::numbers "the window's ref edges" $edges 3
    set phases [phase_at $times $frequency $edges]
    set start [lindex $phases 0]
    lassign [line_fit [lmap edge $edges { expr {$edge - [lindex $edges 0]} }] [lmap phase $phases { expr {$phase - $start} }]] - hz se_hz
    return [dict create hz $hz ppm [measure::ppm $hz $target] se_ppm [expr {$se_hz / $target * 1e6}]]
}

# Lock figures over the judged window: the ref edges after `from`, which must number
# at least `least` + 1, each with its fb edge, and the ratio held at each averaging N.f
proc loop::judged_figures {times ref_edges fb_edges frequency ratio from least} {
    variable reference
    set edges [lmap edge $ref_edges { if {$edge > $from} { set edge } else continue }]
    if {[llength $edges] < $least + 1} { error "the judged window has [llength $edges] ref edges, fewer than [expr {$least + 1}]" }
    set errors [cycle_errors $edges $fb_edges]
    set half [expr {0.5 / $reference}]
    set fb_count [llength [measure::window $fb_edges [expr {[lindex $edges 0] - $half}] [expr {[lindex $edges end] - [lindex $edges 0] + 2 * $half}]]]
    if {$fb_count != [llength $edges]} { error "the judged window has [llength $edges] ref edges and $fb_count fb edges" }
    set ratios [lmap edge [lrange $edges 0 end-1] { measure::value_at $times $ratio $edge }]
    set mean [measure::mean $ratios]
    if {abs($mean - [ratio]) > 1e-6} { error "the held ratio averages [format %.6f $mean] over the judged window, not [format %.6f [ratio]]" }
    set worst 0.0
    foreach error $errors { if {abs($error) > abs($worst)} { set worst $error } }
    set figures [phase_frequency $times $frequency $edges [target]]
    return [dict create signed_ppm [dict get $figures ppm] ppm [expr {abs([dict get $figures ppm])}] se_ppm [dict get $figures se_ppm] \
        hz [dict get $figures hz] signed_ps [expr {$worst * 1e12}] ps [expr {abs($worst) * 1e12}] \
        from [lindex $edges 0] to [lindex $edges end] cycles [expr {[llength $edges] - 1}]]
}

# Fail on "Too many iterations without convergence" unless it is the stale note of the operating point
#
# ngspice keeps the last error text of a Newton failure outside the transient,
# and its next report prints that text in place of its own. When the operating
# point needs gmin stepping, the first pause of the transient (a stop) is
# therefore reported as "Too many iterations without convergence", although the
# transient converged. Only that case is accepted, and it is named in the
# note returned; the message anywhere else fails the run.
proc loop::check_solver {text name} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {Too many iterations without convergence}]
    if {![llength $found]} { return "" }
    set stops [lsearch -all -regexp $lines {condition met: stop}]
    set stepping [lsearch -regexp $lines {gmin stepping completed}]
    set transient [lsearch -regexp $lines {Initial Transient Solution|condition met: stop}]
    set stale [expr {[llength $found] == 1 && [llength $stops] && [lindex $found 0] == [lindex $stops 0] + 1 &&
        $stepping >= 0 && $stepping < $transient && [regexp {^doAnalyses:} [lindex $lines [lindex $found 0]]]}]
    if {!$stale} {
        error "ngspice reported '[string trim [lindex $lines [lindex $found 0]]]' on $name"
    }
    return "$name: the first stop was reported as 'Too many iterations without convergence', the operating point's gmin stepping's stale note, not a failure of the transient"
}

# Settled when both windows sit within the settling limits
proc loop::settled {figures} {
    variable settle_ppm
    variable settle_ps
    return [expr {[dict get $figures freq_error_ppm] <= $settle_ppm && [dict get $figures phase_error_ps] <= $settle_ps}]
}

# Phase error of each ref edge against the fb edge nearest it, requiring one for every ref edge
proc loop::cycle_errors {ref_edges fb_edges} {
    set errors [measure::phase_errors $ref_edges $fb_edges]
    if {[llength $errors] != [llength $ref_edges]} {
        error "[expr {[llength $ref_edges] - [llength $errors]}] of [llength $ref_edges] ref edges have no fb edge within half a period"
    }
    return $errors
}

# Figures of a settling run's table: ref fb vctrl mid frequency ratio
proc loop::settle_figures {path} {
    variable window
    variable reference
    set level [expr {[spice::vdd] / 2}]
    lassign [spice::read_table $path] times ref fb vctrl mid frequency ratio
    set ref_edges [measure::crossings $times $ref $level rise]
    set fb_edges [measure::crossings $times $fb $level rise]
    set end [lindex $times end]
    set half [expr {$end / 2}]
    set ref_count [llength [measure::window $ref_edges $half $half]]
    set fb_count [llength [measure::window $fb_edges $half $half]]

    # Drop an unfinished last cycle: every ref edge kept has its fb edge
    while {[llength $ref_edges] && [lindex $ref_edges end] + 0.5 / $reference > $end} {
        set ref_edges [lrange $ref_edges 0 end-1]
    }
    set errors [cycle_errors $ref_edges $fb_edges]

    # Ratio held at each ref edge of the last window
    set ratios {}
    foreach edge [lrange $ref_edges end-[expr {$window - 1}] end] {
        lappend ratios [lindex $ratio [lsearch -sorted -real -bisect $times $edge]]
    }
    set figures [lock_figures $errors $ref_count $fb_count [lrange $ratios end-[expr {$window - 1}] end] [ratio]]

    # Output frequency from the oscillator's own phase over the last window
    set from [lindex $ref_edges end-$window]
    set to [lindex $ref_edges end]
    set f_out [expr {[measure::average $times $frequency $from $to] * 1e9}]
    dict set figures output_hz $f_out
    dict set figures output_ppm [measure::ppm $f_out [target]]
    dict set figures errors $errors
    dict set figures ref_edges $ref_edges
    dict set figures vctrl_end [lindex $vctrl end]
    dict set figures mid_end [lindex $mid end]
    dict set figures end $end
    return $figures
}

# Times of the settling checks, the last at settle_limit
proc loop::check_times {} {
    variable settle_first
    variable settle_every
    variable settle_limit
    if {!($settle_every > 0) || !($settle_first > 0) || $settle_first > $settle_limit} {
        error "the settling checks need 0 < settle_first <= settle_limit and settle_every > 0"
    }
    set count [expr {int(ceil(($settle_limit - $settle_first) / $settle_every - 1e-9)) + 1}]
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {min($settle_limit, $settle_first + $k * $settle_every)}]
    }
    return $times
}

# Run the settling deck in ngspice's pipe mode, testing for settling at each check
#
# ngspice runs to each check time and stops; the bench writes the saved
# vectors, reads them, and resumes unless the loop has settled. The number of
# checks is bounded by settle_limit.
proc loop::settle {name body} {
    variable reference
    variable judged_least
    variable judged_step
    variable judged_most
    variable judged_se_ppm
    set dir [spice::dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set table [file join $dir $name.txt]
    spice::write_file $deck "* $name at [spice::corner]\n[spice::preamble]$body\n.end\n"
    puts stderr "bench: running $name at [spice::corner] in steps"
    set started [clock milliseconds]
    # The shell appends ngspice's process times, as spice::start does
    set script {ngspice -p "$1" 2>&1; status=$?; echo "cpu times of the shell and of ngspice:"; times; exit $status}
    set channel [open |[list sh -c $script sh $deck 2>@1] r+]
    fconfigure $channel -buffering line
    set text ""
    set figures ""
    set judged ""
    set stops [check_times]
    set period [expr {1.0 / $reference}]
    for {set k 0} {$k < [llength $stops]} {incr k} {
        set stop [lindex $stops $k]
        set commands [list "delete all" "stop when time > $stop" [expr {$figures eq "" ? "run" : "resume"}] \
            "wrdata $table v(ref) v(fb) v(vctrl) v(xlpf.mid) v(osc_frequency) v(osc_ratio)" "echo loop_check_done"]
        foreach command $commands { puts $channel $command }
        while {[gets $channel line] >= 0} {
            append text $line \n
            if {$line eq "loop_check_done"} break
        }
        if {[eof $channel]} {
            catch {close $channel}
            spice::write_file $log $text
            error "ngspice stopped during $name (see $log)"
        }
        if {[catch {spice::check_log $text $name [spice::temp]; check_solver $text $name} message]} {
            catch {close $channel}
            spice::write_file $log $text
            error "$message (see $log)"
        }
        if {$judged eq ""} {
            set figures [settle_figures $table]
            puts stderr [format "bench: %s at %.3f us: %.2f and %.2f ppm, %.1f and %.1f ps over the last two windows" $name \
                [expr {[dict get $figures end] * 1e6}] [dict get $figures last_ppm] [dict get $figures before_ppm] \
                [dict get $figures last_ps] [dict get $figures before_ps]]
            if {![settled $figures] && $k < [llength $stops] - 1} continue
            # Settled, or out of checks: judge a fresh window from here
            set judged_from [dict get $figures end]
            dict set figures settled [settled $figures]
            set cycles $judged_least
        } else {
            lassign [spice::read_table $table] times ref fb - - frequency ratio
            set level [expr {[spice::vdd] / 2}]
            set judged [judged_figures $times [measure::crossings $times $ref $level rise] [measure::crossings $times $fb $level rise] \
                $frequency $ratio $judged_from $cycles]
            puts stderr [format "bench: %s judged over %d cycles from %.3f us: %+.3f ppm, standard error %.3f ppm, largest |fb - ref| %.1f ps" \
                $name [dict get $judged cycles] [expr {$judged_from * 1e6}] [dict get $judged signed_ppm] [dict get $judged se_ppm] [dict get $judged ps]]
            if {[dict get $judged se_ppm] <= $judged_se_ppm || $cycles >= $judged_most} break
            set cycles [expr {min($judged_most, $cycles + $judged_step)}]
        }
        # Stop half a period after the window's last ref edge, so that its fb edge is in
        set judged 1
        lset stops $k+1 [expr {$judged_from + ($cycles + 1.5) * $period}]
        if {$k + 2 < [llength $stops]} { set stops [lrange $stops 0 $k+1] }
    }
    puts $channel "rusage all"
    puts $channel "quit"
    while {[gets $channel line] >= 0} { append text $line \n }
    catch {close $channel}
    spice::write_file $log $text
    puts stderr [format "bench: %s finished in %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    spice::check_log $text $name [spice::temp]
    set note [check_solver $text $name]
    if {$note ne ""} { puts stderr "bench: $note" }
    if {$figures eq ""} { error "$name stopped before its first check (see $log)" }
    if {[catch {dict exists $judged ppm} complete] || !$complete} { error "$name ended before its judged window was complete (see $log)" }
    set figures [dict merge [settle_figures $table] [dict filter $figures key settled last_ppm before_ppm last_ps before_ps]]
    dict set figures judged $judged
    return [list $figures $text]
}

# The whole loop on transistors, for loop::transistor_place to drive in ngspice's pipe mode
#
# ref and the pump's enable are held low until they are placed. The tank and the
# oscillator's slow nodes start from the settled state, vctrl and C1's node at vctrl.
proc loop::transistor_deck {band vctrl g state state_vctrl} {
    variable reference
    variable p_nodes
    variable s_nodes
    variable code_nodes
    variable integer
    variable frac
    variable look_first
    variable look_every
    variable looks
    variable lead
    variable cycles
    variable transient
    set period [expr {1.0 / $reference}]
    set longest [expr {$look_first + $looks * $look_every + $lead + ($cycles + 4) * $period}]
    set band_levels [levels [lmap k {4 3 2 1 0} { expr {($band >> $k) & 1} }]]
    set high_time [expr {$period / 2 - 100e-12}]
    set bits [lmap node [concat $p_nodes $s_nodes] { string cat "v($node)" }]
    set saved [list v(xpll.ref) v(fb) v(vctrl) v(xpll.xlpf.mid) v(xpll.div) v(xpll.osc_p) v(xpll.osc_n) i(vdd) i(vdd_div) {*}$bits \
        v(xpll.tank_p) v(xpll.tank_n) v(xpll.pre_p) v(xpll.pre_n) v(xpll.pre_clk)]
    return "* Supplies: the IP on vdd, the bench's logic glue on vdd_logic
* The divider's supply comes up in the first half nanosecond, because its
* TSPC stages have no defined operating point with the prescaler's mod loop closed.
Vdd vdd 0 {vdd}
Vdd_div vdd_div 0 PWL(0 0 0.1n 0 0.5n {vdd})
Vdd_logic vdd_logic 0 {vdd}

* Reference from 50 ohm with 100 ps edges, held low until it is placed
Vref ref_source 0 PULSE(0 {vdd} 1 100p 100p $high_time $period)
Rref ref_source ref_in 50

* Hold vctrl at its start until the pump is enabled. With ref held, the first
* fb edge sets dn, and the disabled pump's switch takes about 14 mV off vctrl,
* which would pull the pre-roll 240 ppm off the channel at typ.
Vhold hold 0 PULSE({vdd} 0 1 100p 100p 1 2)
Bhold vctrl 0 I=V(hold)/{vdd}*(V(vctrl)-$vctrl)/100

* Controls: the pump's enable is placed with ref
Ven en 0 {vdd}
Vvco_en vco_en 0 {vdd}
Vcp_en cp_en 0 PULSE(0 {vdd} 1 100p 100p 1 2)
Vpreset preset 0 0
Vgate fcount_gate 0 0
Vclear fcount_clear 0 0
[control_lines]
[join [lmap k {4 3 2 1 0} level $band_levels { string cat "Vband$k band$k 0 $level" }] \n]

* The loop, every block on transistors
.include [file join [behavioural::root] blocks pll.spice]
Xpll ref_in clk_out vctrl band4 band3 band2 band1 band0 [join $p_nodes] [join $s_nodes] [join $code_nodes]
+ fb trim4 trim3 trim2 trim1 trim0 bbpd_q cp_code4 cp_code3 cp_code2 cp_code1 cp_code0
+ vco_code4 vco_code3 vco_code2 vco_code1 vco_code0 en vco_en cp_en preset fcount_gate fcount_clear
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd_div vdd 0 pll
Cclk_out clk_out 0 100f
Xbbpd_load bbpd_q_buffered bbpd_q vdd_logic 0 sg13g2_buf_1
[join [lmap k {11 10 9 8 7 6 5 4 3 2 1 0} { string cat "Ccount$k count$k 0 2f" }] \n]

* Modulator
[logic::modulator_lines fb $p_nodes $s_nodes $code_nodes $integer $frac $g 1 -vdd vdd_logic -cells 1]

* Start the tank on its settled swing
.ic v(vctrl)=$vctrl v(xpll.xlpf.mid)=$vctrl
.ic [join [tank_ic $state xpll.tank_p xpll.tank_n xpll.xvco. $vctrl $state_vctrl]]
.option $transient acct
.save [join $saved]
.tran 5p [format %.4g $longest] 0 5p
"
}

# The transistor deck for a short run from the settled tank with ref held: the
# tank's differential voltage over dry_run, written to NAME.txt
proc loop::dry_deck {name band vctrl g state state_vctrl} {
    variable dry_run
    return [dry_lines [transistor_deck $band $vctrl $g $state $state_vctrl] $name]
}

# A transistor deck's text cut to dry_run and its tank written to NAME.txt
proc loop::dry_lines {body name} {
    variable dry_run
    foreach card {tran save} {
        set count [regexp -all -line "^\\.$card " $body]
        if {$count != 1} { error "the transistor deck holds $count .$card lines, not one" }
    }
    regsub -line {^\.tran .*$} $body ".tran 5p [format %.4g $dry_run] 0 5p" body
    regsub -line {^\.save .*$} $body {.save v(xpll.tank_p) v(xpll.tank_n)} body
    append body ".control\nrun\nwrdata [file join [spice::dir] $name.txt] v(xpll.tank_p)-v(xpll.tank_n)\nrusage all\n.endc\n"
    return $body
}

# vctrl for the transistor run: where the tuning table, scaled by the
# transistor deck's own frequency against the table's at vctrl, meets target
proc loop::run_vctrl {tuning vctrl dry_hz target} {
    measure::numbers "the dry run's inputs" [list $vctrl $dry_hz $target] 3
    set ratio [expr {$dry_hz / [behavioural::table_frequency $tuning $vctrl]}]
    return [dict create ratio $ratio vctrl [behavioural::table_vctrl $tuning [expr {$target / $ratio}]]]
}

# Where ref goes: its first edge at the PFD leads by `late` the fb edge after the
# one that follows the steady_div_edges-th div edge, and comes at least 0.5 ns
# after `now`. The pump is enabled 1 ns after that edge, and the first compared
# ref edge is the first at least `lead` after the enable. Returns an empty list
# while that fb edge has not come.
proc loop::placement {div_edges fb_edges now refbuf_delay} {
    variable reference
    variable steady_div_edges
    variable late
    variable lead
    variable cycles
    set period [expr {1.0 / $reference}]
    if {[llength $div_edges] < $steady_div_edges} { return {} }
    set div [lindex $div_edges $steady_div_edges-1]
    set later [lmap edge $fb_edges { if {$edge > $div} { set edge } else continue }]
    if {![llength $later]} { return {} }
    set fb [lindex $later 0]
    set edge [expr {$fb + $period - $late}]
    for {set k 0} {$k < 100 && $edge - 50e-12 - $refbuf_delay < $now + 0.5e-9} {incr k} { set edge [expr {$edge + $period}] }
    set enable [expr {$edge + 1e-9}]
    set first [expr {int(ceil(($enable + $lead - $edge) / $period - 1e-9))}]
    return [dict create fb $fb source [expr {$edge - 50e-12 - $refbuf_delay}] edge $edge enable $enable first $first \
        stop [expr {$edge + ($first + $cycles - 0.5) * $period}]]
}

# Start the transistor deck in ngspice's pipe mode, its output going to NAME.log
proc loop::transistor_start {name body} {
    set dir [spice::dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    spice::write_file $deck "* $name at [spice::corner]\n[spice::preamble]$body\n.end\n"
    file delete -force $log
    puts stderr "bench: running $name at [spice::corner] in steps"
    # The shell passes a kill on to ngspice, which reads the shell's own input
    set script {exec 3<&0
ngspice -p "$1" <&3 > "$2" 2>&1 & child=$!
trap 'kill $child 2>/dev/null; exit 143' TERM INT HUP
wait $child; status=$?
echo "cpu times of the shell and of ngspice:" >> "$2"; times >> "$2"; exit $status}
    set channel [open |[list sh -c $script sh $deck $log] w]
    fconfigure $channel -buffering line
    return [list $name $channel $log [clock milliseconds]]
}

# Send commands and wait, by a bounded count of looks at the log, for the marker they echo
proc loop::transistor_command {handle commands marker {looks 36000}} {
    lassign $handle name channel log
    foreach command $commands { puts $channel $command }
    puts $channel "echo $marker"
    set process [lindex [pid $channel] end]
    for {set k 0} {$k < $looks} {incr k} {
        if {[file exists $log]} {
            set text [spice::read_file $log]
            if {[regexp -line "^$marker\$" $text]} {
                if {[catch {spice::check_log $text $name [spice::temp]; check_solver $text $name} message]} { error "$message (see $log)" }
                return $text
            }
        }
        if {![file exists /proc/$process]} { error "ngspice ended during $name (see $log)" }
        after 100
    }
    error "$name did not echo $marker (see $log)"
}

# Run the transistor deck until fb is steady, write the start's waveforms to
# NAME_start.txt, place ref and the enable, and let it run to its end
proc loop::transistor_place {handle refbuf_delay} {
    variable look_first
    variable look_every
    variable looks
    variable reference
    set name [lindex $handle 0]
    set dir [spice::dir]
    set level [expr {[spice::vdd] / 2}]
    set period [expr {1.0 / $reference}]
    set placed {}
    for {set k 0} {$k < $looks && ![llength $placed]} {incr k} {
        set now [expr {$look_first + $k * $look_every}]
        set commands [list "delete all" "stop when time > $now" [expr {$k ? "resume" : "run"}] "wrdata [file join $dir ${name}_look.txt] v(fb) v(xpll.div)"]
        transistor_command $handle $commands loop_look_$k
        lassign [spice::read_table [file join $dir ${name}_look.txt]] times fb div
        set now [lindex $times end]
        set placed [placement [measure::crossings $times $div $level rise] [measure::crossings $times $fb $level rise] $now $refbuf_delay]
    }
    if {![llength $placed]} { error "$name: fb was not steady by [format %.0f [expr {$now * 1e9}]] ns" }
    dict with placed {}
    puts stderr [format "bench: %s: fb steady at %.3f ns, ref's first edge at %.3f ns, the pump enabled at %.3f ns, ten compared ref edges from %.3f ns" \
        $name [expr {$fb * 1e9}] [expr {$edge * 1e9}] [expr {$enable * 1e9}] [expr {($edge + $first * $period) * 1e9}]]
    set vdd [spice::vdd]
    set start_waves {v(xpll.tank_p)-v(xpll.tank_n) v(xpll.osc_p)-v(xpll.osc_n) v(xpll.pre_p)-v(xpll.pre_n) v(xpll.pre_clk) v(xpll.div)}
    transistor_command $handle [list "wrdata [file join $dir ${name}_start.txt] [join $start_waves]" \
        [format "alter @vref\[pulse\] = \[ 0 %s %.6e 100p 100p %.6e %.6e \]" $vdd $source [expr {$period / 2 - 100e-12}] $period] \
        [format "alter @vcp_en\[pulse\] = \[ 0 %s %.6e 100p 100p 1 2 \]" $vdd $enable] \
        [format "alter @vhold\[pulse\] = \[ %s 0 %.6e 100p 100p 1 2 \]" $vdd $enable]] loop_placed
    return $placed
}

# Queue the rest of the run: to its stop, the table, the statistics and quit
proc loop::transistor_end {handle stop} {
    variable p_nodes
    variable s_nodes
    lassign $handle name channel
    set bits [lmap node [concat $p_nodes $s_nodes] { string cat "v($node)" }]
    set written [list v(xpll.ref) v(fb) v(vctrl) v(xpll.xlpf.mid) v(xpll.div) v(xpll.osc_p)-v(xpll.osc_n) i(vdd)+i(vdd_div) \
        v(xpll.tank_p)-v(xpll.tank_n) {*}$bits]
    foreach command [list "delete all" "stop when time > $stop" resume "wrdata [file join [spice::dir] $name.txt] [join $written]" \
        "rusage all" "echo loop_run_done" quit] {
        puts $channel $command
    }
}

# Wait for the transistor run to end; return its log
proc loop::transistor_finish {handle} {
    lassign $handle name channel log started
    set status [catch {close $channel} message]
    set text [spice::read_file $log]
    puts stderr [format "bench: %s finished in %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {![regexp -line {^loop_run_done$} $text]} { error "$name did not reach its end: $message (see $log)" }
    if {[catch {spice::check_log $text $name [spice::temp]; check_solver $text $name} note]} { error "$note (see $log)" }
    if {$note ne ""} { puts stderr "bench: $note" }
    return $text
}

# Phase error at every placed ref edge of the transistor run, vctrl and C1's node
# averaged over the period before the first compared edge and the last, and the
# oscillator's frequency over the pre-roll: table is ref fb vctrl mid div osc supply tank ...
proc loop::transistor_figures {table placed} {
    variable reference
    variable cycles
    variable preroll_skip
    set period [expr {1.0 / $reference}]
    set level [expr {[spice::vdd] / 2}]
    lassign $table times ref fb vctrl mid - - - tank
    set ref_edges [measure::crossings $times $ref $level rise]
    set fb_edges [measure::crossings $times $fb $level rise]
    while {[llength $ref_edges] && [lindex $ref_edges end] + $period / 2 > [lindex $times end]} { set ref_edges [lrange $ref_edges 0 end-1] }
    set errors [cycle_errors $ref_edges $fb_edges]
    set first [dict get $placed first]
    if {[llength $errors] < $first + $cycles} { error "the transistor run has [llength $errors] placed ref edges, fewer than [expr {$first + $cycles}]" }
    set to [lindex $ref_edges [expr {$first + $cycles - 1}]]
    set enable [dict get $placed enable]
    set preroll [tank_frequency $times $tank $preroll_skip $enable]

    # vctrl and C1's node are read against their pump-off values, the last
    # period before the enable, as the pump-off twin gave them. The period
    # before the first compared edge would carry the proportional path's share
    # of a 50 ps error, which the correction itself takes away.
    return [dict create errors $errors ref_edges $ref_edges \
        vctrl_start [measure::average $times $vctrl [expr {$enable - $period}] $enable] vctrl_end [measure::average $times $vctrl [expr {$to - $period}] $to] \
        mid_start [measure::average $times $mid [expr {$enable - $period}] $enable] mid_end [measure::average $times $mid [expr {$to - $period}] $to] \
        preroll_hz [dict get $preroll hz] preroll_se_hz [dict get $preroll se_hz]]
}

# Correction over the compared cycles against the pump-off drift that the
# pre-roll's frequency gives, in ps toward ref and in mV the right way (up for fb
# late). start_error is fb - ref at ref's first edge, before the pump is enabled.
proc loop::correction {errors first preroll_hz vctrl_start vctrl_end mid_start mid_end} {
    variable cycles
    variable reference
    set compared [lrange $errors $first [expr {$first + $cycles - 1}]]
    measure::numbers "the compared phase errors" $compared $cycles
    measure::numbers "the pre-roll's frequency" [list $preroll_hz]
    set compared_error [lindex $compared 0]
    set sign [expr {$compared_error > 0 ? 1 : -1}]
    set drift [expr {([target] / $preroll_hz - 1.0) / $reference}]
    set expected [expr {$compared_error + ($cycles - 1) * $drift}]
    return [dict create start_error [lindex $errors 0] compared_error $compared_error cycles_compared [llength $compared] \
        start_ppm [measure::ppm $preroll_hz [target]] drift [expr {$drift * 1e12}] \
        correction [expr {-$sign * ([lindex $compared end] - $expected) * 1e12}] \
        vctrl_move [expr {$sign * ($vctrl_end - $vctrl_start) * 1e3}] \
        mid_move [expr {$sign * ($mid_end - $mid_start) * 1e3}]]
}

# Fail unless the run started in lock and on frequency and corrected the right way by the margin
proc loop::require_correction {figures} {
    variable limit_ps
    variable margin_ps
    variable start_ppm_limit
    variable drift_limit_ps
    dict with figures {}
    if {abs($start_ppm) > $start_ppm_limit} { error "the transistor loop started [format %+.1f $start_ppm] ppm off the channel, more than $start_ppm_limit ppm" }
    if {abs($drift) > $drift_limit_ps} { error "the transistor loop would drift [format %+.3f $drift] ps a cycle with the pump off, more than $drift_limit_ps ps" }
    if {abs($start_error) > $limit_ps * 1e-12} { error "the transistor loop started [format %.1f [expr {$start_error * 1e12}]] ps from lock" }
    if {$correction < $margin_ps} { error "the pump moved fb [format %.2f $correction] ps toward ref against the pump-off drift, less than $margin_ps ps" }
    if {$vctrl_move <= 0 || $mid_move <= 0} { error "vctrl or C1's node moved the wrong way: [format %+.3f $vctrl_move] and [format %+.3f $mid_move] mV" }
}

# Start up to `jobs` decks at once and finish them all, in order; return their logs
proc loop::run_decks {jobs decks} {
    set running {}
    set logs [dict create]
    foreach {name body} $decks {
        if {[llength $running] >= $jobs} {
            set handle [lindex $running 0]
            set running [lrange $running 1 end]
            dict set logs [lindex $handle 0] [spice::finish $handle]
        }
        lappend running [spice::start $name $body]
    }
    foreach handle $running { dict set logs [lindex $handle 0] [spice::finish $handle] }
    return $logs
}

proc loop::cpu {log name} {
    if {[catch {spice::run_cost $log} cost]} { error "$name: $cost" }
    return [dict get $cost cpu_s]
}
