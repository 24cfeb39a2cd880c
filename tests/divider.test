# Divider chain measurements on known answers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib divider.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Make div edges every period from start to stop, each moved by the shift of its segment
# shifts maps block and sign to seconds; edges outside the segments are not moved.
proc stepped_edges {period start stop segments shifts {offset 0.1e-9}} {
    set edges {}
    for {set t [expr {$start + $offset}]} {$t < $stop} {set t [expr {$t + $period}]} {
        set moved $t
        foreach segment $segments {
            lassign $segment block sign from to
            if {$t >= $from && $t < $to && [dict exists $shifts $block $sign]} {
                set moved [expr {$t + [dict get $shifts $block $sign]}]
            }
        }
        lappend edges $moved
    }
    return $edges
}

puts "divider: pushing segments"

test segments-order {two segments a block, plus then minus, two periods each} {
    set segments [divider::push_segments 4e-9 20e-9]
    list [llength $segments] [lrange [lindex $segments 0] 0 1] [lrange [lindex $segments 1] 0 1] \
        [near [lindex $segments 0 2] 20e-9 1e-15] [near [lindex $segments end 3] 68e-9 1e-15] [lindex $segments end 0]
} {6 {presc 1} {presc -1} 1 1 counter}

test source-levels {the supply offset steps to plus and minus within its own segments only} {
    set segments [divider::push_segments 4e-9 20e-9]
    set text [divider::push_source cml2cmos $segments 0.005]
    regexp {^pwl\((.*)\)$} $text -> points
    set levels [lsort -unique -real [lmap {time value} $points { set value }]]
    list $levels [expr {[lindex $points 2] >= 36e-9}]
} {{-0.005 0 0.005} 1}

puts "divider: pushing from stepped edges"

test pushing-known {3 ps each way for 5 mV reads 0.6 ps/mV, and a block left alone reads nothing} {
    set freq 4e9
    set period [expr {16 / $freq}]
    set segments [divider::push_segments $period 20e-9]
    set shifts [dict create presc {1 3e-12 -1 -3e-12} counter {1 -1e-12 -1 1e-12}]
    set result [divider::push_results [stepped_edges $period 16e-9 70e-9 $segments $shifts] $segments $freq 0.005]
    list [near [dict get $result presc] 6e-10 1e-13] [near [dict get $result cml2cmos] 0.0 1e-13] \
        [near [dict get $result counter] -2e-10 1e-13]
} {1 1 1}

test pushing-wraps {a phase near half an oscillator period is still read as one shift} {
    set freq 4e9
    set period [expr {16 / $freq}]
    set segments [divider::push_segments $period 20e-9]
    set shifts [dict create presc {1 2e-12 -1 -2e-12}]
    set edges [stepped_edges $period 16e-9 70e-9 $segments $shifts [expr {0.1e-9 + 0.49 / $freq}]]
    near [dict get [divider::push_results $edges $segments $freq 0.005] presc] 4e-10 1e-13
} 1

test pushing-no-edge {a segment without a judged edge fails} -body {
    set segments [divider::push_segments 4e-9 20e-9]
    divider::push_results {16.1e-9 20.1e-9} $segments 4e9 0.005
} -returnCodes error -match glob -result {no div edge in the judged half of the presc segment*}

test pushing-garbled {garbled edges fail} -body {
    divider::push_results {16.1e-9 abc} [divider::push_segments 4e-9 20e-9] 4e9 0.005
} -returnCodes error -match glob -result {*not a finite number*}

test pushing-bad-offset {a zero offset fails} -body {
    divider::push_results {16.1e-9 20.1e-9} [divider::push_segments 4e-9 20e-9] 4e9 0
} -returnCodes error -match glob -result {*must be positive*}

puts "divider: tank swing and periods"

test least-swing-orders {the least swing is found in either order} {
    set points {{21 0.475 0.31} {25 0.6 0.27} {29 0.725 0.44}}
    list [divider::least_point $points] [divider::least_point [lreverse $points]]
} {{25 0.6 0.27} {25 0.6 0.27}}

test least-swing-garbled {a point without a number fails} -body {
    divider::least_point {{21 0.475 0.31} {25 0.6 high}}
} -returnCodes error -match glob -result {*not a finite number*}

test least-swing-empty {no points fail} -body {
    divider::least_point {}
} -returnCodes error -result {no tank point was measured in the channels' bands}

test periods-known {whole intervals are counted} {
    divider::periods 4e9 {1e-9 5e-9 9.25e-9}
} {16 17}

test periods-off {an interval a third of a period off fails} -body {
    divider::periods 4e9 {1e-9 5.083e-9}
} -returnCodes error -match glob -result {an interval of 16.332*}

test judged-first {the first edge is dropped} {
    divider::judged {3e-9 17e-9 24e-9}
} {17e-9 24e-9}

cleanupTests
