# start-up and range switch: name type w l drain gate source body, from the left; the MODE buffer ends the row at
# the cell's right edge, where MODE enters, so that its gate wire stays short
set ::wardref_control_devices {
    MK1 nfet_01v8 1 1 PG K VSS VSS
    MK2 nfet_01v8 1 1 PC K VSS VSS
    MR nfet_01v8 4 1 K NG VSS VSS
    MSH nfet_01v8 2 0.15 RS ACT RT VSS
    MN2 nfet_01v8 0.5 0.15 ACT ACTB VSS VSS
    MP2 pfet_01v8 1 0.15 ACT ACTB VDD VDD
    MN1 nfet_01v8 0.5 0.15 ACTB MODE VSS VSS
    MP1 pfet_01v8 1 0.15 ACTB MODE VDD VDD
}

# local tracks from the bottom up: VDD and VSS shield the start-up nets from the switched ones
set ::wardref_control_tracks {K VSS PG PC NG RS RT VSS ACT ACTB VDD MODE}

# the instance's bounding box in microns
proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# One mos with its guard ring, every terminal brought up as a metal2 stub: source and drain from their contact
# columns (pushed apart above the device where the gate is short), gate by its top contact drawn out to the right,
# body by the ring's bottom side drawn out to the left. Returns the right end and the stubs.
proc small_mos {name type w l drain gate source body x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 viagb 100
    lassign [bounds $name] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    if {[string match p* $type]} {
        set gate_low [expr {$w / 2.0 + 0.205}]
        set ring_low [expr {-$w / 2.0 - 0.945}]
    } else {
        set gate_low [expr {$w / 2.0 + 0.16}]
        set ring_low [expr {-$w / 2.0 - 0.9}]
    }
    set column [expr {$l / 2.0 + 0.145}]
    set side [expr {$l / 2.0 + 1.19}]
    set jog [expr {max(0.0, 0.5 - $l / 2.0)}]
    set top [expr {$cy + $w / 2.0}]
    set stubs {}

    foreach net [list $source $drain] sign {-1 1} {
        set xc [expr {$cx + $sign * $column}]
        set xs [expr {$xc + $sign * $jog}]
        rect via1 [expr {$xc - 0.13}] [expr {$top - 0.36}] [expr {$xc + 0.13}] [expr {$top - 0.04}]
        set y_jog [expr {$cy + $w / 2.0 + 0.9}]
        rect metal2 [expr {$xc - 0.13}] [expr {$top - 0.36}] [expr {$xc + 0.13}] [expr {$y_jog + 0.26}]
        rect metal2 [expr {min($xc, $xs) - 0.13}] $y_jog [expr {max($xc, $xs) + 0.13}] [expr {$y_jog + 0.26}]
        lappend stubs [list $net $xs $y_jog]
    }

    set xg [expr {$cx + $side}]
    rect metal1 $cx [expr {$cy + $gate_low}] [expr {$xg + 0.16}] [expr {$cy + $gate_low + 0.23}]

    # the unused bottom gate contact of a short gate is under metal1's minimum area
    rect metal1 [expr {$cx - 0.2}] [expr {$cy - $gate_low - 0.23}] [expr {$cx + 0.2}] [expr {$cy - $gate_low}]
    rect via1 [expr {$xg - 0.13}] [expr {$cy + $gate_low - 0.045}] [expr {$xg + 0.13}] [expr {$cy + $gate_low + 0.275}]
    lappend stubs [list $gate $xg [expr {$cy + $gate_low - 0.045}]]

    set xb [expr {$cx - $side}]
    rect metal1 [expr {$xb - 0.16}] [expr {$cy + $ring_low}] [expr {$cx}] [expr {$cy + $ring_low + 0.23}]
    rect via1 [expr {$xb - 0.13}] [expr {$cy + $ring_low - 0.045}] [expr {$xb + 0.13}] [expr {$cy + $ring_low + 0.275}]
    lappend stubs [list $body $xb [expr {$cy + $ring_low - 0.045}]]
    return [list [expr {$x1 + 0.16}] $stubs]
}

proc wardref_draw_control {} {
    load wardref_control
    set cell wardref_control
    set ::wardref_pins($cell) {}

    # device row
    set stubs {}
    set x 1.5
    foreach {name type w l drain gate source body} $::wardref_control_devices {
        lassign [small_mos $name $type $w $l $drain $gate $source $body $x 1.0] right found
        lappend stubs {*}$found
        set x [expr {$right + 1.6 + 1.2}]
    }
    set width [expr {$x - 1.0}]

    # tracks over the span of their stubs; MODE runs on to the right edge
    set span {}
    foreach stub $stubs {
        lassign $stub net stub_x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $stub_x)}] [expr {max($high, $stub_x)}]]
        } else {
            dict set span $net [list $stub_x $stub_x]
        }
    }
    set y 8.5
    set track_y {}
    set shield 0
    foreach net $::wardref_control_tracks {
        if {$net eq "VSS"} {
            set low 0.5
            set high [expr {$width - 0.5}]
        } else {
            lassign [dict get $span $net] low high
            set low [expr {$low - 0.4}]
            set high [expr {$high + 0.4}]
        }
        if {$net eq "MODE"} {
            set high $width
        }
        rect metal3 $low $y $high [expr {$y + 0.4}]
        dict lappend track_y $net [expr {$y + 0.2}]
        set y [expr {$y + 1.0}]
    }
    set height [expr {$y + 1.0}]

    # stubs up to their tracks, the bottom track of a net where it has two
    foreach stub $stubs {
        lassign $stub net stub_x stub_y
        set ty [lindex [dict get $track_y $net] 0]
        if {$stub_y < $ty} {
            rect metal2 [expr {$stub_x - 0.13}] $stub_y [expr {$stub_x + 0.13}] [expr {$ty + 0.2}]
        }
        via 2 $stub_x $ty
    }
    dict for {net ys} $track_y {
        tag $net metal3 [expr {[lindex [dict get $span $net] 0] - 0.3}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {[lindex [dict get $span $net] 0] + 0.1}] [expr {[lindex $ys 0] + 0.2}]
    }

    # every net but MODE leaves by a pin on the top edge, right above its rightmost stub, so that no other net's
    # stub stands in its way
    foreach net {K PG PC NG RS RT ACT ACTB VDD VSS} {
        set ty [lindex [dict get $track_y $net] 0]
        set px [lindex [dict get $span $net] 1]
        foreach level [dict get $track_y $net] {
            via 2 $px $level
        }
        edge_pin $cell $net $px $ty $height
    }
    set ::wardref_size($cell) [list $width $height]
    set ::wardref_mode_y [lindex [dict get $track_y MODE] 0]
}
