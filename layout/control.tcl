# Device rows from the bottom, each device from the left (name type w l drain gate source body) and each row's
# tracks from the bottom up. MODE and EN enter at the right, and VDD and VSS shield the start-up nets from the
# switched ones.
set ::wardref_control_rows {
    {
        MN1E nfet_01v8 0.5 0.5 N1 ON VSS VSS
        MN1 nfet_01v8 0.5 0.5 ACTB MODE N1 VSS
        MP1 pfet_01v8 1 0.25 ACTB MODE VDD VDD
        MP1E pfet_01v8 1 0.25 ACTB ON VDD VDD
        MNE2 nfet_01v8 0.42 4 ON OFF VSS VSS
        MPE2 pfet_01v8 1 0.25 ON OFF VDD VDD
        MNE1 nfet_01v8 0.5 0.5 OFF EN VSS VSS
        MPE1 pfet_01v8 1 0.25 OFF EN VDD VDD
    } {N1 MODE EN OFF ON ACTB VDD VSS}
    {
        MK1 nfet_01v8 1 1 PG K VSS VSS
        MK2 nfet_01v8 1 1 PC K VSS VSS
        MR nfet_01v8 4 1 K NG VSS VSS
        MKO nfet_01v8 1 0.15 K OFF VSS VSS
        MNG nfet_01v8 1 1 NG OFF VSS VSS
        MPU pfet_01v8 1 0.25 PG ON VDD VDD
        MSH nfet_01v8 2 0.15 RS ACT RT VSS
        MN2 nfet_01v8 0.5 0.5 ACT ACTB VSS VSS
        MP2 pfet_01v8 1 0.25 ACT ACTB VDD VDD
    } {K VSS PG PC NG RS RT VSS ACT ACTB OFF ON VDD}
}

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

    # a net of both bands joins them in a column of its own at the left end, which carries its pin
    set columns {}
    foreach net [lindex $::wardref_control_rows 1] {
        if {$net ni [lindex $::wardref_control_rows end]} continue
        dict set columns $net [expr {0.6 + 0.8 * [dict size $columns]}]
    }

    # device rows right of the columns, each under its own tracks
    lassign {{} {} 1.0 0} rows bands y width
    foreach {devices tracks} $::wardref_control_rows {
        set stubs {}
        set x [expr {1.2 + 0.8 * [dict size $columns]}]
        foreach {name type w l drain gate source body} $devices {
            lassign [small_mos $name $type $w $l $drain $gate $source $body $x $y] right found
            lappend stubs {*}$found
            set x [expr {$right + 1.6}]
        }
        set width [expr {max($width, $x - 0.6)}]
        set y [expr {[tcl::mathfunc::max {*}[lmap stub $stubs {lindex $stub 2}]] + 1.2}]
        set heights {}
        foreach net $tracks {
            dict lappend heights $net $y
            set y [expr {$y + 1.0}]
        }
        lappend rows $stubs
        lappend bands $heights
    }
    set height $y

    # columns and their pins
    dict for {net x} $columns {
        set ys [concat {*}[lmap heights $bands {dict get $heights $net}]]
        foreach level $ys {via 2 $x $level}
        edge_pin $cell $net $x [lindex $ys 0] $height
    }

    # Tracks over the span of their stubs and columns, VSS across the cell and MODE and EN on to the right edge,
    # each stub up to its net's bottom track in its own band, and the top band's other pins over their rightmost stub
    foreach stubs $rows heights $bands {
        set span $columns
        foreach stub $stubs {dict lappend span [lindex $stub 0] [lindex $stub 1]}
        dict for {net ys} $heights {
            lassign [lmap end {min max} {tcl::mathfunc::$end {*}[dict get $span $net]}] first last
            set low [expr {$net eq "VSS" ? 0.5 : $first - 0.4}]
            set high [expr {$net eq "VSS" ? $width - 0.5 : ($net in {MODE EN} ? $width : $last + 0.4)}]
            foreach level $ys {rect metal3 $low [expr {$level - 0.2}] $high [expr {$level + 0.2}]}
            tag $net metal3 $low [expr {[lindex $ys 0] - 0.2}] [expr {$low + 0.4}] [expr {[lindex $ys 0] + 0.2}]
            if {![dict exists [lindex $bands 0] $net]} {edge_pin $cell $net $last [lindex $ys 0] $height}
        }
        foreach stub $stubs {
            lassign $stub net stub_x stub_y
            set level [lindex [dict get $heights $net] 0]
            riser $stub_x $stub_y [expr {$level + 0.2}] 0.26 metal2
            via 2 $stub_x $level
        }
    }
    set ::wardref_size($cell) [list $width $height]
    set ::wardref_input_y [dict filter [lindex $bands 0] key MODE EN]
}
