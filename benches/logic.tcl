# Logic bench: the cocotb cases around the plant, and the reset test

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# Read one "name = integer" line from a tool's output; anything else fails
proc figure {text name} {
    set values [regexp -all -inline -line "^$name = (\[0-9\]+)\\s*\$" $text]
    if {[llength $values] != 2} { fail "no single '$name = N' line in the output" }
    return [lindex $values 1]
}

# Check the tools
foreach tool {iverilog vvp python3} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
}
if {[catch {exec python3 -c "import cocotb, cocotb_tools.runner, numpy" 2>@1} message]} {
    fail "cocotb or numpy cannot be imported: $message"
}
set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[lsearch -glob $sources */pll_logic.sv] < 0} { fail "rtl/pll_logic.sv is missing" }

# Run the reset test
puts stderr "logic bench: reset test"
set vvp [file join $folder reset_test.vvp]
if {[catch {exec iverilog -g2012 -o $vvp -s reset_test {*}$sources [file join $root tb reset_test.sv] 2>@1} message]} {
    fail "iverilog failed on the reset test: $message"
}
if {[catch {exec vvp -n $vvp 2>@1} output]} { fail "the reset test did not finish: $output" }
puts stderr $output
set unknown [figure $output reset_unknown]

# Run the cocotb cases, echoing their progress
puts stderr "logic bench: cocotb cases"
set pipe [open "|python3 [file join $root tb run.py] [file join $folder cocotb] 2>@1" r]
set output ""
while {[gets $pipe line] >= 0} {
    puts stderr $line
    append output $line\n
}
if {[catch {close $pipe} message]} { fail "the cocotb run failed: $message" }
set cases [figure $output cases]
set failures [figure $output failures]
if {$cases == 0} { fail "the cocotb run judged no case" }

puts "failures = $failures"
puts "reset_unknown = $unknown"
