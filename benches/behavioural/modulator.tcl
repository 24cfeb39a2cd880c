# Modulator in d_cosim on a 125 MHz fb clock

source [file join [file dirname [info script]] .. lib spice.tcl]
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib logic.tcl]

set integer 30
set frac 0x4000
set g 900.0
set cycles 12
set period 8e-9

# Expect the register values after each fb edge, from the arithmetic of rtl/modulator.sv
proc expected_sequence {integer frac g cycles} {
    set word [expr {int(round($g * 16))}]
    set accumulator 0
    set result {}
    for {set k 0} {$k < $cycles} {incr k} {
        set sum [expr {$accumulator + $frac}]
        set ratio [expr {$integer + ($sum >> 16)}]
        # The pipelined multiply's look-ahead register starts at zero, so the
        # code of the second fb edge after reset is zero
        set code [expr {$k == 1 ? 0 : min(2047, ($word * $accumulator + 524288) >> 20)}]
        lappend result [list [expr {$ratio >> 1}] [expr {$ratio & 1}] $code]
        set accumulator [expr {$sum & 0xffff}]
    }
    return $result
}

set p_nodes {p4 p3 p2 p1 p0}
set s_nodes {s1 s0}
set code_nodes {code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0}
set body "Vdd vdd 0 {vdd}
Vfb fb_source 0 PULSE(0 {vdd} 2n 100p 100p [expr {$period / 2 - 100e-12}] $period)
Rfb fb_source fb 50
Cfb fb 0 10f
[logic::modulator_lines fb $p_nodes $s_nodes $code_nodes $integer $frac $g 1]
.option method=trap
.control
tran 5p [expr {2e-9 + ($cycles + 0.5) * $period}]
wrdata [file join [spice::dir] modulator.txt] v(fb) [join [lmap node [concat $p_nodes $s_nodes $code_nodes] {string cat v($node)}]]
.endc
"
set log [spice::run modulator $body]

# Read each register just before the next fb edge
set table [spice::read_table [file join [spice::dir] modulator.txt]]
set times [lindex $table 0]
set vdd [spice::vdd]
set edges [measure::crossings $times [lindex $table 1] [expr {$vdd / 2}] rise]
if {[llength $edges] < $cycles} { error "only [llength $edges] fb edges were seen" }
set errors 0
set k 0
foreach want [expected_sequence $integer [expr {$frac}] $g $cycles] edge [lrange $edges 0 [expr {$cycles - 1}]] {
    set sample [expr {$edge + $period - 0.5e-9}]
    set index [lsearch -sorted -real -bisect $times $sample]
    set bits {}
    foreach column [lrange $table 2 end] {
        lappend bits [expr {[lindex $column $index] > $vdd / 2 ? 1 : 0}]
    }
    set p 0; set s 0; set code 0
    foreach bit [lrange $bits 0 4] { set p [expr {2 * $p + $bit}] }
    foreach bit [lrange $bits 5 6] { set s [expr {2 * $s + $bit}] }
    foreach bit [lrange $bits 7 end] { set code [expr {2 * $code + $bit}] }
    set seen [list $p $s $code]
    puts stderr "bench: fb edge $k at [format %.3f [expr {$edge * 1e9}]] ns: P S code = $seen, expected $want"
    if {$seen ne $want} { incr errors }
    incr k
}
spice::figure modulator_sequence_errors $errors
if {$errors} { error "$errors of $cycles fb cycles gave the wrong P, S or code" }
