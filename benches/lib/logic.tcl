# Logic in ngspice through d_cosim

namespace eval logic {
    variable here [file dirname [file normalize [info script]]]
    variable sources {rtl/modulator.sv rtl/cosim/modulator_cosim.sv}
}

# Project root: signoff's ROOT when given, else the tree this file sits in
proc logic::root {} {
    variable here
    if {[info exists ::env(ROOT)] && $::env(ROOT) ne ""} { return [file normalize $::env(ROOT)] }
    return [file normalize [file join $here .. ..]]
}

# Compile the modulator and its wrapper for Icarus into build/cosim; return the vvp file.
# The wrapper inverts its outputs for the kit inverters that follow the bridges; with
# invert 0 it drives the bridges directly.
proc logic::build {{invert 1}} {
    variable sources
    set root [root]
    set target [file join $root build cosim [expr {$invert ? "modulator_cosim.vvp" : "modulator_cosim_direct.vvp"}]]
    set paths {}
    set newest 0
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} { error "cannot read $path" }
        lappend paths $path
        set newest [expr {max($newest, [file mtime $path])}]
    }
    if {[file exists $target] && [file mtime $target] >= $newest} { return $target }

    # Write under a private name first, so that parallel benches never load half a file
    file mkdir [file dirname $target]
    set scratch $target.[pid]
    puts stderr "logic: compiling [join $sources { }] into $target"
    if {[catch {exec iverilog -g2012 -Wall -P modulator_cosim.invert=$invert -o $scratch {*}$paths 2>@1} message]} {
        file delete -force $scratch
        error "iverilog failed: $message"
    }
    file rename -force $scratch $target
    return $target
}

# A SPICE number with an optional scale suffix, as a double
proc logic::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} { set value [expr {$value * [dict get $scales [string tolower $suffix]]}] }
    return $value
}

# Bits of a value, MSB first
proc logic::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Deck lines of the fb-domain modulator: fb in, p, s and code out (node lists MSB first)
#
# integer is the integer part of N.f, frac the 16-bit fraction word and g the
# DTC gain in codes per oscillator period (fixed point, 1/16 code). Options:
#   -prefix NAME   element and node prefix (mod)
#   -vdd NODE -vss NODE   supplies of the kit cells (vdd, 0)
#   -reset NODE    analog rst_n; by default rst_n is released at -release (1n)
#   -delay T       clock to output of the logic (100p)
#   -edge T        rise and fall of the bridges (50p)
#   -cells 0       drive fb and the outputs without the kit cells, where
#                  only behavioural blocks are attached (1)
proc logic::modulator_lines {fb_node p_nodes s_nodes code_nodes integer frac g dtc_en args} {
    set options [dict merge {-prefix mod -vdd vdd -vss 0 -reset "" -release 1n -delay 100p -edge 50p -cells 1} $args]
    dict with options {}
    set prefix ${-prefix}
    set vdd ${-vdd}
    set vss ${-vss}
    if {[llength $p_nodes] != 5 || [llength $s_nodes] != 2 || [llength $code_nodes] != 11} {
        error "the modulator drives 5 p, 2 s and 11 code nodes"
    }
    set frac [expr {int($frac)}]
    set word [expr {int(round($g * 16.0))}]
    if {$integer < 0 || $integer > 63} { error "integer part $integer is outside 0 to 63" }
    if {$frac < 0 || $frac > 65535} { error "fraction word $frac is outside 16 bits" }
    if {$word < 0 || $word > 32767} { error "DTC gain $g codes is outside 15 bits with 4 fractional" }
    set vvp [build ${-cells}]

    # Name the model relative to the run's folder, the project's root, because
    # ngspice lowercases the d_cosim arguments, so a path with capitals fails
    set here [file normalize [pwd]]/
    if {[string first $here $vvp] == 0} { set vvp [string range $vvp [string length $here] end] }
    if {$vvp ne [string tolower $vvp]} { error "ngspice would lowercase the d_cosim model's path $vvp: run the bench from the project's root" }

    set lines {}
    lappend lines "* Modulator in d_cosim: integer $integer, frac $frac, g $g codes, dtc_en $dtc_en"

    # Clock and reset into the logic
    set clock $fb_node
    if {${-cells}} {
        set clock ${prefix}_fb
        lappend lines "X${prefix}_fbbuf $clock $fb_node $vdd $vss sg13g2_buf_2"
    }
    set reset ${-reset}
    if {$reset eq ""} {
        set reset ${prefix}_rst
        set release [number ${-release}]
        set rise [expr {$release + [number ${-edge}]}]
        lappend lines "V${prefix}_rst $reset $vss PWL(0 0 $release 0 $rise {vdd})"
    }
    lappend lines "A${prefix}_adc \[$clock $reset\] \[${prefix}_dfb ${prefix}_drst\] ${prefix}_adc"

    # Constant inputs
    lappend lines "A${prefix}_one ${prefix}_d1 ${prefix}_pullup"
    lappend lines "A${prefix}_zero ${prefix}_d0 ${prefix}_pulldown"
    set constants {}
    foreach bit [concat [expr {$dtc_en ? 1 : 0}] [bits $integer 6] [bits $frac 16] [bits $word 15]] {
        lappend constants ${prefix}_d$bit
    }
    set inputs [concat ${prefix}_dfb ${prefix}_drst [lrange $constants 0 6]]
    set words [lrange $constants 7 end]

    # Logic, then each output bit through a bridge and a kit inverter;
    # without the cells the logic drives the bridges with true levels
    set analog [concat $p_nodes $s_nodes $code_nodes]
    set digital {}
    set bridged {}
    foreach node $analog {
        lappend digital ${prefix}_b$node
        lappend bridged [expr {${-cells} ? "${prefix}_a$node" : $node}]
    }
    lappend lines "A${prefix} \[[join $inputs] [join $words]\]"
    lappend lines "+ \[[join $digital]\] ${prefix}_cosim"
    lappend lines "A${prefix}_dac \[[join $digital]\]"
    lappend lines "+ \[[join $bridged]\] ${prefix}_dac"
    if {${-cells}} {
        foreach node $analog level $bridged {
            lappend lines "X${prefix}_inv_$node $node $level $vdd $vss sg13g2_inv_1"
        }
    }

    lappend lines ".model ${prefix}_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=${-delay}"
    lappend lines ".model ${prefix}_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p"
    lappend lines ".model ${prefix}_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=${-edge} t_fall=${-edge}"
    lappend lines ".model ${prefix}_pullup d_pullup load=1e-15"
    lappend lines ".model ${prefix}_pulldown d_pulldown load=1e-15"
    return [join $lines \n]
}

# Compile from the command line: tclsh benches/lib/logic.tcl build
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "build"} {
        puts [logic::build]
    } else {
        puts stderr "usage: tclsh benches/lib/logic.tcl build"
        exit 2
    }
}
