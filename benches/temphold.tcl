# Band held across temperature, and the edges of each band's share

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib vco.tcl]
source [file join $here lib dtc.tcl]
source [file join $here lib model.tcl]
source [file join $here lib temphold.tcl]

spice::require_transistors {vco vcobuf presc cml2cmos outbuf bias cp lpf dtc}

set temperatures {-40 105}
set low 3.75e9
set high 3.9375e9
set controls {0.35 0.475 0.60 0.725 0.85}
set centre 0.60
set fref 125e6

# Read every point once the varactor gates have settled
set settle $model::settle
set vco::settle $settle
set vco::cycles 6

# Keep every operating point and its loop
set share {}
set held {}
set covered {}

foreach supply [temphold::supplies [spice::corner]] {
    temphold::at_supply $supply {
        lappend covered "[spice::env PROCESS] at $supply V"

        # Find each band's frequency at the search point across the range
        # Bands 16 and 31, read at once, give a first guess: band 16 runs at every
        # corner, where the lowest bands can stop at the slow one. Bands are added
        # until every band between the range's ends has both neighbours measured.
        foreach temp $temperatures {
            set vco::settle 0.5e-9
            set ends [vco::frequencies [list [list 16 $centre] [list 31 $centre]] temphold_ends_${supply}_$temp $temp]
            set vco::settle $settle
            set found [dict create]
            foreach target [list $low $high] {
                foreach band [temphold::neighbours [temphold::guess [dict get $ends 16,$centre] [dict get $ends 31,$centre] $target 16]] {
                    dict set wanted $band 1
                }
            }
            set wanted [lsort -integer [dict keys $wanted]]
            for {set round 0} {[llength $wanted] && $round < 6} {incr round} {
                set pairs [lmap band $wanted { list $band $centre }]
                dict for {key frequency} [vco::frequencies $pairs temphold_centre_${supply}_${temp}_$round $temp] {
                    dict set found [lindex [split $key ,] 0] $frequency
                }
                set wanted [temphold::missing_bands $found $low $high]
            }
            if {[llength $wanted]} { error "the bands across the range were not all found at $supply V and $temp C" }
            unset -nocomplain wanted
            set centres($temp) $found
            set points($temp) [temphold::share_points $found $low $high]
            puts stderr [format "bench: %s V, %g C: %d operating points on bands %s" $supply $temp \
                [llength $points($temp)] [join [lsort -integer -unique [lmap point $points($temp) { dict get $point band }]] " "]]
        }

        # Measure the curve of every band in use at both temperatures
        set bands {}
        foreach temp $temperatures { foreach point $points($temp) { lappend bands [dict get $point band] } }
        set bands [lsort -integer -unique $bands]
        foreach temp $temperatures {
            set pairs {}
            foreach band $bands {
                foreach vctrl $controls {
                    if {$vctrl == $centre && [dict exists $centres($temp) $band]} continue
                    lappend pairs [list $band $vctrl]
                }
            }
            set table [vco::frequencies $pairs temphold_curves_${supply}_$temp $temp]
            foreach band $bands {
                set curve($temp,$band) [lmap vctrl $controls {
                    if {[dict exists $table $band,$vctrl]} {
                        list $vctrl [dict get $table $band,$vctrl]
                    } else {
                        list $vctrl [dict get $centres($temp) $band]
                    }
                }]
            }
        }

        # Measure the pump, the filter and the DTC's delay at each temperature
        foreach temp $temperatures { set parts($temp) [temphold::loop_parts $temp ${supply}_] }

        # Lock each point in its band at the temperature where band search chose it
        foreach temp $temperatures {
            foreach point $points($temp) {
                dict with point {}
                set lock [temphold::solve $curve($temp,$band) $f_hz]
                set loop [temphold::bandwidth [dict get $lock kvco] [expr {$f_hz / $fref}] $band $parts($temp)]
                puts stderr [format "bench: share %s V %g C: %.4f GHz (%s) in band %d: vctrl %.3f V, K %.1f MHz/V, pump code %d (%.1f uA), bandwidth %.3f MHz, margin %.1f deg" \
                    $supply $temp [expr {$f_hz / 1e9}] $kind $band [dict get $lock vctrl] [expr {[dict get $lock kvco] / 1e6}] \
                    [dict get $loop cp_code] [dict get $loop icp_ua] [dict get $loop bw_mhz] [dict get $loop pm_deg]]
                lappend share [dict merge $loop [dict create vctrl [dict get $lock vctrl]]]
            }
        }

        # Hold each point's band at the other temperature
        foreach from $temperatures to [lreverse $temperatures] {
            foreach point $points($from) {
                dict with point {}
                set start [temphold::solve $curve($from,$band) $f_hz]
                set lock [temphold::solve $curve($to,$band) $f_hz]
                set drift [expr {[temphold::frequency $curve($to,$band) [dict get $start vctrl]] - $f_hz}]
                set loop [temphold::bandwidth [dict get $lock kvco] [expr {$f_hz / $fref}] $band $parts($to)]
                puts stderr [format "bench: held %s V: %.4f GHz (%s), band %d chosen at %g C (vctrl %.3f V), held at %g C: vctrl %.3f V, K %.1f MHz/V, drift %+.2f MHz, pump code %d (%.1f uA), bandwidth %.3f MHz, margin %.1f deg" \
                    $supply [expr {$f_hz / 1e9}] $kind $band $from [dict get $start vctrl] $to [dict get $lock vctrl] \
                    [expr {[dict get $lock kvco] / 1e6}] [expr {$drift / 1e6}] \
                    [dict get $loop cp_code] [dict get $loop icp_ua] [dict get $loop bw_mhz] [dict get $loop pm_deg]]
                lappend held [dict merge $loop [dict create vctrl [dict get $lock vctrl] drift [expr {abs($drift) / 1e6}]]]
            }
        }
        array unset curve
        array unset centres
        array unset points
        array unset parts
    }
}

# Print the figures
proc extreme {rows key which} { tcl::mathfunc::$which {*}[lmap row $rows { dict get $row $key }] }
set where "[join $covered {, }], -40 and 105 C"
puts stderr "bench: operating points: [llength $share] at the temperature of the band's choice, [llength $held] held ($where)"
spice::figure share_vctrl_min_v [extreme $share vctrl min] "the edges of each band's share and the range's ends, band chosen at the same temperature ($where)"
spice::figure share_vctrl_max_v [extreme $share vctrl max] "the edges of each band's share and the range's ends, band chosen at the same temperature ($where)"
spice::figure share_bw_min_mhz [extreme $share bw_mhz min] "model.loop at those points, the pump at the band's code, filter and DTC delay at that supply and temperature"
spice::figure share_bw_max_mhz [extreme $share bw_mhz max] "model.loop at those points, the pump at the band's code, filter and DTC delay at that supply and temperature"
spice::figure share_pm_min_deg [extreme $share pm_deg min] "model.loop at those points"
spice::figure vctrl_min_v [extreme $held vctrl min] "the same points with the band chosen at the other end of -40 to 105 C ($where)"
spice::figure vctrl_max_v [extreme $held vctrl max] "the same points with the band chosen at the other end of -40 to 105 C ($where)"
spice::figure bw_min_mhz [extreme $held bw_mhz min] "model.loop at the held points, the pump at the band's code, filter and DTC delay at that supply and temperature"
spice::figure bw_max_mhz [extreme $held bw_mhz max] "model.loop at the held points, the pump at the band's code, filter and DTC delay at that supply and temperature"
spice::figure pm_min_deg [extreme $held pm_deg min] "model.loop at the held points"
spice::figure drift_mhz_max [extreme $held drift max] "frequency moved from -40 to 105 C or back, band and vctrl held"
