#!/usr/bin/env tclsh
# Unit tests of the project's own code
#
# Each tests/*.test file is run in its own tclsh. A test named in tests/misses
# is a known miss: it is printed, and does not fail the run while it fails.

set here [file dirname [file normalize [info script]]]
set misses [dict create]
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} { dict set misses $name $reason }
    }
    close $channel
}

set passed 0
set failed 0
set unexpected {}
set fixed {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "tests: running [file tail $file]"
    catch {exec tclsh $file 2>@1} output
    puts $output
    set summary [regexp -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {![llength $summary]} {
        puts "tests: [file tail $file] printed no summary, so it counts as failed"
        incr failed
        lappend unexpected [file tail $file]
        continue
    }
    lassign $summary - total pass skip fail
    if {$total == 0} {
        puts "tests: [file tail $file] ran no cases, which counts as failed"
        lappend unexpected "[file tail $file] (empty)"
    }
    if {$skip > 0} {
        puts "tests: [file tail $file] skipped $skip cases, which counts as failed"
        lappend unexpected "[file tail $file] (skipped)"
    }
    incr passed $pass
    incr failed $fail
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $misses $name]} {
            puts "tests: known miss $name: [dict get $misses $name]"
        } else {
            lappend unexpected $name
        }
    }
}
puts "tests: $passed passed, $failed failed"
if {[llength $unexpected]} {
    puts "tests: unexpected failures: [join $unexpected {, }]"
    exit 1
}
exit 0
