# Behavioural closed loop on a fractional channel

source [file join [file dirname [info script]] .. lib spice.tcl]
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib logic.tcl]
source [file join [file dirname [info script]] .. lib behavioural.tcl]

namespace eval loop {
    # Fitted figures of the blocks, and the run. A caller may set
    # ::loop::options before sourcing this file to replace any of them.
    variable defaults {
        integer 30 frac 0x4000 reference 125e6
        tuning {{0.35 3.757500e9} {0.475 3.769375e9} {0.6 3.781250e9} {0.725 3.793125e9} {0.85 3.805000e9}}
        icp 240u pump_mismatch 0 r1 12k c1 36p c2 1.8p reset_pulse 150p
        refbuf_edge 30p pfd_edge 20p
        dtc_delay0 300p dtc_step 0.46p g 0
        divider_delay 1p logic_delay 100p cells 0
        initial_offset 0.8n stop 2u maxstep 200p reltol 1e-4 window 32
        runs {on off}
    }
}

# Deck body of one loop run
proc loop::deck {options name dtc_en} {
    dict with options {}
    set period [expr {1.0 / $reference}]
    set target [expr {($integer + ($frac + 0.0) / 65536) * $reference}]
    set vctrl [behavioural::table_vctrl $tuning $target]
    set f_start [behavioural::table_frequency $tuning $vctrl]

    # Gain of the DTC in codes per oscillator period, unless given
    if {$g == 0} { set g [expr {1.0 / $target / [logic::number $dtc_step]}] }

    # Start div so that fb's first edge trails ref's by initial_offset; 16 ps
    # stand for the bridge and the kit inverter on div (25 ps for the bridge
    # alone), 10 ps for the refbuf
    set ref_start 2e-9
    set ref_edge [expr {$ref_start + 50e-12 + 10e-12}]
    set div_edge [expr {$ref_edge + [logic::number $initial_offset] - [logic::number $dtc_delay0] - ($cells ? 16e-12 : 25e-12)}]
    set initial_phase [expr {$div_edge * $f_start}]

    set p_nodes {p4 p3 p2 p1 p0}
    set s_nodes {s1 s0}
    set code_nodes {code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0}
    set body "* Behavioural blocks
[behavioural::refbuf refbuf_behav $refbuf_edge]
[behavioural::pfd pfd_behav $reset_pulse $pfd_edge]
[behavioural::cp cp_behav $icp $pump_mismatch]
[behavioural::lpf lpf_behav $r1 $c1 $c2]
[behavioural::dtc dtc_behav $dtc_delay0 $dtc_step]
[behavioural::bias bias_behav]

* Supply, reference from 50 ohm with 100 ps edges
Vdd vdd 0 {vdd}
Vref ref_source 0 PULSE(0 {vdd} $ref_start 100p 100p [expr {$period / 2 - 100e-12}] $period)
Rref ref_source ref_in 50

* Enables and codes: pump and oscillator currents at code 16
Ven en 0 {vdd}
Vcp_en cp_en 0 {vdd}
Vpreset preset 0 0
Vcp_code4 cp_code4 0 {vdd}
Vvco_code4 vco_code4 0 {vdd}
Rcp_code cp_code3 0 1k
Rcp_code2 cp_code2 0 1k
Rcp_code1 cp_code1 0 1k
Rcp_code0 cp_code0 0 1k
Rvco_code3 vco_code3 0 1k
Rvco_code2 vco_code2 0 1k
Rvco_code1 vco_code1 0 1k
Rvco_code0 vco_code0 0 1k
Rvco_bias vdd ibias_vco 4k
Rvar_bias vdd ibias_var 100k

* Loop
Xrefbuf ref_in ref vdd 0 refbuf_behav
Xpfd ref fb up upb dn dnb vdd 0 pfd_behav
Xcp up upb dn dnb ibias_cp cp_en preset vpre vctrl vdd 0 cp_behav
Xlpf vctrl 0 lpf_behav
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0 en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd 0 bias_behav
[behavioural::oscillator_divider_lines vctrl $p_nodes $s_nodes div $tuning $initial_phase -delay $divider_delay -cells $cells]
Xdtc div [join $code_nodes] ibias_dtc fb vdd 0 dtc_behav
[logic::modulator_lines fb $p_nodes $s_nodes $code_nodes $integer $frac $g $dtc_en -delay $logic_delay -cells $cells]

.ic v(vctrl)=$vctrl v(xlpf.mid)=$vctrl
.option method=trap trtol=1 reltol=$reltol
.control
tran 10p $stop 0 $maxstep
rusage time
wrdata [file join [spice::dir] $name.txt] v(ref) v(fb) v(vctrl)
eprvcd osc_clk > [file join [spice::dir] $name.vcd]
.endc
"
    return [dict create body $body vctrl $vctrl target $target g $g]
}

# Rising edges of a one-bit signal in a VCD file, in seconds
proc loop::vcd_rises {path signal} {
    set text [spice::read_file $path]
    if {![regexp -line "^\\\$timescale\\s+(\\d+)\\s*(s|ms|us|ns|ps|fs)\\s+\\\$end" $text -> count unit]} {
        error "$path has no timescale"
    }
    set scale [expr {$count * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    if {![regexp -line "^\\\$var\\s+\\S+\\s+1\\s+(\\S+)\\s+$signal\\s" $text -> code]} {
        error "$path does not hold $signal"
    }
    set rises {}
    set now 0
    foreach line [split $text \n] {
        if {[string index $line 0] eq "#"} {
            set now [string range $line 1 end]
        } elseif {$line eq "1$code"} {
            lappend rises [expr {$now * $scale}]
        }
    }
    return $rises
}

# Oscillator cycles between two times, interpolating inside the periods at each end
proc loop::cycles {rises from to} {
    set phase {}
    foreach time [list $from $to] {
        set index [lsearch -sorted -real -bisect $rises $time]
        if {$index < 0 || $index >= [llength $rises] - 1} { error "no oscillator edges around [expr {$time * 1e9}] ns" }
        set start [lindex $rises $index]
        set stop [lindex $rises [expr {$index + 1}]]
        lappend phase [expr {$index + ($time - $start) / ($stop - $start)}]
    }
    return [expr {[lindex $phase 1] - [lindex $phase 0]}]
}

# One run: the figures of its last window
proc loop::run_one {options name dtc_en} {
    set deck [deck $options $name $dtc_en]
    set log [spice::run $name [dict get $deck body]]
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]} {
        error "$name printed no analysis time"
    }

    # Edges at the PFD's inputs, and the oscillator's own
    set table [spice::read_table [file join [spice::dir] $name.txt]]
    lassign $table times ref fb vctrl
    set level [expr {[spice::vdd] / 2}]
    set ref_edges [measure::crossings $times $ref $level rise]
    set fb_edges [measure::crossings $times $fb $level rise]
    set rises [loop::vcd_rises [file join [spice::dir] $name.vcd] osc_clk]
    set window [dict get $options window]
    if {[llength $ref_edges] < $window + 1} { error "$name has only [llength $ref_edges] reference edges" }

    # Frequency over exactly window reference periods
    set edges [lrange $ref_edges end-$window end]
    set from [lindex $edges 0]
    set to [lindex $edges end]
    set frequency [expr {[cycles $rises $from $to] / ($to - $from)}]
    set ppm [measure::ppm $frequency [dict get $deck target]]

    # Phase at the PFD over the same window
    set errors [measure::phase_errors $edges $fb_edges]
    if {[llength $errors] != $window + 1} { error "$name: fb has no edge near every reference edge of the window" }
    set worst 0.0
    foreach difference $errors { if {abs($difference) > abs($worst)} { set worst $difference } }

    # Report the start, and the settling every 12 reference cycles
    set start [lindex [measure::phase_errors [lrange $ref_edges 0 1] $fb_edges] 0]
    puts stderr [format "bench: %s starts with fb %.1f ps after ref, vctrl %.4f V, g %.2f codes" $name [expr {$start * 1e12}] [dict get $deck vctrl] [dict get $deck g]]
    set all [measure::phase_errors $ref_edges $fb_edges]
    for {set k 0} {$k + 12 <= [llength $all]} {incr k 12} {
        set largest 0.0
        foreach difference [lrange $all $k [expr {$k + 11}]] { set largest [expr {max($largest, abs($difference))}] }
        puts stderr [format "bench: %s at %6.0f ns: largest |fb - ref| %8.2f ps" $name [expr {[lindex $ref_edges $k] * 1e9}] [expr {$largest * 1e12}]]
    }
    puts stderr [format "bench: %s ends at vctrl %.5f V, %d oscillator edges, %d time points" $name [lindex $vctrl end] [llength $rises] [llength $times]]
    return [dict create ppm $ppm phase [expr {abs($worst) * 1e12}] signed [expr {$worst * 1e12}] cpu $cpu]
}

set options $loop::defaults
if {[info exists ::loop::options]} { set options [dict merge $options $::loop::options] }

# Run with the DTC acting (on) and with dtc_en low (off)
foreach run [dict get $options runs] {
    set dtc_en [expr {$run eq "on"}]
    set suffix [expr {$dtc_en ? "" : "_no_dtc"}]
    set figures [loop::run_one $options loop$suffix $dtc_en]
    spice::figure freq_error_ppm$suffix [dict get $figures ppm]
    spice::figure phase_error_ps$suffix [dict get $figures phase]
    spice::figure cpu_time_s$suffix [dict get $figures cpu]
}
