# ngspice runs for the benches

namespace eval spice {
    variable kit_devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos npn13G2 cap_cmim rppd}
}

# Read a variable that signoff (or benches/run.tcl) sets
proc spice::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run the bench through signoff or benches/run.tcl"
    }
    return $::env(SIGNOFF_$name)
}

proc spice::dir {} { return [file normalize [env DIR]] }
proc spice::corner {} { return [env CORNER] }
proc spice::vdd {} { return [env VDD] }
proc spice::temp {} { return [env TEMP] }

# Lines that every deck starts with: the corner's models, the cells under test and the kit cells the bench adds
proc spice::preamble {} {
    variable blocks
    set header [file normalize [env HEADER]]
    set netlist [file normalize [env NETLIST]]
    foreach path [concat [list $header $netlist] $blocks] {
        if {![file readable $path]} { error "cannot read $path" }
    }
    set text [read_file $netlist]
    set lines ".include \"$header\"\n.include \"$netlist\"\n"
    foreach path $blocks {
        append text \n [read_file $path]
        append lines ".include \"[file normalize $path]\"\n"
    }
    set extra [kit_cells $text]
    return "$lines.include \"$extra\"\n"
}

# Block schematics that a bench includes beside the netlist, where the configuration
# lists only the block under test (the drawn DTC's bench takes the bias block this way)
namespace eval spice { variable blocks {} }

# Write the standard cells that the netlist does not define yet, so a bench can use any of them
proc spice::kit_cells {netlist} {
    foreach {- path} [regexp -all -inline -nocase -line {^\s*\.include\s+"?([^"\s]+)"?} $netlist] {
        if {[file readable $path]} { append netlist \n [read_file $path] }
    }
    set defined {}
    foreach {- name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $netlist] {
        lappend defined [string tolower $name]
    }
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set kept {}
    set text [read_file $library]
    foreach block [regexp -all -inline -nocase {\n\.subckt\s+[^\n]*\n.*?\n\.ends[^\n]*} "\n$text"] {
        regexp -nocase {\.subckt\s+(\S+)} $block -> name
        if {[string tolower $name] ni $defined} { append kept [string trimleft $block \n] \n }
    }
    # Write through a new file and a rename, so a deck that is already reading
    # the file beside a second deck's start never sees it half written
    set path [file join [dir] kit_cells.spice]
    if {![file exists $path] || [read_file $path] ne $kept} {
        set fresh $path.[pid].[clock clicks]
        write_file $fresh $kept
        file rename -force $fresh $path
    }
    return $path
}

# Check that each named cell is in the netlist as transistors, not a stand-in
# A cell of passive elements only, such as the coil's pi model, needs no kit device.
proc spice::require_transistors {cells} {
    variable kit_devices
    variable blocks
    set text [read_file [env NETLIST]]
    foreach path $blocks { append text \n [read_file $path] }
    set pattern [join $kit_devices |]
    foreach cell $cells {
        set body [subckt_body $text $cell]
        if {[regexp -nocase -line {^\s*[abEFGH]\S*\s} $body]} {
            error "$cell holds a controlled source or an XSPICE model, so it is not the transistor circuit"
        }
        if {[regexp -nocase -- "($pattern|sg13g2_\\w+)" $body]} continue
        if {[regexp -nocase -line {^\s*[^*+.\s rlck]} $body]} {
            error "$cell holds no device of the kit"
        }
    }
}

# Lines of a subcircuit between its .subckt line, with that line's continuations, and its .ends
# A non-greedy pattern over the whole netlist took seconds a cell, and ran on past the cell's
# own .ends, so only the start is matched.
proc spice::subckt_body {text cell} {
    set text "\n$text"
    if {![regexp -nocase -indices -- "\n\\.subckt\[ \t\]+[string map {. \\.} $cell]\[ \t\]" $text where]} {
        error "the netlist holds no .subckt $cell"
    }
    set from [expr {[lindex $where 1] + 1}]
    set to [string first "\n.ends" [string tolower $text] $from]
    if {$to < 0} { error "the netlist holds no .ends for .subckt $cell" }
    set lines [lrange [split [string range $text $from [expr {$to - 1}]] \n] 1 end]
    while {[llength $lines] && [string match {+*} [string trimleft [lindex $lines 0]]]} {
        set lines [lrange $lines 1 end]
    }
    return [join $lines \n]
}

proc spice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Start one deck in the run folder; finish it with spice::finish
proc spice::start {name body} {
    set dir [dir]
    file mkdir $dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    write_file $deck "* $name at [corner]\n[preamble]$body\n.end\n"
    puts stderr "bench: running $name at [corner]"

    # Append the shell's process times to the log, because ngspice's own analysis time is
    # elapsed time and grows with the machine's load. The shell passes a kill on to ngspice.
    # ngspice's output is line-buffered, since a fully buffered stdout let a stderr note
    # land inside a line ("TEMP = -4Note: Starting dynamic gmin stepping").
    set script {stdbuf -oL ngspice -b "$1" > "$2" 2>&1 & child=$!
trap 'kill $child 2>/dev/null; exit 143' TERM INT HUP
wait $child; status=$?
echo "cpu times of the shell and of ngspice:" >> "$2"; times >> "$2"; exit $status}
    set channel [open |[list sh -c $script sh $deck $log] w]
    return [list $name $channel $log [clock milliseconds]]
}

# Wait for a started deck; return its log, or fail on any ngspice error
proc spice::finish {handle} {
    lassign $handle name channel log started
    set status [catch {close $channel} message]
    set text [read_file $log]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts stderr [format "bench: %s finished in %.1f s" $name $seconds]
    if {$status && ![regexp {Total analysis time} $text]} {
        error "ngspice failed on $name: $message (see $log)"
    }
    if {[catch {check_log $text $name [temp]} message]} { error "$message (see $log)" }
    return $text
}

# Fail on an ngspice error, an aborted run, a run at another temperature or a log with no analysis
proc spice::check_log {text name temperature} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|^error:|Timestep too small|simulation\(s\) aborted|Unable to open input file|no such command|is not a valid .* line} $line]} {
            error "ngspice reported '[string trim $line]' on $name"
        }
    }
    set temperatures [regexp -all -inline {Doing analysis at TEMP = ([-0-9.e+]+)} $text]
    if {[llength $temperatures] == 0} { error "$name ran no analysis" }
    foreach {- used} $temperatures {
        if {abs($used - $temperature) > 0.01} { error "$name ran at $used C, not at the corner's $temperature C" }
    }
    return $text
}

# Time points of a run and its times in seconds, from a log of spice::start
# The points come from the statistics that '.option acct' or 'rusage all' print. analysis_s
# is ngspice's 'Total analysis time', which is elapsed time on this build; cpu_s is the
# user and system time of ngspice that the shell appends.
proc spice::run_cost {text} {
    set cost [dict create]
    foreach {key label} {points {Transient timepoints} accepted {Accepted timepoints} rejected {Rejected timepoints}} {
        if {![regexp -line "^\\s*$label\\s*=\\s*(\\d+)\\s*$" $text -> number]} {
            error "the log prints no '$label': run the deck with .option acct or rusage all"
        }
        dict set cost $key $number
    }
    if {![regexp -line {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $text -> seconds] || ![finite $seconds]} {
        error "the log prints no analysis time"
    }
    dict set cost analysis_s $seconds
    dict set cost cpu_s [cpu_seconds $text]
    return $cost
}

# User plus system seconds of ngspice, from the process times that spice::start appends
proc spice::cpu_seconds {text} {
    set pattern {cpu times of the shell and of ngspice:\n\s*\d+m[0-9.]+s\s+\d+m[0-9.]+s\s*\n\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s}
    if {![regexp $pattern $text -> user_minutes user_seconds system_minutes system_seconds]} {
        error "the log holds no process times of ngspice"
    }
    return [expr {60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
}

# True for a finite number, false for text, NaN and infinities
proc spice::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} { return 0 }
    return [expr {$number == $number && abs($number) != Inf}]
}

# Run one deck in the run folder and wait for it
proc spice::run {name body} {
    return [finish [start $name $body]]
}

# Values printed as 'name = number' by meas, print or echo
proc spice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name number]} {
            dict set found [string tolower $name] $number
        }
    }
    return $found
}

# One measured value; a missing or failed measure is an error
proc spice::value {text name} {
    set name [string tolower $name]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*$name\\s*=\\s*failed" $line] || [regexp -nocase "meas\\S*\\s+\\S+\\s+$name\\y.*failed" $line]} {
            error "the measure $name failed"
        }
    }
    set found [values $text]
    if {![dict exists $found $name]} { error "no value of $name was printed" }
    return [dict get $found $name]
}

# Columns of a wrdata file: x1 y1 x2 y2 ... gives the time column and each y column
proc spice::read_table {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set columns {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {![llength $columns]} {
            set columns [lrepeat [expr {[llength $words] / 2 + 1}] {}]
        }
        if {[llength $words] != 2 * ([llength $columns] - 1)} {
            close $channel
            error "$path: a row has [llength $words] words, not [expr {2 * ([llength $columns] - 1)}]"
        }
        foreach word $words {
            if {![finite $word]} {
                close $channel
                error "$path: '$word' is not a finite number"
            }
        }
        lset columns 0 end+1 [lindex $words 0]
        for {set i 1} {$i < [llength $columns]} {incr i} {
            lset columns $i end+1 [lindex $words [expr {2 * $i - 1}]]
        }
    }
    close $channel
    if {![llength $columns] || ![llength [lindex $columns 0]]} { error "$path holds no data" }
    return $columns
}

# Print a figure for signoff
proc spice::figure {name value {source ""}} {
    if {![finite $value]} { error "$name has no finite value: $value" }
    puts [format "%s = %.6g" $name $value]
    if {$source ne ""} { puts stderr "bench: $name from $source" }
}
