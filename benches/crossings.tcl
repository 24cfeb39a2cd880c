#!/usr/bin/env tclsh
# Crossing corners of the block benches
#
# Usage: tclsh benches/crossings.tcl run|report
# run simulates every bench at every crossing into build/crossings and then
# writes the report; report writes doc/crossings.rst from the runs already there.

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config crossings/virga.toml
    variable folder build/crossings
    variable page doc/crossings.rst
    variable slots 3

    # Crossings: the signoff corner, its --at settings and the corner they give.
    # Slow cold and fast hot at 1.14 V are sign-off corners (cold, hot) now, so
    # only the passives set against the transistors are left here.
    variable crossings {
        slow_bcs {corner slow_bcs at {} process ss vdd 1.14 temp -40 passives bcs}
        fast_wcs {corner fast_wcs at {} process ff vdd 1.26 temp 105 passives wcs}
    }

    # Shortest bench that judges each block
    variable blocks {
        bbpd     {bbpd     "its own bench: lock point, trim and resolution"}
        bias     {pfdcp    "the shortest bench on the bias block, which reads its pump currents"}
        cml2cmos {cml      "duty cycle into the counter at 3.94 and 4.6 GHz"}
        coil     {vco      "the tank's range, which the coil sets with the bank"}
        counter  {divider  "the count of div periods, the only bench that counts them apart from the loop"}
        cp       {pfdcp    "pump currents and the held-vctrl runs of its amplifiers"}
        dtc      {dtc      "its own bench on the extracted layout"}
        fcount   {fcount   "its own bench at 2.3 GHz"}
        lpf      {pfdcp    "the locked pump and filter"}
        outbuf   {vcobuf   "delay pushing and duty cycle into 100 fF"}
        pfd      {pfdcp    "reset pulse and locked phase"}
        presc    {cml      "tails and division at 4.6 GHz"}
        refbuf   {pfdcp    "the reference path into the detector"}
        vco      {vco      "range, overlap and the collector junction"}
        vcobuf   {vcobuf   "supply pushing of the oscillator with its loads"}
    }

    # Benches, longest first, and the ngspice runs that each keeps going at once
    variable benches {divider vco dtc vcobuf cml fcount bbpd pfdcp}
    variable weights {cml 2}
}

# Read the shared procs for rows, limits and CPU times
source [file join $crossings::root doc tables.tcl]

# Command line of one signoff run
proc crossings::command {crossing bench out} {
    variable crossings
    variable config
    if {![dict exists $crossings $crossing]} { error "no crossing named $crossing" }
    set setting [dict get $crossings $crossing]
    set line [list signoff sim $config $bench --corner [dict get $setting corner]]
    foreach at [dict get $setting at] { lappend line --at $at }
    lappend line --samples 0 -j 1 --out $out
    return $line
}

# Commit of the working tree, and the design files that differ from it
proc crossings::describe {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changed [string trim [exec git status --porcelain --untracked-files=no -- blocks benches crossings signoff layout]]
    if {$changed eq ""} { return $commit }
    return "$commit, with changes not yet committed in [llength [split $changed \n]] files"
}

# Run every bench at every crossing, at most $slots ngspice runs at once
proc crossings::run {} {
    variable crossings
    variable benches
    variable weights
    variable slots
    variable folder
    variable root
    cd $root
    file delete -force $folder
    file mkdir $folder
    spice::write_file [file join $folder commit.txt] "[describe]\n"
    set queue {}
    foreach bench $benches {
        foreach crossing [dict keys $crossings] { lappend queue [list $crossing $bench] }
    }
    set total [llength $queue]
    variable busy 0
    variable done 0
    variable failed {}
    for {set started 0} {$started < $total} {incr started} {
        lassign [lindex $queue $started] crossing bench
        set weight [expr {[dict exists $weights $bench] ? [dict get $weights $bench] : 1}]

        # Wait for enough free slots; each wait ends when a run finishes
        for {set waits 0} {$busy + $weight > $slots && $waits < $total} {incr waits} { vwait crossings::done }
        set out [file join $folder $crossing $bench]
        file mkdir [file dirname $out]
        set log $out.log
        set line [command $crossing $bench $out]
        puts "crossings: starting $bench at $crossing ([expr {$started + 1}] of $total)"
        set script {"$@" > "$LOG" 2>&1; echo $?}
        set channel [open |[list env LOG=$log sh -c $script sh {*}$line] r]
        fconfigure $channel -blocking 0
        incr busy $weight
        variable output
        set output($channel) ""
        fileevent $channel readable [list crossings::finished $channel $crossing $bench $weight]
    }
    for {set waits 0} {$busy > 0 && $waits < $total} {incr waits} { vwait crossings::done }
    puts "crossings: $total runs finished, [llength $failed] with a non-zero exit"
    return $failed
}

# Book a finished run once its shell has printed the exit status and closed
proc crossings::finished {channel crossing bench weight} {
    variable busy
    variable done
    variable failed
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} return
    set status [string trim $output($channel)]
    unset output($channel)
    catch {close $channel}
    incr busy -$weight
    if {$status ne "0"} { lappend failed "$bench at $crossing" }
    puts "crossings: $bench at $crossing ended with exit status $status"
    incr done
}

# Rows that signoff printed: name -> {status text}
proc crossings::rows {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match "row *" $line]} continue
        if {![regexp {^row ([a-z][a-z0-9_]*), ([^:]+): (.+)$} $line -> name status rest]} {
            error "cannot read the row line '$line'"
        }
        dict set found $name [list [string trim $status] [string trim $rest]]
    }
    return $found
}

# Figures that a bench printed as 'name = value', in their order
proc crossings::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            if {![spice::finite $value]} { error "$name = $value is not a finite number" }
            dict set found $name $value
        }
    }
    if {![dict size $found]} { error "no figure was printed" }
    return $found
}

# Lines of a bench's log that list counted periods
proc crossings::periods {text} {
    return [lmap line [regexp -all -inline -line {^bench: .* gives periods of .*$} $text] { string range $line 7 end }]
}

# Results of one run folder: figures, rows, CPU seconds, periods and any error
proc crossings::result {out bench} {
    set result [dict create figures {} rows {} cpu "" periods {} error ""]
    if {![file readable $out.log]} {
        dict set result error "not run"
        return $result
    }
    set text [spice::read_file $out.log]
    if {[catch {dict set result rows [rows $text]} message]} { dict set result error $message }
    set logs [glob -nocomplain -directory [file join $out spec $bench] -- */command.log]
    if {[llength $logs] != 1} {
        set verdict [lindex [split [string trim $text] \n] end]
        dict set result error "no single command log ([llength $logs] found); signoff ended: $verdict"
        return $result
    }
    set log [spice::read_file [lindex $logs 0]]
    dict set result periods [periods $log]
    if {[catch {dict set result figures [figures $log]} message]} {
        dict set result error "[lindex $logs 0]: $message"
    }
    if {[catch {tables::cpu $out} times] || [llength $times] != 1} {
        if {[dict get $result error] eq ""} { dict set result error "no CPU time: the bench did not finish" }
    } else {
        dict set result cpu [lindex $times 0 2]
    }
    return $result
}

# Rows of the configuration and where each limit comes from
proc crossings::limits {} {
    variable root
    set found {}
    foreach {path source} {signoff/virga.limits.toml specification signoff/virga.toml project crossings/virga.toml plan} {
        set text [spice::read_file [file join $root $path]]
        foreach row [tables::rows $text] { lappend found [dict replace $row source $source] }
    }
    return $found
}

# True where signoff's status of a row is a miss that gates: not met, not a report, not a stretch row
proc crossings::missed {status} {
    if {$status eq ""} { error "a row has no status" }
    return [expr {![string match "met*" $status] && ![string match "measured*" $status] && ![string match "*stretch*" $status]}]
}

# One cell of a results table: the figure, and signoff's verdict where a row judges it
proc crossings::cell {value verdicts} {
    if {$value eq ""} { set text "none" } else { set text [format %.4g $value] }
    set words {}
    foreach verdict $verdicts {
        lassign $verdict row status
        if {[string match "met*" $status]} {
            lappend words "met"
        } elseif {[string match "*stretch*" $status] && ![string match "measured*" $status]} {
            lappend words "missed, stretch ($row)"
        } elseif {[missed $status]} {
            regexp {^(not measured|\S+)} $status -> word
            lappend words "**$word ($row)**"
        }
    }
    if {[llength $words]} { append text ", " [join [lsort -unique $words] ", "] }
    return $text
}

# Text of one list-table row
proc crossings::table_row {cells} {
    set text "   * - [lindex $cells 0]\n"
    foreach cell [lrange $cells 1 end] { append text "     - $cell\n" }
    return $text
}

# Header of a list-table
proc crossings::table {header {widths ""}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {$widths ne ""} { append text "   :widths: $widths\n" }
    return "$text\n[table_row $header]"
}

# Write doc/crossings.rst from the runs in build/crossings
proc crossings::report {} {
    variable root
    variable crossings
    variable blocks
    variable benches
    variable folder
    variable page
    cd $root
    set commit [string trim [spice::read_file [file join $folder commit.txt]]]
    set limits [limits]
    set names [dict keys $crossings]

    # Read every run
    set results [dict create]
    set cpu_total 0.0
    set problems {}
    foreach bench $benches {
        foreach crossing $names {
            set result [result [file join $folder $crossing $bench] $bench]
            dict set results $bench $crossing $result
            if {[dict get $result cpu] ne ""} { set cpu_total [expr {$cpu_total + [dict get $result cpu]}] }
            if {[dict get $result error] ne ""} { lappend problems "$bench at $crossing: [dict get $result error]" }
            dict for {row verdict} [dict get $result rows] {
                lassign $verdict status rest
                if {[missed $status]} {
                    lappend problems "$bench at $crossing, row $row: $status, $rest"
                }
            }
        }
    }

    set text "Crossing corners\n================\n\n"
    append text ".. Generated by benches/crossings.tcl (make crossings) from the runs in build/crossings. Do not edit.\n\n"
    append text "The sign-off corners move the transistors, the passives and the bipolars to the same side, at one\n"
    append text "supply and temperature each. This page holds every block's shortest bench, run once at the\n"
    append text "two crossings of those ranges that the corners leave out. It was written by\n"
    append text "``benches/crossings.tcl`` from the runs of ``make crossings`` at commit $commit.\n"
    append text "Every bench ran once at each crossing under ``signoff sim``, and signoff judged every row\n"
    append text "that it printed. The DTC is therefore its extracted layout (after ``make layout``) at every\n"
    append text "crossing, and every other block is its schematic. The DTC's schematic, which steps by about\n"
    append text "2 ps on its own (review finding E1), was not simulated here. No mismatch sample was run\n"
    append text "(``--samples 0``). The ``dtc`` bench ran its default, shorter set of codes (``DTC_SWEEP``\n"
    append text "unset), and the ``vco`` bench times four cycles a point, as in sign-off.\n\n"

    append text "Crossings\n---------\n\n"
    append text "The crossings are corners of ``crossings/virga.toml``, which includes the sign-off\n"
    append text "configuration unchanged. Each sits where the passives and the temperature move the tank the same\n"
    append text "way: bcs capacitors and cold raise it (``range_low``), wcs capacitors and heat lower it\n"
    append text "(``range_high``). The ss crossing is at 1.14 V, the least headroom for the CML tails and the\n"
    append text "pump's inputs, and the ff crossing at 1.26 V, the most current and leakage.\n\n"
    append text [table {Crossing Process "Supply (V)" "Temperature (C)" "Passives and bipolars" "signoff sim arguments"}]
    foreach crossing $names {
        set setting [dict get $crossings $crossing]
        set arguments "--corner [dict get $setting corner]"
        foreach at [dict get $setting at] { append arguments " --at $at" }
        append text [table_row [list $crossing [dict get $setting process] [dict get $setting vdd] [dict get $setting temp] \
            [dict get $setting passives] "``$arguments``"]]
    }

    append text "\nBlocks and benches\n------------------\n\n"
    append text "Each block is judged by the shortest bench that measures it. The closed loop (``loop``) and\n"
    append text "the phase-domain model (``model``) are not block benches and were not run. The temperature-hold\n"
    append text "bench (``temphold``) was not run either, because it sets its own temperatures at both ends of\n"
    append text "the range. The benches ``cml``, ``divider``, ``bbpd`` and ``fcount`` are design benches, which\n"
    append text "``crossings/virga.toml`` adds to the sign-off configuration.\n\n"
    append text [table {Block Bench Measures}]
    foreach block [lsort [dict keys $blocks]] {
        lassign [dict get $blocks $block] bench why
        append text [table_row [list $block "``$bench``" $why]]
    }

    append text "\nResults\n-------\n\n"
    append text "Each cell gives the figure as the bench printed it, with signoff's verdict where a row judges\n"
    append text "that figure. The limit's source is the specification (the locked limits), the project's\n"
    append text "sign-off configuration, or the plan's block requirements, which ``crossings/virga.toml`` holds\n"
    append text "as project rows. A figure without a row is reported only. The plan sets the collector\n"
    append text "junction's 0.4 V (``vco_junction``) at 1.14 V cold, and the sign-off corners typ and fast\n"
    append text "already read 0.52 and 0.42 V, so that row binds only at ``slow_bcs``.\n\n"
    foreach bench $benches {
        append text "$bench\n[string repeat ~ [string length $bench]]\n\n"
        set order {}
        foreach crossing $names {
            foreach name [dict keys [dict get $results $bench $crossing figures]] {
                if {$name ni $order} { lappend order $name }
            }
        }
        if {![llength $order]} {
            append text "The bench gave no figure at any crossing.\n\n"
        } else {
            append text [table [concat Figure Limit $names]]
            foreach name $order {
                set judged [lsearch -all -inline -index 1 [lmap row $limits { list [dict get $row name] [dict get $row figure] $row }] $bench.$name]
                set limit_text [join [lmap entry $judged { format "%s (%s, ``%s``)" [tables::limit [lindex $entry 2]] \
                    [dict get [lindex $entry 2] source] [lindex $entry 0] }] "; "]
                if {$limit_text eq ""} { set limit_text "reported" }
                set cells [list "``$name``" $limit_text]
                foreach crossing $names {
                    set result [dict get $results $bench $crossing]
                    set value ""
                    if {[dict exists $result figures $name]} { set value [dict get $result figures $name] }
                    set verdicts {}
                    foreach entry $judged {
                        set row [lindex $entry 0]
                        if {[dict exists $result rows $row]} { lappend verdicts [list $row [lindex [dict get $result rows $row] 0]] }
                    }
                    lappend cells [cell $value $verdicts]
                }
                append text [table_row $cells]
            }
            append text \n
        }
        set lines {}
        foreach crossing $names {
            foreach line [dict get $results $bench $crossing periods] { lappend lines "$crossing: $line" }
        }
        if {[llength $lines]} {
            append text "Periods that the bench counted:\n\n::\n\n"
            foreach line $lines { append text "   $line\n" }
            append text \n
        }
    }

    append text "Failures and misses\n-------------------\n\n"
    if {[llength $problems]} {
        foreach problem $problems { append text "- $problem\n" }
    } else {
        append text "Every run gave its figures, and every row was met.\n"
    }

    append text "\nCPU time\n--------\n\n"
    append text "CPU seconds of each bench run, from the shell's account of its children (one core).\n\n"
    append text [table [concat Bench $names]]
    foreach bench $benches {
        set cells [list "``$bench``"]
        foreach crossing $names {
            set seconds [dict get $results $bench $crossing cpu]
            lappend cells [expr {$seconds eq "" ? "none" : [format %.0f $seconds]}]
        }
        append text [table_row $cells]
    }
    append text [format "\nThe runs took %.0f CPU seconds in all (%.1f CPU minutes).\n" $cpu_total [expr {$cpu_total / 60.0}]]

    spice::write_file [file join $root $page] $text
    puts "crossings: wrote $page from [llength $benches] benches at [llength $names] crossings, [llength $problems] failures and misses"
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        run {
            set failed [crossings::run]
            crossings::report
            if {[llength $failed]} {
                puts "crossings: runs that did not finish: [join $failed {, }]"
                exit 1
            }
        }
        report { crossings::report }
        default {
            puts stderr "usage: tclsh benches/crossings.tcl run|report"
            exit 2
        }
    }
}
