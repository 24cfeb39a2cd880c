# Phase noise by source plot
#
# Usage: tclsh doc/plots/noise_plot.tcl RUN_FOLDER OUTPUT.png
# Reads phase_noise_by_source.txt that the model bench leaves in its run
# folder (one column a source, L(f) in dBc/Hz) and draws it with gnuplot.

lassign $argv folder output
if {$folder eq "" || $output eq ""} {
    puts stderr "usage: tclsh doc/plots/noise_plot.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "noise_plot: gnuplot is not installed"
    exit 1
}

# Read the header lines and check the columns
set path [file join $folder phase_noise_by_source.txt]
puts stderr "noise_plot: reading $path"
set channel [open $path r]
gets $channel title
gets $channel columns
set rows 0
while {[gets $channel line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words]} continue
    if {[llength $words] != [llength $columns]} { error "$path: a row has [llength $words] columns, not [llength $columns]" }
    foreach word $words {
        if {![string is double -strict $word]} { error "$path: '$word' is not a number" }
    }
    incr rows
}
close $channel
if {[lindex $columns 0] ne "f_hz" || $rows < 10} { error "$path holds no phase noise table" }
set title [string trimleft $title "# "]

# Draw one curve a source
set plots {}
for {set i 2} {$i <= [llength $columns]} {incr i} {
    set name [string map {_ " "} [lindex $columns [expr {$i - 1}]]]
    set width [expr {$name eq "total" ? 2.5 : 1.2}]
    lappend plots "'$path' skip 2 using 1:$i with lines lw $width title '$name'"
}
set script [file join [file dirname $output] noise_plot.gp]
set out [open $script w]
puts $out "set terminal png size 900,560 font ',10' noenhanced
set output '$output'
set title '[string map {' ''} $title]' font ',9'
set logscale x
set grid
set xrange \[1e4:5e7\]
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set key outside right
plot [join $plots {, }]"
close $out
exec gnuplot $script
file delete $script
puts stderr "noise_plot: wrote $output"
