# Digital-to-time converter layout
# Run in batch Magic from build/layout (make layout). Units are microns, on the 5 nm grid.

set pdk $env(PDK_ROOT)/ihp-sg13g2
set stdcells $pdk/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
snap internal
drc off
gds readonly true
gds read $stdcells

load dtc -silent
units microns

# Drawing helpers

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a straight segment of width w from (x1, y1) to (x2, y2), its ends 0.05 um past a via
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    set e [expr {$h + 0.05}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $e}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $e}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $e}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $e}] [expr {$y1 + $h}]
    } else {
        error "wire $layer ($x1 $y1) ($x2 $y2) is not straight"
    }
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One via with a square pad of each metal. Via k joins metal k and metal k + 1.
proc via {k x y} {
    set lower metal$k
    set upper metal[expr {$k + 1}]
    if {$k == 5} {
        rect metal5 [expr {$x - 0.42}] [expr {$y - 0.42}] [expr {$x + 0.42}] [expr {$y + 0.42}]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via$k $x $y
}

# vias from metal `from` up to metal `to` at one point
proc stack {from to x y} {
    for {set k $from} {$k < $to} {incr k} { via $k $x $y }
}

proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Tracks
# Each band is a stack of metal3 tracks at a 0.5 um pitch. A net's track in a band runs
# between its outermost taps, and nets whose runs do not overlap share a height. Vertical
# wires (drops) from pins and devices are drawn once the heights are known.
set bands {}
set taps {}
set drops {}
set links {}
set verticals {}
proc band {name base count} { dict set ::bands $name [list $base $count] }

# The filter node's tracks lie between vss and vdd, which run the whole band, because any
# charge coupled into it stays for longer than a whole code sweep.
set fixed {low {vss 0 mirror 1 vdd 2} core {vss 0 mirror 1 vdd 2}}
proc tap {band net x} { dict lappend ::taps [list $band $net] $x }
proc drop {band net layer x y} {
    lappend ::drops [list $band $net $layer $x $y]
    tap $band $net $x
}

# A metal4 link at x joins a net's tracks in several bands, and reaches up to y_top if given
proc link {net x bands {top ""}} {
    lappend ::links [list $net $x $bands $top]
    foreach b $bands { tap $b $net $x }
}

proc place_tracks {} {
    set ::heights {}
    dict for {name spec} $::bands {
        lassign $spec base count
        set runs {}
        dict for {key xs} $::taps {
            lassign $key b net
            if {$b ne $name} continue
            set x1 [tcl::mathfunc::min {*}$xs]
            if {[string match code* $net]} { set x1 0.3 }
            lappend runs [list $net $x1 [expr {max($x1 + 0.4, [tcl::mathfunc::max {*}$xs])}]]
        }
        set ends {}
        if {[dict exists $::fixed $name]} {
            dict for {net slot} [dict get $::fixed $name] {
                while {[llength $ends] <= $slot} { lappend ends -1e9 }
                lset ends $slot 1e9
            }
        }
        foreach run [lsort -real -index 1 $runs] {
            lassign $run net x1 x2
            if {[dict exists $::fixed $name $net]} {
                set slot [dict get $::fixed $name $net]
                dict set ::heights [list $name $net] [expr {$base + 0.5 * $slot}]
                rect metal3 [expr {$x1 - 0.2}] [expr {$base + 0.5 * $slot - 0.1}] [expr {$x2 + 0.2}] [expr {$base + 0.5 * $slot + 0.1}]
                continue
            }
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] + 0.8 > $x1} { incr slot }
            if {$slot == [llength $ends]} { lappend ends $x2 } else { lset ends $slot $x2 }
            dict set ::heights [list $name $net] [expr {$base + 0.5 * $slot}]
            rect metal3 [expr {$x1 - 0.2}] [expr {$base + 0.5 * $slot - 0.1}] [expr {$x2 + 0.2}] [expr {$base + 0.5 * $slot + 0.1}]
        }
        puts "band $name: [llength $ends] of $count tracks"
        if {[llength $ends] > $count} { error "band $name needs [llength $ends] tracks" }
    }
}

proc height {band net} { return [dict get $::heights [list $band $net]] }

proc vertical {layer net x y1 y2} {
    lappend ::verticals [list $layer $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc draw_drops {} {
    foreach d $::drops {
        lassign $d b net layer x y
        set ty [height $b $net]
        wire $layer 0.2 $x $y $x $ty
        cut [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $ty
        vertical $layer $net $x $y $ty
    }
    foreach l $::links {
        lassign $l net x bs top
        set ys [lmap b $bs {height $b $net}]
        if {$top ne ""} { lappend ys $top }
        wire metal4 0.2 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
        foreach b $bs { cut via3 $x [height $b $net] }
        vertical metal4 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    # report vertical wires of two nets that come too close
    set n [llength $::verticals]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::verticals $i] la na xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::verticals $j] lb nb xb b1 b2
            if {$la ne $lb || $na eq $nb || abs($xa - $xb) >= 0.41} continue
            if {$a1 > $b2 + 0.5 || $b1 > $a2 + 0.5} continue
            puts "crossing: $la of $na at $xa and of $nb at $xb"
        }
    }
}

# Kit generators

# Place a generated device with its lower left corner at (x, y) and keep the cell's file
# name, so that its contacts can be read back once the cells are written.
set devices {}
proc device {name kind x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}$args
    dict set ::devices $name [list [instance list celldef $name] $x $y]
    select cell $name
    return [box values]
}

# Rectangles of one layer in a written device cell, in the top cell's coordinates
proc shapes {name layer} {
    lassign [dict get $::devices $name] cell x0 y0
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set all {}
    set found {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set r [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
            if {$current ne "checkpaint"} { lappend all $r }
            if {$current eq $layer} { lappend found $r }
        }
    }
    if {[regexp {FIXED_BBOX (\S+) (\S+)} $text -> bx by]} {
        set left [expr {$bx * $scale}]
        set bottom [expr {$by * $scale}]
    } else {
        set left [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]
        set bottom [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]
    }
    set result {}
    foreach r $found {
        lassign $r a b c d
        lappend result [list [expr {$a - $left + $x0}] [expr {$b - $bottom + $y0}] \
                             [expr {$c - $left + $x0}] [expr {$d - $bottom + $y0}]]
    }
    return $result
}

# Via1 stacks of a device, merged where their pieces touch, as {x1 y1 x2 y2}, left to right
proc stacks {name} {
    set groups {}
    foreach r [shapes $name via1] {
        lassign $r a b c d
        set merged [list $a $b $c $d]
        set rest {}
        foreach g $groups {
            lassign $g e f h k
            if {$a <= $h + 0.001 && $e <= $c + 0.001 && $b <= $k + 0.001 && $f <= $d + 0.001} {
                lassign $merged a b c d
                set merged [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $h)}] [expr {max($d, $k)}]]
                lassign $merged a b c d
            } else {
                lappend rest $g
            }
        }
        set groups [linsert $rest end $merged]
    }
    return [lsort -real -index 0 $groups]
}

# Source and drain columns, as {x ybottom ytop x1 x2}: every via1 stack but the gate rows
proc columns {name} {
    set all [stacks $name]
    set centres [lmap g $all {expr {([lindex $g 1] + [lindex $g 3]) / 2.0}}]
    set top [tcl::mathfunc::max {*}$centres]
    set bottom [tcl::mathfunc::min {*}$centres]
    set result {}
    foreach g $all c $centres {
        if {$top - $bottom > 0.01 && (abs($c - $top) < 0.01 || abs($c - $bottom) < 0.01)} continue
        lassign $g a b c d
        lappend result [list [expr {($a + $c) / 2.0}] $b $d $a $c]
    }
    return $result
}

# Gate via pads of the top or bottom row, as {x1 y1 x2 y2} each, left to right
proc gate_pads {name {which top}} {
    set pads [lsearch -all -inline -not -exact [lmap g [stacks $name] {expr {[lindex $g 3] - [lindex $g 1] > 0.3 ? "column" : $g}}] column]
    set edges [lmap g $pads {lindex $g 3}]
    set edge [expr {$which eq "top" ? [tcl::mathfunc::max {*}$edges] : [tcl::mathfunc::min {*}$edges]}]
    return [lmap g $pads {expr {abs([lindex $g 3] - $edge) < 0.01 ? $g : [continue]}}]
}

# Join every other column of a device with a metal3 bar at height y and return the bar's
# ends. parity 0 takes columns 0, 2, 4 ..., parity 1 takes 1, 3 ...
proc strap {name parity y} {
    set xs {}
    set index 0
    foreach column [columns $name] {
        lassign $column x lo hi x1 x2
        if {$index % 2 == $parity} {
            if {$y < $lo + 0.1 || $y > $hi - 0.1} { error "strap $name at $y misses column $x ($lo to $hi)" }
            set pad [expr {$hi - $lo < 0.8 ? 0.4 : 0.2}]
            rect metal2 $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
            cut via2 $x $y
            lappend xs $x
        }
        incr index
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]

    # a bar over one column is lengthened away from the other parity's, for metal3's area
    set left [expr {$x1 - 0.2}]
    set right [expr {$x2 + 0.2}]
    if {$right - $left < 0.8} {
        if {$parity == 0} { set left [expr {$right - 0.8}] } else { set right [expr {$left + 0.8}] }
    }
    rect metal3 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    return [list $x1 $x2]
}

# Guard ring side of a device, as {x1 y1 x2 y2}
proc ring_side {name side} {
    set sides [concat [shapes $name psubdiffcont] [shapes $name nsubdiffcont]]
    switch $side {
        left   { return [lindex [lsort -real -index 0 $sides] 0] }
        right  { return [lindex [lsort -real -index 2 $sides] end] }
        bottom { return [lindex [lsort -real -index 1 $sides] 0] }
        top    { return [lindex [lsort -real -index 3 $sides] end] }
    }
}

# The gate's middle pad of the row facing its track, as {x y}. The poly already joins the
# fingers. A lone pad of the other row is lengthened over the guard ring, for metal2's area.
proc gate_pad {name {side top}} {
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    set pads [gate_pads $name $other]
    lassign [lindex $pads 0] x1 y1 x2 y2
    if {[llength $pads] == 1 && ($x2 - $x1) * ($y2 - $y1 + 0.09) < 0.144} {
        if {$other eq "bottom"} {
            rect metal2 $x1 [expr {$y1 - 0.6}] $x2 [expr {$y2 + 0.045}]
        } else {
            rect metal2 $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.6}]
        }
    }
    set pads [gate_pads $name $side]
    lassign [lindex $pads [expr {[llength $pads] / 2}]] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$side eq "top" ? $y1 : $y2}]]
}

# A cap_cmim drawn around its centre. Units of 2 um and more come from the kit's generator.
# Smaller ones are drawn here, because the generator's top contact keeps 0.56 um inside the
# MIM and so leaves no TopVia1 in a plate under 1.56 um: here the contact takes the whole
# MIM up to the 1.64 um of TopMetal1's pad, which puts the via at least 0.36 um inside.
set caps {}
proc mim {name x y w} {
    if {$w >= 2.0} {
        dict set ::caps $name [list [expr {$x - $w / 2.0}] [expr {$y - $w / 2.0}] $w]
        device $name cap_cmim [expr {$x - $w / 2.0 - 0.6}] [expr {$y - $w / 2.0 - 0.6}] w $w l $w
        return
    }
    # edges on the 5 nm grid, so that the plate keeps its 0.6 um around the MIM exactly
    set x1 [expr {round(($x - $w / 2.0) / 0.005) * 0.005}]
    set y1 [expr {round(($y - $w / 2.0) / 0.005) * 0.005}]
    dict set ::caps $name [list $x1 $y1 $w]
    rect metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x1 + $w + 0.6}] [expr {$y1 + $w + 0.6}]
    rect mimcap $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]
    if {$w > 1.64} {
        rect mimcc [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    } else {
        rect mimcc $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]
    }
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Metal5 plate of a cap, as drawn
proc plate {name} {
    lassign [dict get $::caps $name] x1 y1 w
    return [list [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x1 + $w + 0.6}] [expr {$y1 + $w + 0.6}]]
}

# Floor plan
# Two rows of standard cells face the low band of tracks between them: the decoder below,
# the plate drivers and the comparator's inverters above. The plate band over the drivers
# leads to the bits and the unit array. The analog core sits to the right in three rows:
# the ramp device under the low band, the bias and steering devices back to back between
# the low band and the core band, and the filter capacitor under the fixed load on top.
# A column of metal4 links joins the bands between the cells and the core.

set low_count 16
set plate_count 17
set core_count 9
set low_base 4.3
set row_up [expr {$low_base + 0.5 * $low_count + 0.3}]
set plate_base [expr {$row_up + 3.78 + 0.52}]
band low $low_base $low_count
band plate $plate_base $plate_count
set plate_top [expr {$plate_base + 0.5 * $plate_count}]

# Standard cells
# Each pin is reached by a via at the listed point of the cell. A third number moves the
# riser on a metal2 jog out of the column of another pin of the cell. The decoder's pins
# rise to the low band on metal4. The driver row's pins fall to it on metal2, but the plate
# drivers' outputs and div rise to the plate band.
set pins {
    sg13g2_or4_1    {A {2.44 1.74} B {1.9 1.74} C {1.35 1.74} D {0.6 1.74} X {3.33 2.6}}
    sg13g2_or3_1    {A {1.905 1.70} B {1.325 1.70} C {0.565 1.70} X {2.875 2.69}}
    sg13g2_or2_1    {A {0.96 1.72} B {0.96 2.45 0.45} X {1.975 2.8}}
    sg13g2_and2_1   {A {0.44 0.68} B {0.975 1.65} X {2.025 2.6}}
    sg13g2_and3_1   {A {0.55 0.63} B {1.3 1.69} C {1.91 1.675} X {2.92 2.7}}
    sg13g2_and4_1   {A {0.9 1.72} B {1.42 1.72} C {1.92 1.72} D {2.49 1.725} X {3.445 2.6}}
    sg13g2_a21o_1   {A1 {2.4 1.76} A2 {2.935 0.685} B1 {1.9 1.76} X {0.38 2.6}}
    sg13g2_nor2_1   {A {0.515 1.685} B {1.4125 1.685} Y {1.41 2.7}}
    sg13g2_buf_4    {A {2.925 1.68} X {0.875 2.5}}
    sg13g2_inv_1    {A {0.4675 1.685} Y {0.97 2.7}}
    sg13g2_inv_2    {A {0.445 1.685} Y {1.23 1.685}}
}
set widths {
    sg13g2_or4_1 3.84 sg13g2_or3_1 3.36 sg13g2_or2_1 2.4 sg13g2_and2_1 2.4 sg13g2_and3_1 3.36
    sg13g2_and4_1 3.84 sg13g2_a21o_1 3.36 sg13g2_nor2_1 1.92 sg13g2_buf_4 3.84
    sg13g2_inv_1 1.44 sg13g2_inv_2 1.92
}

proc stdcell {name cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# Via1 on a pin and the metal2 jog where one is listed; returns the riser's foot
proc pin_via {cell pin x y} {
    lassign [dict get $::pins $cell $pin] px py jx
    set px [expr {$x + $px}]
    set py [expr {$y + $py}]
    rect metal1 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
    cut via1 $px $py
    rect metal2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
    if {$jx ne ""} {
        set jx [expr {$x + $jx}]
        wire metal2 0.2 $px $py $jx $py
        set px $jx
    }
    return [list $px $py]
}

# decoder row: static decode of code10 to code7, unit k on when they reach k
set row_down {
    xt1  sg13g2_or4_1  {A code10 B code9 C code8 D code7 X t1}
    xt2  sg13g2_or3_1  {A code10 B code9 C code8 X t2}
    xcd  sg13g2_and2_1 {A code8 B code7 X c87}
    xt3  sg13g2_or3_1  {A code10 B code9 C c87 X t3}
    xt4  sg13g2_or2_1  {A code10 B code9 X t4}
    xco  sg13g2_or2_1  {A code8 B code7 X o87}
    xt5  sg13g2_a21o_1 {A1 code9 A2 o87 B1 code10 X t5}
    xt6  sg13g2_a21o_1 {A1 code9 A2 code8 B1 code10 X t6}
    xbcd sg13g2_and3_1 {A code9 B code8 C code7 X a987}
    xt7  sg13g2_or2_1  {A code10 B a987 X t7}
    xobc sg13g2_or3_1  {A code9 B code8 C code7 X o987}
    xt9  sg13g2_and2_1 {A code10 B o987 X t9}
    xob  sg13g2_or2_1  {A code9 B code8 X o98}
    xt10 sg13g2_and2_1 {A code10 B o98 X t10}
    xobd sg13g2_or2_1  {A code9 B c87 X o9c87}
    xt11 sg13g2_and2_1 {A code10 B o9c87 X t11}
    xt12 sg13g2_and2_1 {A code10 B code9 X t12}
    xt13 sg13g2_and3_1 {A code10 B code9 C o87 X t13}
    xt14 sg13g2_and3_1 {A code10 B code9 C code8 X t14}
}
set x 2.0
foreach {name cell nets} $row_down {
    stdcell $name $cell $x 0
    foreach {pin net} $nets {
        lassign [pin_via $cell $pin $x 0] px py
        rect metal2 [expr {$px - 0.1}] [expr {$py - 0.37}] [expr {$px + 0.1}] [expr {$py + 0.37}]
        cut via2 $px $py
        rect metal3 [expr {$px - 0.1}] [expr {$py - 0.37}] [expr {$px + 0.1}] [expr {$py + 0.37}]
        cut via3 $px $py
        drop low $net metal4 $px $py
    }
    set x [expr {$x + [dict get $widths $cell]}]
}
set row_end $x

# driver row: binary drivers under the bits, unit drivers under the array, the last
# decoder cell, then div's buffer and the comparator's inverters next to the core
set row_up_cells {}
foreach k {6 5 4 3 2 1 0} {
    lappend row_up_cells xbb$k sg13g2_nor2_1 [list A divd B code$k Y bp_b$k]
}
for {set k 1} {$k <= 15} {incr k} {
    lappend row_up_cells xbu$k sg13g2_nor2_1 [list A divd B [expr {$k == 8 ? "code10" : "t$k"}] Y bp_u$k]
}
lappend row_up_cells xt15 sg13g2_and4_1 {A code10 B code9 C code8 D code7 X t15}
lappend row_up_cells xdel sg13g2_buf_4 {A div X divd} xinv1 sg13g2_inv_1 {A sense Y senseb} xinv2 sg13g2_inv_2 {A senseb Y fb}
set x 2.0
set local {}
foreach {name cell nets} $row_up_cells {
    stdcell $name $cell $x $row_up
    foreach {pin net} $nets {
        lassign [pin_via $cell $pin $x $row_up] px py
        if {$net in {senseb fb}} {
            dict set local $net$pin [list $px $py]
        } elseif {[string match bp_* $net] || $net eq "div"} {
            drop plate $net metal2 $px $py
        } else {
            drop low $net metal2 $px $py
        }
    }
    set x [expr {$x + [dict get $widths $cell]}]
}
set row_end [expr {max($row_end, $x)}]

# senseb joins the inverters on metal2 above their inputs; fb falls to its own track
lassign [dict get $local sensebY] ax ay
lassign [dict get $local sensebA] bx by
wire metal2 0.2 $ax $ay $ax [expr {$row_up + 2.35}]
wire metal2 0.2 $ax [expr {$row_up + 2.35}] $bx [expr {$row_up + 2.35}]
wire metal2 0.2 $bx [expr {$row_up + 2.35}] $bx $by
lassign [dict get $local fbY] fx fy
drop low fb metal2 $fx $fy

# Rails: both rows' vss and vdd reach the low band's supply tracks left of the cells
rect metal1 0.5 -0.22 $row_end 0.22
rect metal1 0.5 3.56 $row_end 4.0
rect metal1 0.5 [expr {$row_up - 0.22}] $row_end [expr {$row_up + 0.22}]
rect metal1 0.5 [expr {$row_up + 3.56}] $row_end [expr {$row_up + 4.0}]
via 1 1.0 0.0
via 1 1.0 $row_up
wire metal2 0.2 1.0 0.0 1.0 $row_up
tap low vss 1.0
via 1 1.6 3.78
via 1 1.6 [expr {$row_up + 3.78}]
wire metal2 0.2 1.6 3.78 1.6 [expr {$row_up + 3.78}]
tap low vdd 1.6

# Unit array
# An 8 by 8 grid of half units at a 3.1 um pitch. The ring and five inner places are dummy
# halves, top plate on the ramp and bottom plate on vss. Each unit's two halves and bit 6
# with its dummy sit at points mirrored through the centre, so a gradient moves every
# unit's centroid alike. Only the upper three inner rows are listed; the lower three follow.
set pitch 3.1
set unit 1.68
set array_x 20.2
set array_y [expr {$plate_top + 0.6}]
proc column_x {c} { return [expr {$::array_x + 1.44 + $::pitch * $c}] }
proc row_y {r} { return [expr {$::array_y + 1.44 + $::pitch * $r}] }
set upper {
    {vss    bp_u1  bp_u9  bp_u5  bp_u13 vss}
    {bp_u3  bp_u11 bp_u7  bp_u15 bp_u2  bp_u10}
    {bp_u6  bp_u14 bp_b6  bp_u4  bp_u12 bp_u8}
}
set inner {}
for {set i 0} {$i < 3} {incr i} {
    set partner [lreverse [lindex $upper $i]]
    lappend inner [lmap net $partner {expr {$net eq "bp_b6" ? "vss" : $net}}]
}
set inner [concat $inner [lreverse $upper]]

# Each inner row has its own metal4 lane under every column, down to the plate band
set lanes {-1.05 -0.63 -0.21 0.21 0.63 1.05}
set dummy_count 0
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        set net vss
        if {$r >= 1 && $r <= 6 && $c >= 1 && $c <= 6} {
            set net [lindex $inner [expr {$r - 1}] [expr {$c - 1}]]
        }
        if {$net eq "vss"} {
            mim XCD[incr dummy_count] $x $y $unit
        } else {
            mim XC_${net}_$r$c $x $y $unit
        }
        if {$net eq "vss" && ($r == 0 || $r == 7 || $c == 0 || $c == 7)} continue
        set lx [expr {$x + [lindex $lanes $r-1]}]
        cut via4 $lx $y
        drop plate $net metal4 $lx $y
    }
}
puts "array: $dummy_count dummy halves"

# Ring plates joined on metal5, and the ring down to the vss track
for {set k 0} {$k < 7} {incr k} {
    foreach {c1 r1 c2 r2} [list $k 0 [expr {$k + 1}] 0  $k 7 [expr {$k + 1}] 7  0 $k 0 [expr {$k + 1}]  7 $k 7 [expr {$k + 1}]] {
        rect metal5 [expr {[column_x $c1] - 1.0}] [expr {[row_y $r1] - 1.0}] [expr {[column_x $c2] + 1.0}] [expr {[row_y $r2] + 1.0}]
    }
}
cut via4 [column_x 0] [row_y 0]
drop plate vss metal4 [column_x 0] [row_y 0]

# Ramp on TopMetal1 over the array and the fixed load
# The sheet reaches 0.6 um past the outer MIMs on the left and top, so that no edge of it
# faces a MIM's edge closer than the kit allows. At the bottom it stops inside the first row,
# and a vss sheet of metal5 over the plate tracks keeps them out of its sight: each binary
# plate's own coupling to the ramp is a few tens of aF, so a stray one of the same size
# would double the weight of the least bits.
set sheet_left [expr {[column_x 0] - $unit / 2.0 - 0.6}]
set sheet_bottom [expr {[row_y 0] - 0.82}]
set sheet_top [expr {[row_y 7] + $unit / 2.0 + 0.6}]

# TopMetal1 from an s cap's pad to the ramp sheet. A stub that meets the sheet's bottom edge
# starts there, so that the step between them leaves no part of TopMetal1 narrower than 1.64 um.
proc ramp_stub {x y} {
    set low [expr {$y - 0.82}]
    if {$low < $::sheet_bottom && $y + 0.82 > $::sheet_bottom} { set low $::sheet_bottom }
    rect metal6 [expr {$x - 0.82}] $low $::sheet_left [expr {max($y + 0.82, $low + 1.64)}]
}

# Binary bits
# Each bit is a row left of the array: the cap to the ramp (s) next to the array, its
# bottom plate carried left on metal5 to a TopVia1 landing, and beyond it the caps from
# the divider node to the plate (p) and to vss (g), joined on TopMetal1. The keeper sits
# under the landing. Bit 0 is the lowest row, so that no other bit's lane passes under
# its divider node. Sizes are s, p and g, trimmed on the extracted layout.
set bits {
    0 {1.15 1.15 7.29}
    1 {1.15 1.15 5.01}
    2 {1.15 1.15 3.27}
    3 {1.15 1.15 1.72}
    4 {1.405 1.405 1.16}
    5 {1.765 1.77 {}}
}
set land_x 15.0
set p_left 11.2
set g_right 10.34
set spine_x 2.1
set lane 11.45

# Reach of a row's parts from its centre line: the s and p plates both ways, the g plate up
# and down, and the g cap's TopMetal1 down. A g cap of 2 um or more hangs below the row,
# its TopMetal1 0.32 um under the top of the row's strip, so a large one costs no height
# above its row.
proc reach {ws wp wg} {
    set sp [expr {max($ws, $wp) / 2.0 + 0.6}]
    if {$wg eq ""} { return [list $sp 0 0 0.82] }
    if {$wg >= 2.0} { return [list $sp 1.3 [expr {$wg - 0.1}] [expr {$wg - 0.9}]] }
    set half [expr {$wg / 2.0 + 0.6}]
    return [list $sp $half $half 0.82]
}

set y [row_y 0]
set below {}
set keepers {}
set g_rows {}
foreach {k spec} $bits {
    lassign $spec ws wp wg
    set here [reach $ws $wp $wg]
    if {$below ne ""} {
        lassign $below sp1 up1
        lassign $here sp2 up2 down2 tm2
        set y [expr {$y + max(3.3, $sp1 + $sp2 + 0.3, $up1 + $down2 + 0.25, 2.48 + $tm2)}]
    }
    set below $here
    set y [expr {round($y / 0.005) * 0.005}]

    # s: top plate to the ramp sheet on TopMetal1, its plate clear of the array's
    set s_x [expr {round(($array_x - 0.9 - $ws / 2.0) / 0.005) * 0.005}]
    mim XC${k}s $s_x $y $ws
    ramp_stub $s_x $y

    # divider node: s's bottom plate out to the landing
    lassign [plate XC${k}s] sx1
    rect metal5 [expr {$land_x - 0.42}] [expr {$y - 0.5}] [expr {$sx1 + 0.05}] [expr {$y + 0.5}]
    via 5 $land_x $y

    # p: plate widened to the left for its own metal4 lane, its right edge clear of the landing
    set p_x [expr {round(($land_x - 1.27 - $wp / 2.0) / 0.005) * 0.005}]
    mim XC${k}p $p_x $y $wp
    lassign [plate XC${k}p] px1 py1 px2 py2
    rect metal5 $p_left $py1 $px1 $py2
    cut via4 $lane $y
    drop plate bp_b$k metal4 $lane $y
    set lane [expr {$lane + 0.42}]

    # g: plate joined to the vss spine on metal5
    set mid_left [expr {$p_x - 0.82}]
    if {$wg ne ""} {
        set g_x [expr {$g_right - $wg / 2.0}]
        set g_y [expr {$wg >= 2.0 ? $y + 0.7 - $wg / 2.0 : $y}]
        mim XC${k}g $g_x $g_y $wg
        lassign [plate XC${k}g] gx1 gy1 gx2 gy2
        if {$gx1 < $spine_x + 0.55} {
            # a plate this close to the spine joins it along its whole side, leaving no notch
            rect metal5 [expr {$spine_x - 0.3}] $gy1 [expr {$gx1 + 0.05}] $gy2
        } else {
            rect metal5 [expr {$spine_x - 0.3}] [expr {$y - 0.5}] [expr {$gx1 + 0.05}] [expr {$y + 0.5}]
        }
        set mid_left [expr {$g_x - 0.82}]
        lappend g_rows $y
    }
    rect metal6 $mid_left [expr {$y - 0.82}] [expr {$land_x + 0.82}] [expr {$y + 0.82}]

    # keeper: drain down to the landing, source to the vdd tap on the right, gate to div
    device XK$k sg13_lv_pmos 15.6 [expr {$y + 0.1}] w 0.15 l 0.13 nf 1 guard 0 topc 1 botc 1 viagate 0 viasrc 0
    dict set keepers $k $y
}

# vss spine of the g plates, down to the vss track
set y0 [tcl::mathfunc::min {*}$g_rows]
rect metal5 [expr {$spine_x - 0.3}] [expr {$y0 - 0.5}] [expr {$spine_x + 0.3}] [expr {[tcl::mathfunc::max {*}$g_rows] + 0.5}]
cut via4 $spine_x $y0
drop plate vss metal4 $spine_x $y0

# ramp spine up to a top bit above the sheet
if {$y + 0.82 > $sheet_top} {
    rect metal6 $sheet_left $sheet_top [expr {$sheet_left + 1.64}] [expr {$y + 0.82}]
}

# vss shield over the plate band, joined to the ring's bottom row
set shield_top [expr {[row_y 0] - $unit / 2.0 - 0.6}]
rect metal5 $sheet_left [expr {$plate_base - 0.3}] [expr {[column_x 7] + 1.44}] $shield_top
rect metal5 $p_left [expr {$plate_base - 0.3}] $sheet_left [expr {[row_y 0] - 1.8}]

# Analog core
# Device rows, left to right. The low row faces the low band from below, the middle row
# from above; the upper row faces the core band from below, the top row from above. The
# middle and top rows start a little right of the core's edge, so that no riser of theirs
# meets one of the row they face. Devices of 1 um and longer keep their column vias to 70 %
# of the column, clear of the gate pads' metal2.
set core_x [expr {max($row_end, [column_x 7] + 1.44) + 5.4}]
set link_x [expr {$core_x - 4.9}]
set gap 1.4
set core {}
proc core_row {y side list {x ""}} {
    if {$x eq ""} { set x $::core_x }
    set tops {}
    foreach {name kind band params} $list {
        lassign [device $name $kind $x $y {*}$params] x1 y1 x2 y2
        dict set ::core $name [list $band $side]
        lappend tops $y2
        set x [expr {$x2 + $::gap}]
    }
    return [tcl::mathfunc::max {*}$tops]
}
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos
core_row [expr {$low_base - 0.5 - 4.64}] below [list \
    XMS $nmos low {w 3 l 2 nf 20 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70}]
set middle_top [core_row [expr {$row_up + 0.2}] above [list \
    XMB $nmos low {w 3 l 2 nf 8 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70} \
    XMC $nmos low {w 3 l 2 nf 4 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70} \
    XMT $nmos low {w 3 l 0.35 nf 8 guard 1 conn_gates 1 topc 1 botc 1} \
    XMD $nmos low {w 3 l 0.35 nf 4 guard 1 conn_gates 1 topc 1 botc 1}] [expr {$core_x + 1.4}]]
set upper_top [core_row [expr {$middle_top + 1.2}] below [list \
    XMP $pmos core {w 4 l 0.13 nf 6 guard 1 conn_gates 1 topc 1 botc 1} \
    XSP $pmos core {w 4 l 0.2 nf 12 guard 1 conn_gates 1 topc 1 botc 1} \
    XSN $nmos core {w 2 l 1 nf 2 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70} \
    XMV $nmos core {w 3 l 1 nf 2 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70} \
    XMW $nmos core {w 3 l 1 nf 2 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70} \
    XPD $pmos core {w 2.5 l 1 nf 4 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70} \
    XPS $pmos core {w 2.5 l 1 nf 4 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70}]]
# the core band stays above the plate band, whose tracks reach the link column
set core_base [expr {max($upper_top + 0.5, $plate_top + 0.4)}]
band core $core_base $core_count
set top_y [expr {$core_base + 0.5 * $core_count + 0.2}]
core_row $top_y above [list \
    XCM $nmos core {w 20 l 20 nf 1 guard 1 topc 1 botc 1} \
    XMF $nmos core {w 8 l 8 nf 1 guard 1 topc 1 botc 1} \
    XRF $pmos core {w 1 l 4 nf 1 guard 1 topc 1 botc 1}] [expr {$core_x + 1.4}]

# Fixed load over the filter capacitor, its vss plate down to the core band
set load_size 18.12
select cell XCM
lassign [box values] bx1 by1 bx2 by2
set load_x [expr {round(($bx1 + $bx2) / 0.02) * 0.01}]
set load_y [expr {round(($by1 + $by2) / 0.02) * 0.01}]
mim XCF $load_x $load_y $load_size
lassign [plate XCF] lx1 ly1 lx2 ly2

# the load's vss plate widened over the whole filter capacitor, which reaches past it under
# the ramp's bridge
rect metal5 $bx1 $by1 $lx2 $ly2
cut via4 [expr {$lx1 + 0.4}] [expr {$ly1 + 0.4}]
drop core vss metal4 [expr {$lx1 + 0.4}] [expr {$ly1 + 0.4}]

# sheet over the array and over the load, and a bridge between them
set array_right [expr {[column_x 7] + $unit / 2.0 + 0.6}]
rect metal6 $sheet_left $sheet_bottom $array_right $sheet_top
rect metal6 $lx1 $ly1 $lx2 $ly2
set bridge_bottom [expr {max($sheet_bottom, $ly1)}]
set bridge_top [expr {min($sheet_top, $ly2)}]
if {$bridge_top - $bridge_bottom < 3.0} { error "the load and the array leave no room for the ramp's bridge" }
rect metal6 $array_right $bridge_bottom $lx1 $bridge_top

# Write the generated cells, so that their contacts can be read back
writeall force

# Core wiring
# Each device's even and odd columns are joined by metal3 bars inside it; metal4 risers
# and a metal2 gate riser take them to the band they face. The guard ring joins its supply
# from the corner nearest that band.

# Tie a metal3 bar at height y to the guard ring's right side
proc to_ring {name y x_from} {
    lassign [ring_side $name right] x1 y1 x2 y2
    set x [expr {$x2 + 0.18}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack 1 3 $x $y
    rect metal3 $x_from [expr {$y - 0.1}] $x [expr {$y + 0.1}]
}

# device, even columns' net, odd columns' net, gate net, ring net
set core_nets {
    XMS tail    vss     mirror  vss
    XMB ibias   vss     ibias   vss
    XMC share   vss     ibias   vss
    XMT ramp    tail    cascode vss
    XMD vdd     tail    sense   vss
    XMP ramp    vdd     div     vdd
    XSP sense   vdd     ramp    vdd
    XSN sense   vss     vdd     vss
    XMV cascode stack   cascode vss
    XMW stack   vss     stack   vss
    XPD share   vdd     share   vdd
    XPS cascode vdd     share   vdd
    XCM vss     vss     mirror  vss
    XMF vss     vss     cascode vss
    XRF mirror  ibias   vss     vdd
}
foreach {name even odd gate ring} $core_nets {
    lassign [dict get $core $name] b side
    set cols [columns $name]
    set lo [expr {[lindex $cols 0 1] + 0.25}]
    set hi [expr {[lindex $cols 0 2] - 0.25}]
    if {$hi - $lo < 0.5} {
        # a short single-finger device takes both bars at its contacts' height
        if {[llength $cols] != 2} { error "$name: short columns need a single finger" }
        set lo [expr {([lindex $cols 0 1] + [lindex $cols 0 2]) / 2.0}]
        set hi $lo
    }
    lassign [strap $name 0 $hi] ex1 ex2
    lassign [strap $name 1 $lo] ox1 ox2
    lassign [ring_side $name left] rx1 ry1 rx2 ry2
    if {$even eq $ring} {
        set x [expr {$rx1 - 0.18}]
        rect metal1 [expr {$x - 0.2}] [expr {$hi - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
        stack 1 3 $x $hi
        rect metal3 $x [expr {$hi - 0.1}] $ex1 [expr {$hi + 0.1}]
    } else {
        cut via3 $ex1 $hi
        drop $b $even metal4 $ex1 $hi
    }
    if {$odd eq $ring} {
        to_ring $name $lo $ox2
    } else {
        cut via3 $ox2 $lo
        drop $b $odd metal4 $ox2 $lo
    }

    # ring corner facing the band
    set x [expr {$rx1 - 0.18}]
    set y [expr {$side eq "below" ? $ry2 : $ry1}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack 1 3 $x $y
    cut via3 $x $y
    drop $b $ring metal4 $x $y

    # the riser stops 0.045 um inside the gate pad, clear of the columns' metal2
    lassign [gate_pad $name [expr {$side eq "below" ? "top" : "bottom"}]] gx gy
    drop $b $gate metal2 $gx [expr {$side eq "below" ? $gy + 0.105 : $gy - 0.105}]
}

# Links between the bands, and the ramp up to TopMetal1
set x $link_x
foreach {net bs} {sense {low core} div {plate core} cascode {low core} ibias {low core}
                  share {low core} vss {low plate core} mirror {low core} vdd {low core}} {
    link $net $x $bs
    set x [expr {$x + 0.42}]
}
set ramp_top [expr {$bridge_bottom + 1.0}]
link ramp $x {low core} $ramp_top
via 4 $x $ramp_top
via 5 $x $ramp_top

# Keepers: drain down to the landing's metal5, source to the vdd tap strip, gate to the div
# spine between them
# The gate is on div, not vdd, so that each divider node is held at vdd while div is low. With
# the gate on vdd an off keeper was the node's only DC path, and at ss and -40 C its
# leakage left the deck with no operating point.
set tap_x1 17.63
set tap_x2 17.93
set spine_div 17.1
set spine_top 0.0
dict for {k y} $keepers {
    lassign [lindex [stacks XK$k] 0] dx1 dy1 dx2 dy2
    set dx [expr {($dx1 + $dx2) / 2.0}]
    set dy [expr {($dy1 + $dy2) / 2.0}]
    rect metal1 [expr {$dx - 0.45}] [expr {$dy - 0.105}] $dx [expr {$dy + 0.105}]
    wire metal2 0.2 $dx $dy $dx $y
    stack 2 5 $dx $y
    set sx [expr {$dx + 0.57}]
    rect metal1 [expr {$sx - 0.15}] [expr {$dy - 0.105}] [expr {$tap_x1 + 0.1}] [expr {$dy + 0.105}]

    # the upper gate contact reaches the spine; the lower one is only long enough for metal1's area
    set contacts [lsort -real -index 1 [shapes XK$k polycont]]
    lassign [lindex $contacts 0] px1 py1 px2 py2
    rect metal1 $px1 $py1 [expr {$px1 + 0.7}] $py2
    lassign [lindex $contacts end] px1 py1 px2 py2
    set vy [expr {$py1 + 0.105}]
    rect metal1 $px1 $py1 [expr {$spine_div + 0.145}] $py2
    rect metal1 [expr {$spine_div - 0.145}] $py1 [expr {$spine_div + 0.145}] [expr {$py1 + 0.21}]
    cut via1 $spine_div $vy
    set spine_top [expr {max($spine_top, $vy)}]
}

# div up from its track to the keepers' spine
set spine_bottom [expr {[row_y 0] - 1.3}]
via 3 $spine_div $spine_bottom
cut via2 $spine_div $spine_bottom
drop plate div metal4 $spine_div $spine_bottom
wire metal2 0.2 $spine_div $spine_bottom $spine_div $spine_top

# keepers' nwell and the vdd tap strip down to the driver row's rail
set k_rows [dict values $keepers]
set k_low [expr {[tcl::mathfunc::min {*}$k_rows] - 0.2}]
set k_high [expr {[tcl::mathfunc::max {*}$k_rows] + 1.6}]
rect nwell 15.2 $k_low 18.4 $k_high
rect nsubdiff $tap_x1 [expr {$k_low + 0.4}] $tap_x2 [expr {$k_high - 0.4}]
rect nsubdiffcont [expr {$tap_x1 + 0.07}] [expr {$k_low + 0.47}] [expr {$tap_x2 - 0.07}] [expr {$k_high - 0.47}]
rect metal1 [expr {$tap_x1 - 0.03}] [expr {$row_up + 3.56}] [expr {$tap_x2 + 0.07}] [expr {$k_high - 0.4}]

# Tracks and the wires onto them
place_tracks
draw_drops
foreach {net x} {vss 1.0 vdd 1.6} { cut via2 $x [height low $net] }

# Names of the inner nets on their tracks
dict for {key xs} $taps {
    lassign $key b net
    if {$net in {div code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias fb vss vdd}} continue
    set x [tcl::mathfunc::min {*}$xs]
    box [um $x] [um [height $b $net]] [um $x] [um [height $b $net]]
    label $net FreeSans 0.2um 0 0 0 c metal3
}

# Ports
foreach net {code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0} {
    port_label $net metal3 0.3 [height low $net]
}
port_label div metal3 [tcl::mathfunc::min {*}[dict get $taps {plate div}]] [height plate div]
port_label ibias metal3 [tcl::mathfunc::max {*}[dict get $taps {low ibias}]] [height low ibias]
port_label fb metal3 [tcl::mathfunc::min {*}[dict get $taps {low fb}]] [height low fb]
port_label vdd metal1 1.0 3.78
port_label vss metal1 1.0 0.0

# Write the layout
select top cell

save dtc
gds write dtc.gds
quit -noprompt
