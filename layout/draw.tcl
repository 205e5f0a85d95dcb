# drawing helpers shared by every group script, all in microns on the 5 nm grid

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

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# a square cut with its landing metal on both sides
proc via {level x y} {
    lassign [dict get {1 {via1 0.13 metal1 0.16 metal2 0.16} 2 {via2 0.14 metal2 0.2 metal3 0.2}
        3 {via3 0.16 metal3 0.2 metal4 0.2}} $level] cut half below below_half above above_half
    rect $below [expr {$x - $below_half}] [expr {$y - $below_half}] [expr {$x + $below_half}] [expr {$y + $below_half}]
    rect $above [expr {$x - $above_half}] [expr {$y - $above_half}] [expr {$x + $above_half}] [expr {$y + $above_half}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to metal1 contact
proc mcon {x y} {
    rect locali [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# a net's label on a shape already drawn; ports are made only in the top cell
proc tag {args} {
    if {[llength $args] < 6} {
        return [uplevel 1 [list ::magic::tag {*}$args]]
    }
    lassign $args net layer x0 y0 x1 y1 port
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    if {$port eq "1"} {
        port make
    }
}

# substrate (ptap) or n-well (ntap) tap strip with its metal1
proc tap {kind x0 y0 x1 y1} {
    set diff [dict get {p psubdiff n nsubdiff} $kind]
    set cont [dict get {p psubdiffcont n nsubdiffcont} $kind]
    rect $diff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    set xc0 [expr {$x0 + 0.2}]
    set xc1 [expr {$x1 - 0.2}]
    set yc0 [expr {($y0 + $y1) / 2.0 - 0.085}]
    set yc1 [expr {($y0 + $y1) / 2.0 + 0.085}]
    if {$y1 - $y0 > $x1 - $x0} {
        set xc0 [expr {($x0 + $x1) / 2.0 - 0.085}]
        set xc1 [expr {($x0 + $x1) / 2.0 + 0.085}]
        set yc0 [expr {$y0 + 0.2}]
        set yc1 [expr {$y1 - 0.2}]
    }
    rect $cont $xc0 $yc0 $xc1 $yc1
    rect mcon $xc0 $yc0 $xc1 $yc1
}

# One kit mos from its generator, without a guard ring, with its lower left corner at (x, y). Returns where its
# terminals are: the metal1 strips of source and drain (strips, from the left, alternately source and drain),
# their vertical extent, the gate bars (gate_low, gate_high: y ranges of the bottom and top bar, x range gate_x),
# the gate centre of each finger (centres) and the footprint.
proc mos {name model w l x y args} {
    set nf 1
    if {[dict exists $args nf]} {
        set nf [dict get $args nf]
    }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l m 1 guard 0 {*}[dict merge [dict create nf $nf] $args]
    set pitch [expr {$l + 0.29}]
    if {[string match p* $model]} {
        lassign {0.325 0.5 0.065 0.49 0.65 1.0 0.47} strip diff_low bar_low bar_x margin extra gate_x
    } else {
        lassign {0.145 0.44 0.05 0.31 0.29 0.88 0.29} strip diff_low bar_low bar_x margin extra gate_x
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [snap [expr {$x + $strip + $k * $pitch}]]
    }
    set centres {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend centres [list [expr {$x + $gate_x + $k * $pitch + $l / 2.0}] [expr {$y + $diff_low + $w / 2.0}]]
    }
    set bar_high [expr {$w + 2 * $diff_low - $bar_low - 0.23}]
    return [dict create x $x y $y width [expr {$nf * $pitch + $margin}] height [expr {$w + $extra}] \
        strips $strips diff [list [expr {$y + $diff_low}] [expr {$y + $diff_low + $w}]] \
        gate_low [list [expr {$y + $bar_low}] [expr {$y + $bar_low + 0.23}]] \
        gate_high [list [expr {$y + $bar_high}] [expr {$y + $bar_high + 0.23}]] \
        gate_x [list [expr {$x + $bar_x}] [expr {$x + $nf * $pitch + $bar_x - 0.33}]] centres $centres]
}

# a vertical metal2 pin stub that ends on the cell's edge at (x, edge), labelled there, recorded for the level above
proc edge_pin {cell net x from edge} {
    rect metal2 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $edge
    if {$edge > $from} {
        tag $net metal2 [expr {$x - 0.2}] [expr {$edge - 0.4}] [expr {$x + 0.2}] $edge
    } else {
        tag $net metal2 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] [expr {$edge + 0.4}]
    }
    lappend ::wardref_pins($cell) [list $net [snap $x] [snap $edge]]
}
