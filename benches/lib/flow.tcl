# Reports of the logic's OpenROAD flow

namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
    variable stage [file join ihp-sg13g2 pll_logic base]
}

# Project root: signoff's ROOT when given, else the tree this file sits in
proc flow::root {} {
    variable here
    if {[info exists ::env(ROOT)] && $::env(ROOT) ne ""} { return [file normalize $::env(ROOT)] }
    return [file normalize [file join $here .. ..]]
}

# Files of a finished run under build/flow, by role
proc flow::reports {root} {
    variable stage
    set work [file join $root build flow]
    return [dict create \
        slow [file join $work timing slow.rpt] \
        fast [file join $work timing fast.rpt] \
        design [file join $work timing design.rpt] \
        time [file join $work run_time.txt] \
        route_log [file join $work logs $stage 5_2_route.log] \
        route_drc [file join $work reports $stage 5_route_drc.rpt]]
}

# Files whose change makes a run stale: the RTL and the flow's own files
proc flow::sources {root} {
    set files [glob -nocomplain -types f -directory [file join $root rtl] *.sv]
    lappend files {*}[glob -nocomplain -types f -directory [file join $root flow] *]
    if {![llength $files]} { error "no RTL or flow files under $root" }
    return [lsort $files]
}

# Why the reports can't be read as they are, or "" when every one is there
# and newer than every source
proc flow::stale {root} {
    set newest 0
    set newest_file ""
    foreach path [sources $root] {
        if {[file mtime $path] > $newest} {
            set newest [file mtime $path]
            set newest_file $path
        }
    }
    dict for {role path} [reports $root] {
        if {![file exists $path]} { return "[relative $root $path] is missing" }
        if {[file mtime $path] <= $newest} {
            return "[relative $root $path] is not newer than [relative $root $newest_file]"
        }
    }
    return ""
}

proc flow::relative {root path} {
    set prefix [file normalize $root]/
    set path [file normalize $path]
    if {[string first $prefix $path] == 0} { return [string range $path [string length $prefix] end] }
    return $path
}

# Refuse anything but a finite number
proc flow::number {what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) == Inf} {
        error "$what is '$value', which is not a finite number"
    }
    return $value
}

# Figures of a report made of "name = number" lines: every other line that is
# not blank fails, and each name asked for must be given exactly once
proc flow::read_report {path names} {
    if {![file readable $path]} { error "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $index is not 'name = number': $line"
        }
        if {[dict exists $found $name]} { error "$path gives $name twice" }
        dict set found $name [number "$name in $path" $value]
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} { error "$path gives no $name" }
        dict set figures $name [dict get $found $name]
    }
    return $figures
}

# Violations left by the detailed router: the last count in its log, which
# the DRC report, one "violation type:" entry each, must match
proc flow::route_violations {log drc} {
    foreach path [list $log $drc] {
        if {![file readable $path]} { error "$path is missing" }
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} $text]
    if {![llength $counts]} { error "$log holds no count of violations from the detailed router" }
    set last [lindex $counts end]
    if {![string is digit -strict $last]} { error "$log ends with a count of violations that reads '$last'" }

    set channel [open $drc]
    set entries [regexp -all -line {^violation type:} [read $channel]]
    close $channel
    if {$entries != $last} {
        error "$drc lists $entries violations, but the router's log ends with $last"
    }
    return [expr {$last + 0}]
}

# Figures of a finished run, in the order the bench prints them
proc flow::figures {root} {
    set reports [reports $root]
    set figures {}
    foreach corner {slow fast} {
        set values [read_report [dict get $reports $corner] {setup_slack_ns hold_slack_ns power_mw}]
        lappend figures setup_slack_${corner}_ns [dict get $values setup_slack_ns]
        lappend figures hold_slack_${corner}_ns [dict get $values hold_slack_ns]
        set power($corner) [dict get $values power_mw]
    }
    lappend figures route_violations [route_violations [dict get $reports route_log] [dict get $reports route_drc]]
    set design [read_report [dict get $reports design] \
        {cells registers cell_area_um2 core_area_um2 die_area_um2 utilisation_pct}]
    lappend figures {*}$design
    lappend figures power_slow_mw $power(slow) power_fast_mw $power(fast)
    set time [read_report [dict get $reports time] {cpu_s wall_s cores}]
    lappend figures flow_cpu_s [dict get $time cpu_s] flow_wall_s [dict get $time wall_s] flow_cores [dict get $time cores]
    return $figures
}
