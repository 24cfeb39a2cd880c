# Model bench: block figures at this corner, then the phase-domain model

set here [file dirname [file normalize [info script]]]
foreach library {spice measure vco dtc pfdcp divider model temphold} {
    source [file join $here lib $library.tcl]
}

spice::require_transistors {refbuf pfd bbpd cp lpf bias vco vcobuf presc cml2cmos counter outbuf dtc}

# Read every tuning point once the varactor gates have settled
set vco::settle $model::settle

# Measure the blocks and write the parameter file
set result [model::measure]
set params [dict get $result params]
set path [file join [spice::dir] params.json]
model::write_params $path $params
puts stderr "bench: wrote $path"

# Run the model
set figures [model::run_model $path]

# Print the block figures, then the model's
foreach figure [dict get $result figures] { spice::figure {*}$figure }
dict for {name value} $figures { spice::figure $name $value "the model" }
foreach name [lsort [array names model::cpu]] {
    puts stderr [format "bench: CPU of %-20s %6.1f s" $name $model::cpu($name)]
}
spice::figure cpu_s [expr {[model::children_cpu] + [model::own_cpu]}] "every ngspice run, the model and this script"
