# start-up and range switch from the left (name type w l drain gate source body), MODE entering at the right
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

# A ringed mos with each terminal on a metal2 stub, source and drain above it (pushed apart for a short gate), gate
# out to the right and body to the left. Returns its right end and the stubs.
proc small_mos {name type w l drain gate source body x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 viagb 100
    lassign [bounds $name] x0 y0 x1 y1
    lassign [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]] cx cy
    lassign [expr {[string match p* $type] ? {0.205 0.945} : {0.16 0.9}}] gate_offset ring_offset
    set gate_low [expr {$w / 2.0 + $gate_offset}]
    lassign [lmap extra {0.145 1.19} {expr {$l / 2.0 + $extra}}] column side
    set jog [expr {max(0.0, 0.5 - $l / 2.0)}]
    set top [expr {$cy + $w / 2.0}]
    set y_jog [expr {$top + 0.9}]
    set stubs {}

    foreach net [list $source $drain] sign {-1 1} {
        set xc [expr {$cx + $sign * $column}]
        set xs [expr {$xc + $sign * $jog}]
        riser $xc [expr {$top - 0.36}] [expr {$top - 0.04}] 0.26 via1
        riser $xc [expr {$top - 0.36}] [expr {$y_jog + 0.26}] 0.26 metal2
        rect metal2 [expr {min($xc, $xs) - 0.13}] $y_jog [expr {max($xc, $xs) + 0.13}] [expr {$y_jog + 0.26}]
        lappend stubs [list $net $xs $y_jog]
    }

    # the unused bottom gate contact of a short gate is under metal1's minimum area
    rect metal1 [expr {$cx - 0.2}] [expr {$cy - $gate_low - 0.23}] [expr {$cx + 0.2}] [expr {$cy - $gate_low}]
    set bars [list [expr {$cy + $gate_low}] [expr {$cy - $w / 2.0 - $ring_offset}]]
    foreach net [list $gate $body] sign {1 -1} bar $bars {
        set end [expr {$cx + $sign * $side}]
        rect metal1 $cx $bar [expr {$end + 0.16 * $sign}] [expr {$bar + 0.23}]
        riser $end [expr {$bar - 0.045}] [expr {$bar + 0.275}] 0.26 via1
        lappend stubs [list $net $end [expr {$bar - 0.045}]]
    }
    return [list [expr {$x1 + 0.16}] $stubs]
}

proc wardref_draw_control {} {
    set cell [open_cell wardref_control]

    # device row
    set stubs {}
    set x 1.5
    foreach {name type w l drain gate source body} $::wardref_control_devices {
        lassign [small_mos $name $type $w $l $drain $gate $source $body $x 1.0] right found
        lappend stubs {*}$found
        set x [expr {$right + 1.6 + 1.2}]
    }
    set width [expr {$x - 1.0}]

    # tracks over the span of their stubs, VSS across the cell and MODE on to the right edge
    set span {}
    foreach stub $stubs {dict lappend span [lindex $stub 0] [lindex $stub 1]}
    dict for {net xs} $span {dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]}
    set y 8.5
    set track_y {}
    foreach net $::wardref_control_tracks {
        lassign [dict get $span $net] low high
        set low [expr {$net eq "VSS" ? 0.5 : $low - 0.4}]
        set high [expr {$net eq "VSS" ? $width - 0.5 : ($net eq "MODE" ? $width : $high + 0.4)}]
        rect metal3 $low $y $high [expr {$y + 0.4}]
        dict lappend track_y $net [expr {$y + 0.2}]
        set y [expr {$y + 1.0}]
    }
    set height [expr {$y + 1.0}]

    # stubs up to their tracks, the bottom track of a net where it has two
    foreach stub $stubs {
        lassign $stub net stub_x stub_y
        set ty [lindex [dict get $track_y $net] 0]
        riser $stub_x $stub_y [expr {$ty + 0.2}] 0.26 metal2
        via 2 $stub_x $ty
    }

    # labels, and pins on the top edge over each net's rightmost stub, where no other stub is in the way
    dict for {net ys} $track_y {
        lassign [dict get $span $net] x px
        tag $net metal3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.1}] [expr {[lindex $ys 0] + 0.2}]
        if {$net ne "MODE"} {
            foreach level $ys {via 2 $px $level}
            edge_pin $cell $net $px [lindex $ys 0] $height
        }
    }
    set ::wardref_size($cell) [list $width $height]
    set ::wardref_mode_y [lindex [dict get $track_y MODE] 0]
}
