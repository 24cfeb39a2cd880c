# Tuning curves plot
#
# Usage: tclsh doc/plots/tuning_plot.tcl OUTPUT.png CORNER=RUN_FOLDER ...
# Reads tuning.txt (band, vctrl, frequency, ...) that the vco bench leaves in
# each run folder and draws every band at each corner, one panel a corner.

set output [lindex $argv 0]
set runs [lrange $argv 1 end]
if {$output eq "" || ![llength $runs]} {
    puts stderr "usage: tclsh doc/plots/tuning_plot.tcl OUTPUT.png CORNER=RUN_FOLDER ..."
    exit 2
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "tuning_plot: gnuplot is not installed"
    exit 1
}

# Write one data block a band, corner by corner
set data [file join [file dirname $output] tuning_plot.dat]
set out [open $data w]
set panels {}
set index 0
foreach run $runs {
    if {![regexp {^([^=]+)=(.+)$} $run -> corner folder]} { error "'$run' is not CORNER=RUN_FOLDER" }
    set path [file join $folder tuning.txt]
    puts stderr "tuning_plot: reading $path"
    set channel [open $path r]
    set bands [dict create]
    set failed 0
    while {[gets $channel line] >= 0} {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lassign [regexp -all -inline {\S+} $line] band vctrl frequency
        # Leave out the points that the bench wrote as failed, and count them
        if {$frequency eq "failed" && [string is integer -strict $band]} {
            incr failed
            continue
        }
        if {![string is integer -strict $band] || ![string is double -strict $vctrl] || ![string is double -strict $frequency]} {
            error "$path: cannot read '$line'"
        }
        dict lappend bands $band [list $vctrl $frequency]
    }
    close $channel
    if {[dict size $bands] < 2} { error "$path holds fewer than two bands" }
    set first $index
    foreach band [lsort -integer [dict keys $bands]] {
        foreach point [lsort -real -index 0 [dict get $bands $band]] {
            puts $out [format "%.4f %.6f" [lindex $point 0] [expr {[lindex $point 1] / 1e9}]]
        }
        puts $out "\n"
        incr index
    }
    if {$failed} { puts stderr "tuning_plot: $failed failed points at $corner left out" }
    lappend panels [list $corner $first [expr {$index - 1}] $failed]
}
close $out

# Draw a panel a corner with the output range marked
set script [file join [file dirname $output] tuning_plot.gp]
set out [open $script w]
puts $out "set terminal png size [expr {380 * [llength $panels]}],520 font ',10' noenhanced
set output '$output'
set multiplot layout 1,[llength $panels] title 'Oscillator tuning, every band (vco bench)'
set grid
set xlabel 'vctrl (V)'
set ylabel 'frequency (GHz)'
set xrange \[0.3:0.9\]
unset key"
foreach panel $panels {
    lassign $panel corner first last failed
    set title [expr {$failed ? "$corner ($failed points that do not run left out)" : $corner}]
    puts $out "set title '$title'
plot for \[i=$first:$last\] '$data' index i using 1:2 with linespoints pt 7 ps 0.3 lw 1 lc rgb '#3060a0', 3.75 with lines lc rgb '#c03030' dt 2, 3.9375 with lines lc rgb '#c03030' dt 2"
}
puts $out "unset multiplot"
close $out
exec gnuplot $script
file delete $data $script
puts stderr "tuning_plot: wrote $output"
