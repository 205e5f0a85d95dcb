# all in microns on the 5 nm grid

# a group cell, opened with no pins yet
proc open_cell {cell} {
    load $cell
    set ::wardref_pins($cell) {}
    return $cell
}

# Magic has snap and tag commands of its own, which the kit's generators call, so both procs pass Magic's forms on
proc snap {args} {
    if {[llength $args] == 1 && [string is double -strict [lindex $args 0]]} {
        return [expr {round([lindex $args 0] * 200.0) / 200.0}]
    }
    return [uplevel 1 [list ::magic::snap {*}$args]]
}

proc um {value} {
    return [format "%.3fum" [snap $value]]
}

# a net's label on a shape already drawn; ports are made only in the top cell
proc tag {args} {
    if {[llength $args] < 6} {return [uplevel 1 [list ::magic::tag {*}$args]]}
    lassign $args net layer x0 y0 x1 y1 port
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    if {$port eq "1"} {port make}
}

# a rectangle, labelled with its net if one is given
proc rect {layer x0 y0 x1 y1 {net ""}} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
    if {$net ne ""} {label $net c $layer}
}

proc patch {layer x y half_x {half_y ""} {net ""}} {
    set half_y [expr {$half_y eq "" ? $half_x : $half_y}]
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}] $net
}

# a vertical wire at x, and a horizontal one at y that ends reach beyond its outermost points to cover their vias
proc riser {x y0 y1 {width 0.23} {layer metal1} {net ""}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1 $net
}

proc track {y xs {width 0.3} {layer metal2} {net ""} {reach 0.16}} {
    rect $layer [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {$y - $width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $reach}] [expr {$y + $width / 2.0}] $net
}

proc steps {start step count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {lappend values [expr {$start + $i * $step}]}
    return $values
}

# a source or drain strip from its diffusion on to a via at y
proc strip_to {x diff y} {
    lassign $diff y0 y1
    riser $x [expr {min($y0, $y - 0.16)}] [expr {max($y1, $y + 0.16)}]
}

# a square cut with its landing metal on both sides
proc via {level x y} {
    lassign [dict get {1 {via1 0.13 metal1 0.16 metal2 0.16} 2 {via2 0.14 metal2 0.2 metal3 0.2}
        3 {via3 0.16 metal3 0.2 metal4 0.2}} $level] cut half below below_half above above_half
    patch $below $x $y $below_half
    patch $above $x $y $above_half
    patch $cut $x $y $half
}

proc mcon {x y} {
    patch locali $x $y 0.17
    patch metal1 $x $y 0.17
    patch mcon $x $y 0.085
}

# substrate (ptap) or n-well (ntap) tap strip with its metal1
proc tap {kind x0 y0 x1 y1} {
    foreach layer [list [dict get {p psubdiff n nsubdiff} $kind] locali metal1] {rect $layer $x0 $y0 $x1 $y1}
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    set cut [list [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]]
    if {$y1 - $y0 > $x1 - $x0} {
        set cut [list [expr {$xc - 0.085}] [expr {$y0 + 0.2}] [expr {$xc + 0.085}] [expr {$y1 - 0.2}]]
    }
    foreach layer [list [dict get {p psubdiffcont n nsubdiffcont} $kind] mcon] {rect $layer {*}$cut}
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# One kit mos from its generator, without a guard ring, with its lower left corner at (x, y). Returns its height,
# the metal1 strips of source and drain (alternately, from the left), the diffusion's y range, the gate bars
# (gate_low, gate_high, over gate_x) and the gate centre of each finger.
proc mos {name model w l x y args} {
    set nf [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l m 1 guard 0 {*}[dict merge [dict create nf $nf] $args]
    set pitch [expr {$l + 0.29}]
    if {[string match p* $model]} {
        lassign {0.325 0.5 0.065 0.49 1.0 0.47} strip diff_low bar_low bar_x extra gate_x
    } else {
        lassign {0.145 0.44 0.05 0.31 0.88 0.29} strip diff_low bar_low bar_x extra gate_x
    }
    set strips [lmap k [steps 0 1 [expr {$nf + 1}]] {snap [expr {$x + $strip + $k * $pitch}]}]
    set centres [lmap k [steps 0 1 $nf] {
        list [expr {$x + $gate_x + $k * $pitch + $l / 2.0}] [expr {$y + $diff_low + $w / 2.0}]
    }]
    set bar_high [expr {$w + 2 * $diff_low - $bar_low - 0.23}]
    return [dict create height [expr {$w + $extra}] strips $strips \
        diff [list [expr {$y + $diff_low}] [expr {$y + $diff_low + $w}]] \
        gate_low [list [expr {$y + $bar_low}] [expr {$y + $bar_low + 0.23}]] \
        gate_high [list [expr {$y + $bar_high}] [expr {$y + $bar_high + 0.23}]] \
        gate_x [list [expr {$x + $bar_x}] [expr {$x + $nf * $pitch + $bar_x - 0.33}]] centres $centres]
}

# A mos with its gate contact on one side only, low (below the channel) or high, and that bar as its bar. The
# generator drops the missing bottom contact's height, so a high device's diffusion, bar and centres move down.
proc mos_side {name model w l x y side args} {
    set device [mos $name $model $w $l $x $y {*}$args {*}[dict get {low {topc 0} high {botc 0}} $side]]
    dict set device bar [dict get $device gate_$side]
    lassign [bounds $name] x0 y0 x1 y1
    set shift [expr {$side eq "low" ? 0 : [dict get $device height] - ($y1 - $y0)}]
    foreach key {diff bar} {dict set device $key [lmap value [dict get $device $key] {expr {$value - $shift}}]}
    dict set device centres [lmap centre [dict get $device centres] {
        list [lindex $centre 0] [expr {[lindex $centre 1] - $shift}]
    }]
    return $device
}

# A vertical metal2 pin stub from (x, from), on a via of the given level if any, that ends on the cell's edge,
# labelled there and recorded for the level above.
proc edge_pin {cell net x from edge {level ""}} {
    if {$level ne ""} {via $level $x $from}
    rect metal2 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $edge
    set end [expr {$edge > $from ? $edge - 0.4 : $edge + 0.4}]
    tag $net metal2 [expr {$x - 0.2}] [expr {min($edge, $end)}] [expr {$x + 0.2}] [expr {max($edge, $end)}]
    lappend ::wardref_pins($cell) [list $net [snap $x] [snap $edge]]
}
