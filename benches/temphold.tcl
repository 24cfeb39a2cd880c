# Band held across temperature

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib vco.tcl]
source [file join $here lib dtc.tcl]
source [file join $here lib model.tcl]
source [file join $here lib temphold.tcl]

spice::require_transistors {vco vcobuf presc cml2cmos outbuf bias cp lpf dtc}

set temperatures {-40 105}
set channels {3.75e9 3.9375e9}
set controls {0.35 0.475 0.60 0.725 0.85}
set centre 0.60
set fref 125e6

# Time six cycles a point, which holds each frequency to about 0.4 MHz
set vco::cycles 6

# Guess the band of each channel from bands 16 and 31
# Band 16 runs at every corner, where the lowest bands can stop at the slow one.
foreach temp $temperatures {
    set ends [vco::frequencies [list [list 16 $centre] [list 31 $centre]] temphold_ends_$temp $temp]
    foreach target $channels {
        set guess($temp,$target) [temphold::guess [dict get $ends 16,$centre] [dict get $ends 31,$centre] $target 16]
    }
}

# Choose each channel's band at each temperature as band search would
# Bands are added beside the nearest until it has a measured neighbour on
# each side, so the choice is never made at the edge of what was measured.
foreach temp $temperatures {
    set measured [dict create]
    set pairs {}
    foreach target $channels {
        foreach band [temphold::neighbours $guess($temp,$target)] { lappend pairs [list $band $centre] }
    }
    for {set round 0} {$round < 4} {incr round} {
        set pairs [lsort -unique $pairs]
        set pairs [lmap pair $pairs { if {[dict exists $measured [lindex $pair 0]]} continue; set pair }]
        if {![llength $pairs]} break
        dict for {key frequency} [vco::frequencies $pairs temphold_centre_${temp}_$round $temp] {
            dict set measured [lindex [split $key ,] 0] $frequency
        }
        set pairs {}
        foreach target $channels {
            set nearest [temphold::nearest $measured $target]
            foreach band [temphold::neighbours $nearest] {
                if {![dict exists $measured $band]} { lappend pairs [list $band $centre] }
            }
        }
    }
    foreach target $channels {
        set chosen($temp,$target) [temphold::chosen $measured $target]
        puts stderr [format "bench: %.4f GHz at %g C: band search may choose band %s" \
            [expr {$target / 1e9}] $temp [join $chosen($temp,$target) " or "]]
    }
}

# Measure the curves of every chosen band at both temperatures
set bands {}
foreach key [array names chosen] { lappend bands {*}$chosen($key) }
set bands [lsort -integer -unique $bands]
foreach temp $temperatures {
    set pairs {}
    foreach band $bands {
        foreach vctrl $controls { lappend pairs [list $band $vctrl] }
    }
    set table [vco::frequencies $pairs temphold_curves_$temp $temp]
    foreach band $bands {
        set curve($temp,$band) [lmap vctrl $controls { list $vctrl [dict get $table $band,$vctrl] }]
    }
}

# Measure the pump, the filter and the DTC's delay at each temperature
foreach temp $temperatures {
    set parts($temp) [temphold::loop_parts $temp]
}

# Hold each chosen band at the other temperature
set reached {}
set bandwidths {}
set drifts {}
foreach from $temperatures to [lreverse $temperatures] {
    foreach target $channels {
        foreach band $chosen($from,$target) {
            set start [temphold::solve $curve($from,$band) $target]
            set held [temphold::solve $curve($to,$band) $target]
            set vctrl [dict get $held vctrl]
            set kvco [dict get $held kvco]
            set drift [expr {[temphold::frequency $curve($to,$band) [dict get $start vctrl]] - $target}]
            set n [expr {$target / $fref}]
            set loop [temphold::bandwidth $kvco $n $band $parts($to)]
            set bandwidth [dict get $loop bw_mhz]
            puts stderr [format "bench: %.4f GHz, band %d chosen at %g C (vctrl %.3f V), held at %g C: vctrl %.3f V, K %.1f MHz/V, drift %+.2f MHz, pump code %d (%.1f uA), bandwidth %.3f MHz" \
                [expr {$target / 1e9}] $band $from [dict get $start vctrl] $to $vctrl [expr {$kvco / 1e6}] [expr {$drift / 1e6}] \
                [dict get $loop cp_code] [dict get $loop icp_ua] $bandwidth]
            lappend reached $vctrl
            lappend bandwidths $bandwidth
            lappend drifts [expr {abs($drift) / 1e6}]
        }
    }
}

# Print the figures
spice::figure vctrl_min_v [tcl::mathfunc::min {*}$reached] "vctrl that holds the channel with the band chosen at the other end"
spice::figure vctrl_max_v [tcl::mathfunc::max {*}$reached] "vctrl that holds the channel with the band chosen at the other end"
spice::figure bw_min_mhz [tcl::mathfunc::min {*}$bandwidths] "model.loop at the operating points held, the pump at the band's code, filter and DTC delay measured at that temperature"
spice::figure bw_max_mhz [tcl::mathfunc::max {*}$bandwidths] "model.loop at the operating points held, the pump at the band's code, filter and DTC delay measured at that temperature"
spice::figure drift_mhz_max [tcl::mathfunc::max {*}$drifts] "frequency moved from -40 to 105 C or back, band and vctrl held"
