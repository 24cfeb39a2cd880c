# Oscillator tuning bench

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib vco.tcl]

spice::require_transistors {vco vcobuf presc cml2cmos outbuf bias}

set ends {0.35 0.85}
set controls {0.35 0.475 0.60 0.725 0.85}
set centre 0.60
set channel_low 3.75e9
set channel_high 3.9375e9
set started [clock milliseconds]

# Time four cycles a point, which holds the frequency to about 0.7 MHz, to keep the table within its CPU budget
set vco::cycles 4

# Measure every band at both ends of the control window
set pairs {}
for {set band 0} {$band < 32} {incr band} {
    foreach vctrl $ends { lappend pairs [list $band $vctrl] }
}
set measured [vco::measure $pairs vco_ends]
set table [dict get $measured frequencies]
set failures [dict get $measured failures]

# Pick the bands that the channels use
# Band search keeps the band nearest the target at 0.60 V, estimated here as
# the middle of the band's ends; 5 MHz either side covers the estimate's error.
set used {}
for {set band 0} {$band < 32} {incr band} {
    if {![dict exists $table $band,0.35] || ![dict exists $table $band,0.85]} continue
    set middle [expr {([dict get $table $band,0.35] + [dict get $table $band,0.85]) / 2.0}]
    if {$middle >= $channel_low - 5e6 && $middle <= $channel_high + 5e6} { lappend used $band }
}
if {[llength $used]} {
    puts stderr "bench: the channels use bands [join $used {, }]"
} else {
    lappend failures [list -1 - "no band has its middle within [expr {$channel_low / 1e9}] to [expr {$channel_high / 1e9}] GHz"]
}

# Measure the inner points of their five-point curves
set pairs {}
foreach band $used {
    foreach vctrl $controls {
        if {$vctrl ni $ends} { lappend pairs [list $band $vctrl] }
    }
}
set curves [dict create]
if {[llength $pairs]} {
    set measured [vco::measure $pairs vco_curves]
    set curves [dict get $measured frequencies]
    lappend failures {*}[dict get $measured failures]
}
foreach band $used {
    foreach vctrl $ends {
        if {[dict exists $table $band,$vctrl]} { dict set curves $band,$vctrl [dict get $table $band,$vctrl] }
    }
}
puts stderr [format "bench: tuning table took %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Write the table, failed points included
# The bands that the channels use are written with their five-point curves.
set out [open [file join [spice::dir] tuning.txt] w]
puts $out "# band vctrl_v frequency_hz swing_v vbc_v ct_v vs_v at [spice::corner], [spice::vdd] V, [spice::temp] C; a failed point reads 'failed'"
for {set band 0} {$band < 32} {incr band} {
    set source [expr {$band in $used ? $curves : $table}]
    foreach vctrl [expr {$band in $used ? $controls : $ends}] {
        if {[dict exists $source $band,$vctrl]} {
            set point $vco::extra($band,$vctrl)
            puts $out [format "%2d %.3f %.6e %.4f %.4f %.4f %.4f" $band $vctrl [dict get $source $band,$vctrl] \
                [dict get $point swing] [dict get $point vbc] [dict get $point ct] [dict get $point vs]]
        } else {
            puts $out [format "%2d %.3f failed" $band $vctrl]
        }
    }
}
close $out

# Set aside the bands below the search's reach that do not run
# The low bands take the least tank current, for the junction at the fast
# corner, so at the slow corner they can stop. The search never tries such a
# band where it lies below band 16 and below every band in use: band 16, the
# first trial, then counts too low, and every later trial lies above it.
# Anything else that does not run is a failure.
lassign [vco::below_reach $failures $used] first failures
if {$first > 0} {
    puts stderr "bench: bands 0 to [expr {$first - 1}] do not run at their tank code here and lie below the search's reach; the table starts at band $first"
}

# Fail on any failed point, naming each
if {[llength $failures]} {
    foreach failure $failures {
        puts stderr [format "bench: failed point: band %s, vctrl %s V: %s" {*}$failure]
    }
    lassign [lindex $failures 0] band vctrl reason
    error "[llength $failures] tuning point(s) failed, the first at band $band, vctrl $vctrl V: $reason"
}

# Range, overlap, gain and steps
set bands [dict create]
set f_low Inf
set f_high 0
set supply 0
set ct_max -Inf
set ct_min Inf
for {set band $first} {$band < 32} {incr band} {
    set row [list [dict get $table $band,0.35] [dict get $table $band,0.85]]
    dict set bands $band $row
    set f_low [expr {min($f_low, [lindex $row 0])}]
    set f_high [expr {max($f_high, [lindex $row 1])}]
}
foreach key [array names vco::extra] {
    set point $vco::extra($key)
    set supply [expr {max($supply, [dict get $point supply])}]
    set ct_max [expr {max($ct_max, [dict get $point ct])}]
    set ct_min [expr {min($ct_min, [dict get $point ct])}]
}
set overlap [measure::band_overlap_mhz $bands]
set kvco_min Inf
set kvco_max -Inf
foreach band $used {
    set row [lmap vctrl $controls { dict get $curves $band,$vctrl }]
    foreach v0 [lrange $controls 0 end-1] v1 [lrange $controls 1 end] f0 [lrange $row 0 end-1] f1 [lrange $row 1 end] {
        set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
        set kvco_min [expr {min($kvco_min, $slope)}]
        set kvco_max [expr {max($kvco_max, $slope)}]
    }
}
set step_max -Inf
for {set band $first} {$band < 31} {incr band} {
    set next [expr {$band + 1}]
    set step [expr {([dict get $table $next,0.35] + [dict get $table $next,0.85] - [dict get $table $band,0.35] - [dict get $table $band,0.85]) / 2.0}]
    set step_max [expr {max($step_max, $step)}]
    if {$step <= 0} { puts stderr "bench: band $next is not above band $band" }
}

# Judge the collector junction over the bands in use
# Each band's largest forward base-collector voltage over its five points is
# set against the on-voltage of the tank's own device at that band's current.
set junction [dict create]
foreach band $used {
    set worst -Inf
    foreach vctrl $controls { set worst [expr {max($worst, [dict get $vco::extra($band,$vctrl) vbc])}] }
    dict set junction $band $worst
}
set on [vco::on_voltages $used]
set margin [vco::junction_margin $junction $on]
dict for {band vbc} $junction {
    puts stderr [format "bench: band %d, code %d: vbc %.3f V, on-voltage %.3f V" $band [vco::code $band] $vbc [dict get $on $band]]
}

# Start from a 1 mV kick in the band that the logic starts in
# The band register resets to band 16 and the tank code to that band's, so
# the tank first runs there, at the bottom of the control window. The run
# ends with vco_en low, which must stop the tank current; the bias block's
# 6.25 uA a code step still flows in the diode then, so the limit is twice that.
set start_band 16
set lines [vco::deck_lines $start_band 0.35]
append lines "\n.ic v(outp)=0.8505 v(outn)=0.8495\n.option method=trap\n.save v(outp) v(outn) i(vddvco)\n.control\n"
append lines "tran 5e-12 24e-9\nlet vd = v(outp) - v(outn)\n"
append lines "wrdata [file join [spice::dir] vco_start.txt] vd\ndestroy all\n"
append lines "reset\nalter ven dc = 0\nop\nlet off_current = -i(vddvco)\nprint off_current\n.endc\n"
set log [spice::run vco_start $lines]
lassign [spice::read_table [file join [spice::dir] vco_start.txt]] times values
set settled 0
foreach time $times value $values {
    if {$time >= 20e-9} { set settled [expr {max($settled, $value)}] }
}
if {$settled < 0.1} { error "band $start_band settles to only [format %.3f $settled] V of differential swing" }
set rises [measure::crossings $times $values [expr {0.9 * $settled}] rise]
if {![llength $rises]} { error "band $start_band never reaches 90 % of its swing" }
set startup [lindex $rises 0]
set off_current [spice::value $log off_current]
set off_limit [expr {2 * 6.25e-6 * [vco::code $start_band]}]
if {$off_current > $off_limit} {
    error [format "the oscillator still draws %.0f uA with vco_en low, over %.0f uA" [expr {$off_current * 1e6}] [expr {$off_limit * 1e6}]]
}

# Print the figures
spice::figure f_low_ghz [expr {$f_low / 1e9}] "the least frequency of the table"
spice::figure f_high_ghz [expr {$f_high / 1e9}] "the greatest frequency of the table"
spice::figure overlap_min_mhz $overlap "adjacent bands over 0.35 to 0.85 V"
spice::figure kvco_min_mhz_per_v [expr {$kvco_min / 1e6}] "slopes between adjacent control points, bands [join $used {, }]"
spice::figure kvco_max_mhz_per_v [expr {$kvco_max / 1e6}] "slopes between adjacent control points, bands [join $used {, }]"
spice::figure step_max_mhz [expr {$step_max / 1e6}] "band steps, mean of both ends"
spice::figure power_mw [measure::power_mw [spice::vdd] $supply] "the oscillator's own supply, the greatest over the table"
spice::figure vbc_max_v [dict get $margin vbc_max] "largest forward collector-junction voltage of the tank pair, bands [join $used {, }]"
spice::figure vbe_on_v [dict get $margin vbe_on] "least VBE of a tank device at its DC current, bands [join $used {, }]"
spice::figure vbc_margin_v [dict get $margin margin] "vbe_on_v less vbc_max_v"
spice::figure ct_v $ct_max "highest mean centre-tap voltage over the table"
spice::figure ct_min_v $ct_min "lowest mean centre-tap voltage over the table"
spice::figure startup_ns [expr {$startup * 1e9}] "a 1 mV kick to 90 % of the settled swing, band $start_band"
spice::figure first_band $first "lowest band of the table; those below stop at their code and lie below the search's reach"
