# Flow bench: the logic through the OpenROAD flow, timed at each Liberty corner

source [file join [file dirname [file normalize [info script]]] lib flow.tcl]
set root [flow::root]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

# Read a finished run, or run the flow when its reports are missing or stale
set reason [flow::stale $root]
if {$reason eq ""} {
    puts stderr "flow bench: reading the finished reports in build/flow"
} else {
    puts stderr "flow bench: running the flow, since $reason"
    if {[catch {exec tclsh [file join $root flow run.tcl] >@stderr 2>@stderr} message]} {
        fail "the flow failed: $message"
    }
    set reason [flow::stale $root]
    if {$reason ne ""} { fail "after the run, $reason" }
}

# Print the figures
if {[catch {flow::figures $root} figures]} { fail $figures }
foreach {name value} $figures {
    puts "$name = $value"
}
