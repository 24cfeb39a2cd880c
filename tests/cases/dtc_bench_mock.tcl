# DTC bench on synthetic waveforms, without ngspice
# Usage: tclsh dtc_bench_mock.tcl RUN_FOLDER [EXTRA_SHIFT_PS_AT_FULL_SCALE [MEMORY_PS [DRIFT_PS [SEED]]]]
# The model DTC delays each code by 800 ps + 0.25 ps a code, and the supply scales the
# code part by 40 % a volt. The pfd and bbpd blocks add 9 ps, plus the extra shift times
# code/2047. The code before adds the memory times its own code/2047, and each run starts
# the drift high, decaying by e in 3.5 periods. A seed makes the run a mismatch sample.

lassign $argv folder extra mock_memory mock_drift seed
foreach {name value} {extra 0.0 mock_memory 0.0 mock_drift 0.0} {
    if {[set $name] eq ""} { set $name $value }
}
set root [file normalize [file join [file dirname [info script]] .. ..]]
file mkdir $folder

# Write a netlist whose dtc carries 3 fF of wiring on its ramp
set netlist [file join $folder cells.spice]
set channel [open $netlist w]
puts $channel ".subckt dtc div ramp vss\nCw1 ramp vss 2e-15\nCw2 sense ramp 1f\n.ends dtc"
close $channel
array set env [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_CORNER typ SIGNOFF_NETLIST $netlist SIGNOFF_SEED $seed]
foreach library {spice measure dtc} { source [file join $root benches lib $library.tcl] }

# Stand in for the simulator and the netlist check
proc spice::require_transistors {cells} {}
proc dtc::trip {{name dtc_trip}} { return 0.684 }
proc delay_of {code offset detectors} {
    set delay [expr {800e-12 + 0.25e-12 * $code * (1 + 40 * $offset)}]
    if {$detectors} { set delay [expr {$delay + 9e-12 + $::extra * 1e-12 * $code / 2047.0}] }
    return $delay
}

# Give div, fb, the ramp, sense and the plates a few samples a period
proc dtc::run {codes name {offset 0} {detectors 1} {nodes {}}} {
    set times {}; set div {}; set fb {}; set extra [lrepeat [llength $nodes] {}]
    set k 0
    set before 0
    foreach code $codes {
        set edge [expr {3e-9 + $k * 8e-9}]
        set delay [expr {[delay_of $code $offset $detectors] + ($::mock_memory * $before / 2047.0 + $::mock_drift * exp(-$k / 3.5)) * 1e-12}]
        set before $code
        set points [list -0.05e-9 0.05e-9 0.1e-9 0.3e-9 [expr {$delay - 0.05e-9}] [expr {$delay + 0.05e-9}] 3e-9 3.1e-9 3.2e-9]
        foreach t $points d {0 1.2 1.2 1.2 1.2 1.2 1.2 0 0} f {0 0 0 0 0 1.2 1.2 1.2 0} \
                r {1.1 1.08 1.05 0.85 0.6 0.55 0.5 1.1 1.1} p {1.2 1.2 1.2 0 0 0 0 1.2 1.2} {
            lappend times [expr {$edge + $t}]; lappend div $d; lappend fb $f
            for {set i 0} {$i < [llength $nodes]} {incr i} {
                lset extra $i end+1 [expr {$i == 0 ? $r : ($i == 1 ? 0.0 : $p)}]
            }
        }
        incr k
    }
    return [concat [list $times $div $fb] $extra]
}

# Run the bench without its own source lines, so the stand-ins stay
set channel [open [file join $root benches dtc.tcl]]
set bench [read $channel]
close $channel
regsub -all -line {^source \[file join \$here lib .*$} $bench {} bench
eval $bench
