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
    rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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

# Kit generators

# Place a generated device with its lower left corner at (x, y) and keep the cell's file
# name, so that its contacts can be read back once the cells are written.
set devices {}
proc device {name kind x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}$args
    dict set ::devices $name [list [instance list celldef $name] $x $y]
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
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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

# A cap_cmim drawn around its centre. Units of 2 um and more come from the kit's generator.
# Smaller ones are drawn here, because the generator's top contact keeps 0.56 um inside the
# MIM and so leaves no TopVia1 in a plate under 1.56 um: here the contact takes the whole
# MIM up to the 1.64 um of TopMetal1's pad, which puts the via at least 0.36 um inside.
set caps {}
proc mim {name x y w {l ""}} {
    if {$l eq ""} { set l $w }
    dict set ::caps $name [list $x $y $w $l]
    if {$w >= 2.0 && $l >= 2.0} {
        device $name cap_cmim [expr {$x - $w / 2.0 - 0.6}] [expr {$y - $l / 2.0 - 0.6}] w $w l $l
        return
    }
    # edges on the 5 nm grid, so that the plate keeps its 0.6 um around the MIM exactly
    set x1 [expr {round(($x - $w / 2.0) / 0.005) * 0.005}]
    set y1 [expr {round(($y - $l / 2.0) / 0.005) * 0.005}]
    rect metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x1 + $w + 0.6}] [expr {$y1 + $l + 0.6}]
    rect mimcap $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $l}]
    set cw [expr {(max($w, 1.64) - 1.64) / 2.0}]
    set cl [expr {(max($l, 1.64) - 1.64) / 2.0}]
    rect mimcc [expr {$x1 + $cw}] [expr {$y1 + $cl}] [expr {$x1 + $w - $cw}] [expr {$y1 + $l - $cl}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Metal5 plate of a cap, as drawn
proc plate {name} {
    lassign [dict get $::caps $name] x y w l
    return [list [expr {$x - $w / 2.0 - 0.6}] [expr {$y - $l / 2.0 - 0.6}] [expr {$x + $w / 2.0 + 0.6}] [expr {$y + $l / 2.0 + 0.6}]]
}

# Kit standard cells, placed by their origin
proc stdcell {name cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# Floor plan
# The plate drivers sit in one row of standard cells at the bottom, with the code and div
# tracks below them and the plate tracks above. The capacitor array and the binary bits sit
# above the plate tracks, the fixed load and the analog core to the right. TopMetal1 over
# the array carries the ramp, so the plates' own metal5 shields it from every track below.

set pitch 3.6
set unit 2.11
set array_x 20.0
set array_y 13.6
proc column_x {c} { return [expr {$::array_x + 1.8 + $::pitch * $c}] }
proc row_y {r} { return [expr {$::array_y + 1.8 + $::pitch * $r}] }

# Track heights (metal3)
set tracks {}
set y -0.8
foreach net {div shield divd code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0} {
    dict set tracks $net $y
    set y [expr {$y - 0.5}]
}
dict set tracks vss 4.3
set y 4.8
foreach net {all7b bp_g1 bp_g2 bp_g3 bp_g4 bp_g5 bp_g6 bp_g7 bp_u7 bp_b6 bp_b5 bp_b4 bp_b3 bp_b2 bp_b1 bp_b0} {
    dict set tracks $net $y
    set y [expr {$y + 0.5}]
}

# Points where each track is reached, to size the tracks at the end
set taps {}
proc tap {net x} { dict lappend ::taps $net $x }

# Plate drivers and the comparator's inverters
# Each pin is reached by a via at the listed point of the cell; inputs run down to their
# track and outputs up to theirs, so no two vertical wires share a column inside a cell.
set pins {
    sg13g2_buf_4    {A {2.925 1.68} X {0.875 2.5}}
    sg13g2_nand3_1  {A {1.95 1.70} B {1.03 1.70} C {0.475 1.70} Y {0.92 2.8}}
    sg13g2_nor4_2   {A {0.89 1.72} B {2.42 1.72} C {3.44 1.72} D {4.33 1.72} Y {4.97 2.5}}
    sg13g2_nor3_2   {A {0.895 1.68} B {1.835 1.68} C {3.39 1.72} Y {3.44 2.45}}
    sg13g2_a221oi_1 {A1 {2.39 1.69} A2 {3.19 1.735} B1 {1.79 1.73} B2 {1.095 1.73} C1 {0.43 1.73} Y {0.39 2.7}}
    sg13g2_nor2_2   {A {0.94 1.685} B {1.96 1.685} Y {1.935 2.47}}
    sg13g2_a21oi_2  {A1 {1.405 1.73} A2 {0.51 1.9} B1 {3.41 1.95} Y {2.925 2.4}}
    sg13g2_nor2b_2  {A {2.6 1.73} B_N {0.485 0.69} Y {1.96 2.38}}
    sg13g2_nor2_1   {A {0.515 1.685} B {1.4125 1.685} Y {1.41 2.7}}
    sg13g2_inv_1    {A {0.4675 1.685} Y {0.97 2.7}}
    sg13g2_inv_2    {A {0.445 1.685} Y {1.23 1.685}}
}
set row {
    xand7 sg13g2_nand3_1  2.40 {A code10 B code9 C code8 Y all7b}
    xbg1  sg13g2_nor4_2   5.76 {A divd B code10 C code9 D code8 Y bp_g1}
    xbg2  sg13g2_nor3_2   4.32 {A divd B code10 C code9 Y bp_g2}
    xbg3  sg13g2_a221oi_1 3.84 {A1 code9 A2 code8 B1 code10 B2 vdd C1 divd Y bp_g3}
    xbg4  sg13g2_nor2_2   2.88 {A divd B code10 Y bp_g4}
    xbg5  sg13g2_a221oi_1 3.84 {A1 code10 A2 code9 B1 code10 B2 code8 C1 divd Y bp_g5}
    xbg6  sg13g2_a21oi_2  3.84 {A1 code10 A2 code9 B1 divd Y bp_g6}
    xbg7  sg13g2_nor2b_2  3.36 {A divd B_N all7b Y bp_g7}
    xbu7  sg13g2_nor2_1   1.92 {A divd B code7 Y bp_u7}
    xbb6  sg13g2_nor2_1   1.92 {A divd B code6 Y bp_b6}
    xbb5  sg13g2_nor2_1   1.92 {A divd B code5 Y bp_b5}
    xbb4  sg13g2_nor2_1   1.92 {A divd B code4 Y bp_b4}
    xbb3  sg13g2_nor2_1   1.92 {A divd B code3 Y bp_b3}
    xbb2  sg13g2_nor2_1   1.92 {A divd B code2 Y bp_b2}
    xbb1  sg13g2_nor2_1   1.92 {A divd B code1 Y bp_b1}
    xbb0  sg13g2_nor2_1   1.92 {A divd B code0 Y bp_b0}
    xdel  sg13g2_buf_4    3.84 {A div X divd}
    xinv1 sg13g2_inv_1    1.44 {A sense Y senseb}
    xinv2 sg13g2_inv_2    1.92 {A senseb Y fb}
}
set x 2.0
set local {}
foreach {name cell width nets} $row {
    # the comparator's inverters stand apart, with the vdd link between them and the plate
    # drivers, so that no plate's output runs beside sense
    if {$name eq "xinv1"} { set x [expr {$x + 1.86}] }
    stdcell $name $cell $x 0
    foreach {pin net} $nets {
        lassign [dict get $pins $cell $pin] px py
        set px [expr {$x + $px}]
        rect metal1 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
        rect via1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
        rect metal2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
        if {$net eq "vdd"} {
            wire metal2 0.2 $px $py $px 3.78
            via 1 $px 3.78
        } elseif {$net in {sense senseb fb}} {
            dict set local $net$pin [list $px $py]
        } else {
            set ty [dict get $tracks $net]
            wire metal2 0.2 $px $py $px $ty
            rect via2 [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]
            tap $net $px
        }
    }
    set x [expr {$x + $width}]
}
set row_end $x

# Comparator inverters: senseb joins them on metal2 above their inputs, fb runs down to its port
lassign [dict get $local sensebY] ax ay
lassign [dict get $local sensebA] bx by
wire metal2 0.2 $ax $ay $ax 2.35
wire metal2 0.2 $ax 2.35 $bx 2.35
wire metal2 0.2 $bx 2.35 $bx $by
lassign [dict get $local fbY] fx fy
wire metal2 0.2 $fx $fy $fx -7.6
port_label fb metal2 $fx -7.5

# Thermometer array
# Fifteen units of code10 to code7 sit in the inner four by four, each group of two at
# points mirrored through the centre, so a gradient moves every group's centroid alike.
# The sixteenth inner place and the ring around are dummies, which also serve as part of
# the fixed load: their top plates are the ramp and their bottom plates vss.
set inner {
    {bp_g4 bp_g3 bp_g2 bp_g1}
    {dummy bp_g7 bp_g6 bp_g5}
    {bp_g5 bp_g6 bp_g7 bp_u7}
    {bp_g1 bp_g2 bp_g3 bp_g4}
}
set lanes {-0.63 -0.21 0.21 0.63}
set dummy_count 0
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        set net dummy
        if {$r >= 1 && $r <= 4 && $c >= 1 && $c <= 4} {
            set net [lindex $inner $r-1 $c-1]
        }
        if {$net eq "dummy"} {
            mim XCD[incr dummy_count] $x $y $unit
            continue
        }
        mim XC_${net}_$r$c $x $y $unit

        # a metal4 lane of its own under the column takes the plate down to its track
        set lx [expr {$x + [lindex $lanes $r-1]}]
        set ty [dict get $tracks $net]
        rect via4 [expr {$lx - 0.1}] [expr {$y - 0.1}] [expr {$lx + 0.1}] [expr {$y + 0.1}]
        wire metal4 0.2 $lx $y $lx $ty
        rect via3 [expr {$lx - 0.1}] [expr {$ty - 0.1}] [expr {$lx + 0.1}] [expr {$ty + 0.1}]
        tap $net $lx
    }
}

# Dummy plates joined into one vss ring on metal5, with the inner dummy tied to it
set ring {}
for {set c 0} {$c < 6} {incr c} { lappend ring [list 0 $c] }
for {set r 1} {$r < 6} {incr r} { lappend ring [list $r 5] }
for {set c 4} {$c >= 0} {incr c -1} { lappend ring [list 5 $c] }
for {set r 4} {$r >= 1} {incr r -1} { lappend ring [list $r 0] }
lappend ring [list 0 0]
foreach a [lrange $ring 0 end-1] b [lrange $ring 1 end] {
    lassign $a r1 c1
    lassign $b r2 c2
    rect metal5 [expr {min([column_x $c1], [column_x $c2]) - 1.0}] [expr {min([row_y $r1], [row_y $r2]) - 1.0}] \
                [expr {max([column_x $c1], [column_x $c2]) + 1.0}] [expr {max([row_y $r1], [row_y $r2]) + 1.0}]
}
rect metal5 [column_x 0] [expr {[row_y 2] - 1.0}] [column_x 1] [expr {[row_y 2] + 1.0}]

# Ring to the vss track
set ring_drop [column_x 0]
rect via4 [expr {$ring_drop - 0.1}] [expr {[row_y 0] - 0.1}] [expr {$ring_drop + 0.1}] [expr {[row_y 0] + 0.1}]
wire metal4 0.2 $ring_drop [row_y 0] $ring_drop [dict get $tracks vss]
rect via3 [expr {$ring_drop - 0.1}] [expr {[dict get $tracks vss] - 0.1}] [expr {$ring_drop + 0.1}] [expr {[dict get $tracks vss] + 0.1}]
tap vss $ring_drop

# Ramp on TopMetal1 over the whole array and the fixed load
# The sheet reaches 0.6 um past the outer MIMs on the left and top, so that no edge of it
# faces a MIM's edge closer than the kit allows. At the bottom it stops inside the first row,
# and a vss sheet of metal5 over the plate tracks keeps them out of its sight: each binary
# plate's own coupling to the ramp is a few tens of aF, so a stray one of the same size
# would double the weight of the least bits.
set sheet_left [expr {[column_x 0] - $unit / 2.0 - 0.6}]
set sheet_bottom [expr {[row_y 0] - $unit / 2.0 + 0.1}]
set sheet_top [expr {[row_y 5] + $unit / 2.0 + 0.6}]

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
# under the landing.
set bits {
    b6 {15.265 1.455 {} {}}
    b5 {18.565 1.475 1.69 {}}
    b4 {21.865 1.275 1.275 1.245}
    b3 {25.285 1.15 1.15 2.32}
    b2 {29.97 1.15 1.15 4.05}
    b1 {36.54 1.15 1.15 6.09}
    b0 {46.085 1.15 1.15 10.0}
}
set s_x 18.5
set land_x 15.12
set p_x 13.0
set p_left 11.2
set g_right 10.39
set spine_x 2.1
set lane 11.45
foreach {bit spec} $bits {
    lassign $spec y ws wp wg
    set k [string index $bit 1]

    # s: top plate to the ramp sheet on TopMetal1
    if {$bit eq "b6"} {
        mim XC6 $s_x $y $ws
        rect via4 [expr {$s_x - 0.1}] [expr {$y - 0.1}] [expr {$s_x + 0.1}] [expr {$y + 0.1}]
        wire metal4 0.2 $s_x $y $s_x [dict get $tracks bp_b6]
        rect via3 [expr {$s_x - 0.1}] [expr {[dict get $tracks bp_b6] - 0.1}] [expr {$s_x + 0.1}] [expr {[dict get $tracks bp_b6] + 0.1}]
        tap bp_b6 $s_x
        ramp_stub $s_x $y
        continue
    }
    mim XC${k}s $s_x $y $ws
    ramp_stub $s_x $y

    # divider node: s's bottom plate out to the landing
    lassign [plate XC${k}s] sx1
    rect metal5 [expr {$land_x - 0.42}] [expr {$y - 0.5}] [expr {$sx1 + 0.05}] [expr {$y + 0.5}]
    via 5 $land_x $y

    # p: plate widened to the left for its own metal4 lane
    mim XC${k}p $p_x $y $wp
    lassign [plate XC${k}p] px1 py1 px2 py2
    rect metal5 $p_left $py1 $px1 $py2
    rect via4 [expr {$lane - 0.1}] [expr {$y - 0.1}] [expr {$lane + 0.1}] [expr {$y + 0.1}]
    set ty [dict get $tracks bp_b$k]
    wire metal4 0.2 $lane $y $lane $ty
    rect via3 [expr {$lane - 0.1}] [expr {$ty - 0.1}] [expr {$lane + 0.1}] [expr {$ty + 0.1}]
    tap bp_b$k $lane
    set lane [expr {$lane + 0.42}]

    # g: plate joined to the vss spine on metal5
    set mid_left [expr {$p_x - 0.82}]
    if {$wg ne ""} {
        set g_x [expr {$g_right - $wg / 2.0}]
        mim XC${k}g $g_x $y $wg
        lassign [plate XC${k}g] gx1
        rect metal5 [expr {$spine_x - 0.3}] [expr {$y - 0.5}] [expr {$gx1 + 0.05}] [expr {$y + 0.5}]
        set mid_left [expr {$g_x - 0.82}]
    }
    rect metal6 $mid_left [expr {$y - 0.82}] [expr {$land_x + 0.82}] [expr {$y + 0.82}]

    # keeper: drain down to the landing, source to the vdd tap on the right, gate to div
    device XK$k sg13_lv_pmos 15.6 [expr {$y + 0.1}] w 0.15 l 0.13 nf 1 guard 0 topc 1 botc 1 viagate 0 viasrc 0
    dict set keepers $k $y
}

# vss spine of the g plates, down to the vss track
set g_rows [lmap {bit spec} $bits {expr {[lindex $spec 3] eq "" ? [continue] : [lindex $spec 0]}}]
rect metal5 [expr {$spine_x - 0.3}] [expr {[tcl::mathfunc::min {*}$g_rows] - 0.5}] [expr {$spine_x + 0.3}] [expr {[tcl::mathfunc::max {*}$g_rows] + 0.5}]
set y0 [tcl::mathfunc::min {*}$g_rows]
rect via4 [expr {$spine_x - 0.1}] [expr {$y0 - 0.1}] [expr {$spine_x + 0.1}] [expr {$y0 + 0.1}]
wire metal4 0.2 $spine_x $y0 $spine_x [dict get $tracks vss]
rect via3 [expr {$spine_x - 0.1}] [expr {[dict get $tracks vss] - 0.1}] [expr {$spine_x + 0.1}] [expr {[dict get $tracks vss] + 0.1}]
tap vss $spine_x

# ramp spine up to the top bit
rect metal6 $sheet_left $sheet_top [expr {$sheet_left + 1.64}] [expr {[lindex [dict get $bits b0] 0] + 0.82}]

# Fixed load and the comparator's filter capacitor
# Both bottom plates are vss and join the array's dummy ring on metal5.
set load_size 14.86
set load_x [expr {42.0 + $load_size / 2.0}]
set load_y [expr {14.2 + $load_size / 2.0}]
mim XCF $load_x $load_y $load_size
set filter_x 69.0
set filter_y 24.2
mim XCS $filter_x $filter_y 20.0
rect metal5 57.0 13.6 59.0 15.6
rect metal5 $sheet_left 4.5 55.0 [expr {[row_y 0] - $unit / 2.0 - 0.6}]
rect metal5 11.0 4.5 $sheet_left 13.6
set sheet_right [expr {$load_x + $load_size / 2.0 + 0.6}]
rect metal6 $sheet_left $sheet_bottom $sheet_right $sheet_top

# Analog core
# The ramp devices sit next to the ramp's way down from TopMetal1, the bias mirror at the
# far end, away from the plate drivers.
set core_y 1.0
device XMP sg13_lv_pmos 58.0 $core_y w 4 l 0.13 nf 4 guard 1 conn_gates 1 topc 1 botc 1
device XSP sg13_lv_pmos 62.8 $core_y w 4 l 0.2 nf 2 guard 1 conn_gates 1 topc 1 botc 1
device XMT sg13_lv_nmos 67.0 $core_y w 3 l 0.35 nf 4 guard 1 conn_gates 1 topc 1 botc 1
device XMD sg13_lv_nmos 72.6 $core_y w 3 l 0.35 nf 2 guard 1 conn_gates 1 topc 1 botc 1
device XSN sg13_lv_nmos 76.8 $core_y w 2 l 0.5 nf 1 guard 1 topc 1 botc 1 viasrc 70 viadrn 70
device XMB sg13_lv_nmos 81.0 $core_y w 1.4 l 0.35 nf 8 guard 1 conn_gates 1 topc 1 botc 1
device XMS sg13_lv_nmos 90.9 $core_y w 1.4 l 0.35 nf 14 guard 1 conn_gates 1 topc 1 botc 1
device XRS sg13_lv_nmos 104.5 $core_y w 1.0 l 7.0 nf 1 guard 1 topc 1 botc 1

# The cascode's bias sits in a second row above the core's tracks, its NMOS under the
# filter capacitor, whose vss plate takes their guard rings
set upper_y 14.6
set x 58.6
foreach {name kind params} {
    XMF sg13_lv_nmos {w 8 l 8 nf 1 guard 1 topc 1 botc 1}
    XMC sg13_lv_nmos {w 1.4 l 2 nf 1 guard 1 topc 1 botc 1 viasrc 70 viadrn 70}
    XMV sg13_lv_nmos {w 1 l 0.35 nf 1 guard 1 topc 1 botc 1}
    XMW sg13_lv_nmos {w 1 l 0.35 nf 1 guard 1 topc 1 botc 1}
    XPD sg13_lv_pmos {w 2.5 l 1 nf 4 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70}
    XPS sg13_lv_pmos {w 2.5 l 1 nf 4 guard 1 conn_gates 1 topc 1 botc 1 viasrc 70 viadrn 70}
} {
    device $name $kind $x $upper_y {*}$params
    select cell $name
    set x [expr {[lindex [box values] 2] + 1.4}]
}

# Write the generated cells, so that their contacts can be read back
writeall force

# Analog core wiring
# Each device's even and odd columns are joined by metal3 bars inside it. Metal4 risers and
# metal2 gate risers take them up to the core's metal3 tracks above the devices.
set core {ramp 7.6 sense 8.1 tail 8.6 vdd 9.1 ibias 9.6 sbias 10.1 share 10.6 cascode 11.1 stack 11.6}
foreach {net y} $core { dict set tracks $net $y }

proc riser {layer net x y} {
    set ty [dict get $::tracks $net]
    if {$layer eq "metal4"} {
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        wire metal4 0.2 $x $y $x $ty
        rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    } else {
        wire metal2 0.2 $x $y $x $ty
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
    tap $net $x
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

# Tie a metal3 bar at height y to the guard ring's right side
proc to_ring {name y x_from} {
    lassign [ring_side $name right] x1 y1 x2 y2
    set x [expr {$x2 + 0.18}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack 1 3 $x $y
    rect metal3 $x_from [expr {$y - 0.1}] $x [expr {$y + 0.1}]
}

# Tie an NMOS guard ring down to the vss rail
proc ring_to_rail {name} {
    lassign [ring_side $name bottom] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] [expr {$y1 + 0.1}]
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

# Tie an NMOS guard ring up to the vss plate of the capacitor above it, from just outside the
# top of its left side, clear of the bars and the gate. The vias keep clear of the ring's
# contacts, which a via painted over them would replace.
proc ring_to_plate {name} {
    lassign [ring_side $name left] x1 y1 x2 y2
    set x [expr {$x1 - 0.18}]
    set y $y2
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack 1 5 $x $y
}

# device, even columns' net, odd columns' net, gate net, ring net
set core_devices {
    XMP ramp  vdd  div   vdd
    XSP sense vdd  ramp  vdd
    XMT ramp  tail cascode vss
    XMD vdd   tail sense vss
    XSN sense vss  sbias vss
    XMB ibias vss  ibias vss
    XMS tail  vss  ibias vss
    XRS ibias sbias vdd  vss
    XMF vss   vss  cascode vss
    XMC share vss  ibias vss
    XMV cascode stack cascode vss
    XMW stack vss  stack vss
    XPD share vdd  share vdd
    XPS cascode vdd share vdd
}
foreach {name even odd gate ring} $core_devices {
    set cols [columns $name]
    set lo [expr {[lindex $cols 0 1] + 0.25}]
    set hi [expr {[lindex $cols 0 2] - 0.25}]
    if {$hi - $lo < 0.5} {
        # a short single-finger device takes both bars at its contacts' height
        if {[llength $cols] != 2} { error "$name: short columns need a single finger" }
        set lo [expr {([lindex $cols 0 1] + [lindex $cols 0 2]) / 2.0}]
        set hi $lo
    }
    set upper [expr {[lindex $cols 0 1] > $upper_y}]
    lassign [strap $name 0 $hi] ex1 ex2
    set odd_bar [strap $name 1 $lo]
    lassign $odd_bar ox1 ox2
    if {$even eq "vss"} {
        # to the ring's left side, and through it up to the plate when the device is under one
        set x [expr {[lindex [ring_side $name left] 0] - 0.18}]
        rect metal1 [expr {$x - 0.2}] [expr {$hi - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
        stack 1 [expr {$upper ? 5 : 3}] $x $hi
        rect metal3 $x [expr {$hi - 0.1}] $ex1 [expr {$hi + 0.1}]
    } else {
        riser metal4 $even $ex1 $hi
    }
    if {$odd eq "vss"} {
        to_ring $name $lo $ox2
    } else {
        riser metal4 $odd $ox2 $lo
        if {$odd eq $ring} { to_ring $name $lo $ox2 }
    }
    if {$ring eq "vss"} {
        if {!$upper} {
            ring_to_rail $name
        } elseif {$even ne "vss"} {
            ring_to_plate $name
        }
    }
    lassign [gate_pad $name [expr {$upper ? "bottom" : "top"}]] gx gy
    if {$gate ne "div"} {
        set ty [dict get $tracks $gate]
        if {$upper} {
            rect metal2 [expr {$gx - 0.1}] [expr {$ty - 0.15}] [expr {$gx + 0.1}] [expr {$gy + 0.045}]
        } else {
            rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.045}] [expr {$gx + 0.1}] [expr {$ty + 0.15}]
        }
        rect via2 [expr {$gx - 0.1}] [expr {$ty - 0.1}] [expr {$gx + 0.1}] [expr {$ty + 0.1}]
        tap $gate $gx
    }
}

# div reaches XMP's gate from its track on a metal4 riser left of the core
set div_x 52.0
lassign [lindex [gate_pads XMP top] 0] gx1 gy1 gx2 gy2
set gy [expr {($gy1 + $gy2) / 2.0}]
set ty [dict get $tracks div]
rect via3 [expr {$div_x - 0.1}] [expr {$ty - 0.1}] [expr {$div_x + 0.1}] [expr {$ty + 0.1}]
wire metal4 0.2 $div_x $ty $div_x $gy
via 3 $div_x $gy
wire metal3 0.2 $div_x $gy [expr {($gx1 + $gx2) / 2.0}] $gy
rect via2 [expr {($gx1 + $gx2) / 2.0 - 0.1}] [expr {$gy - 0.1}] [expr {($gx1 + $gx2) / 2.0 + 0.1}] [expr {$gy + 0.1}]
tap div $div_x

# Ramp and sbias down from TopMetal1 beside their caps
foreach {net x top} [list ramp 56.0 $sheet_bottom sbias 61.0 14.6] {
    rect metal6 [expr {$x - 0.82}] 12.08 [expr {$x + 0.82}] $top
    via 5 $x 12.9
    via 4 $x 12.9
    set ty [dict get $tracks $net]
    wire metal4 0.2 $x 12.9 $x $ty
    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    tap $net $x
}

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
    rect via1 [expr {$spine_div - 0.1}] [expr {$vy - 0.1}] [expr {$spine_div + 0.1}] [expr {$vy + 0.1}]
    set spine_top [expr {max($spine_top, $vy)}]
}

# div on to the keepers' spine: along its own track between the cell row and the shield, and
# up a metal4 riser across the plate tracks. A first run on metal3 beside bp_b0's track
# coupled 4.4 fF between them, which moved bit 0.
set spine_bottom 13.0
set ty [dict get $tracks div]
rect via3 [expr {$spine_div - 0.1}] [expr {$ty - 0.1}] [expr {$spine_div + 0.1}] [expr {$ty + 0.1}]
wire metal4 0.2 $spine_div $ty $spine_div $spine_bottom
via 3 $spine_div $spine_bottom
rect via2 [expr {$spine_div - 0.1}] [expr {$spine_bottom - 0.1}] [expr {$spine_div + 0.1}] [expr {$spine_bottom + 0.1}]
wire metal2 0.2 $spine_div $spine_bottom $spine_div $spine_top
tap div $spine_div

set k_rows [dict values $keepers]
set k_low [expr {[tcl::mathfunc::min {*}$k_rows] - 0.2}]
set k_high [expr {[tcl::mathfunc::max {*}$k_rows] + 1.6}]
rect nwell 15.2 $k_low 18.4 $k_high
rect nsubdiff $tap_x1 [expr {$k_low + 0.4}] $tap_x2 [expr {$k_high - 0.4}]
rect nsubdiffcont [expr {$tap_x1 + 0.07}] [expr {$k_low + 0.47}] [expr {$tap_x2 - 0.07}] [expr {$k_high - 0.47}]
rect metal1 [expr {$tap_x1 - 0.03}] 3.56 [expr {$tap_x2 + 0.07}] [expr {$k_high - 0.4}]

# Supply rails along the cell row, and the links of the vss and vdd tracks to them
rect metal1 0.5 -0.22 110.1 0.22
rect metal1 0.5 3.56 57.0 4.0
set vss_link 1.0
wire metal2 0.2 $vss_link [dict get $tracks shield] $vss_link [dict get $tracks vss]
via 1 $vss_link 0.0
rect via2 [expr {$vss_link - 0.1}] [expr {[dict get $tracks vss] - 0.1}] [expr {$vss_link + 0.1}] [expr {[dict get $tracks vss] + 0.1}]
tap vss $vss_link

# A vss track between div and the other input tracks. The buffer that takes div stands at
# the end of the row, beside XMP, so div's own wire is a few um long: on the counter's
# dynamic output every fF of it counts.
set y [dict get $tracks shield]
rect via2 [expr {$vss_link - 0.1}] [expr {$y - 0.1}] [expr {$vss_link + 0.1}] [expr {$y + 0.1}]
rect metal3 [expr {$vss_link - 0.2}] [expr {$y - 0.1}] [expr {$div_x + 0.2}] [expr {$y + 0.1}]
set vdd_link 52.5
wire metal2 0.2 $vdd_link 3.78 $vdd_link [dict get $tracks vdd]
via 1 $vdd_link 3.78
rect via2 [expr {$vdd_link - 0.1}] [expr {[dict get $tracks vdd] - 0.1}] [expr {$vdd_link + 0.1}] [expr {[dict get $tracks vdd] + 0.1}]
tap vdd $vdd_link

# sense from the core down to the first inverter
lassign [dict get $local senseA] sx sy
wire metal2 0.2 $sx $sy $sx [dict get $tracks sense]
rect via2 [expr {$sx - 0.1}] [expr {[dict get $tracks sense] - 0.1}] [expr {$sx + 0.1}] [expr {[dict get $tracks sense] + 0.1}]
tap sense $sx

# Tracks, each from its first tap to its last
dict for {net xs} $taps {
    set y [dict get $tracks $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in {code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0}} { set x1 0.3 }
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.1}] [expr {$x2 + 0.2}] [expr {$y + 0.1}]
}

# Names of the inner nets on their tracks
dict for {net xs} $taps {
    if {$net in {div code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vss vdd}} continue
    box [um [tcl::mathfunc::min {*}$xs]] [um [dict get $tracks $net]] [um [tcl::mathfunc::min {*}$xs]] [um [dict get $tracks $net]]
    label $net FreeSans 0.2um 0 0 0 c metal3
}

# Ports
foreach net {code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0} {
    port_label $net metal3 0.3 [dict get $tracks $net]
}
port_label div metal3 [tcl::mathfunc::min {*}[dict get $taps div]] [dict get $tracks div]
port_label ibias metal3 [tcl::mathfunc::max {*}[dict get $taps ibias]] [dict get $tracks ibias]
port_label vdd metal1 1.0 3.78
port_label vss metal1 1.0 0.0

# Write the layout
select top cell

save dtc
gds write dtc.gds
quit -noprompt
