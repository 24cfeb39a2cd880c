# Flow bench: the logic through the OpenROAD flow, timed at each Liberty corner

source [file join [file dirname [file normalize [info script]]] lib flow.tcl]
set root [flow::root]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

# Run the whole flow afresh: the bench keeps nothing from an earlier run
puts stderr "flow bench: running the flow into build/flow"
if {[catch {exec tclsh [file join $root flow run.tcl] >@stderr 2>@stderr} message]} {
    fail "the flow failed: $message"
}
set reason [flow::stale $root]
if {$reason ne ""} { fail "after the run, $reason" }

# Print the figures
if {[catch {flow::figures $root} figures]} { fail $figures }
foreach {name value} $figures {
    puts "$name = $value"
}
