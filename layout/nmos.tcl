# device sizes in um (m12_w is the whole unit, split over m12_nf fingers)
set wardref_nmos_unit_w 2
set wardref_nmos_unit_l 4
set wardref_nmos_m12_w 14
set wardref_nmos_m12_l 4
set wardref_nmos_m12_nf 2
set wardref_nmos_switch_w 1
set wardref_nmos_switch_l 0.15
set wardref_nmos_s12_w 4
set wardref_nmos_s12_l 0.15

proc wardref_nmos_snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc wardref_nmos_um {value} {
    return [format %.3fum [wardref_nmos_snap $value]]
}

proc wardref_nmos_paint {layer x1 y1 x2 y2} {
    box [wardref_nmos_um $x1] [wardref_nmos_um $y1] [wardref_nmos_um $x2] [wardref_nmos_um $y2]
    paint $layer
}

# m1 bar to m3 column, via1 set beside via2 rather than stacked on it
proc wardref_nmos_stack {x y} {
    wardref_nmos_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    wardref_nmos_paint via1 [expr {$x + 0.2}] [expr {$y - 0.13}] [expr {$x + 0.46}] [expr {$y + 0.13}]
    wardref_nmos_paint metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.49}] [expr {$y + 0.14}]
}

proc wardref_draw_nmos {} {
    load wardref_nmos

    # kinds: finger width, length, fingers
    set kinds [dict create]
    foreach {kind w l nf} [list \
        unit $::wardref_nmos_unit_w $::wardref_nmos_unit_l 1 \
        m12 $::wardref_nmos_m12_w $::wardref_nmos_m12_l $::wardref_nmos_m12_nf \
        switch $::wardref_nmos_switch_w $::wardref_nmos_switch_l 1 \
        s12 $::wardref_nmos_s12_w $::wardref_nmos_s12_l 1] {
        dict set kinds $kind [list [format %.3f [wardref_nmos_snap [expr {double($w) / $nf}]]] $l $nf]
    }

    # devices: kind drain gate source
    set devices [dict create]
    foreach {group unit_drain extension_drain} {M11 NG N11X MS1 VREF1 SX1 MS2 VREF2 SX2 MBN PC PCNX} {
        dict set devices $group [list unit $unit_drain NG VSS]
        for {set i 0} {$i < 9} {incr i} {
            dict set devices ${group}_EXT$i [list unit $extension_drain NG VSS]
        }
    }
    dict set devices M12 {m12 PG NG RS}
    for {set i 0} {$i < 9} {incr i} {
        dict set devices M12_EXT$i {m12 N12X NG RS}
    }
    dict set devices S11 {switch NG ACT N11X}
    dict set devices S12 {s12 PG ACT N12X}
    dict set devices SS1 {switch VREF1 ACT SX1}
    dict set devices SS2 {switch VREF2 ACT SX2}
    dict set devices SBN {switch PC ACT PCNX}
    dict set devices SB {switch PC ACT PCX}
    foreach dummy {DUMMY0 DUMMY1 DUMMY2 DUMMY3} {
        dict set devices $dummy {unit VSS VSS VSS}
    }

    # placement, bottom row first: gap between devices, then the devices
    # the four units sit in the middle of the two mirror rows, and every extension level
    # outward takes one device of each group, rotated from level to level
    set rows {
        {0.6 {DUMMY0 M12_EXT0 M12_EXT1 M12
              M11_EXT8 MBN_EXT7 MS2_EXT6 MS1_EXT5 M11_EXT4 MBN_EXT3 MS2_EXT2 MS1_EXT1 M11_EXT0 MS1
              M11 MS1_EXT0 MS2_EXT1 MBN_EXT2 M11_EXT3 MS1_EXT4 MS2_EXT5 MBN_EXT6 M11_EXT7 MS1_EXT8
              M12_EXT2 M12_EXT3 DUMMY1}}
        {0.6 {DUMMY2 M12_EXT4 M12_EXT5
              MS2_EXT8 MS1_EXT7 M11_EXT6 MBN_EXT5 MS2_EXT4 MS1_EXT3 M11_EXT2 MBN_EXT1 MS2_EXT0 MBN
              MS2 MBN_EXT0 M11_EXT1 MS1_EXT2 MS2_EXT3 MBN_EXT4 M11_EXT5 MS1_EXT6 MS2_EXT7 MBN_EXT8
              M12_EXT6 M12_EXT7 M12_EXT8 DUMMY3}}
        {1.0 {S11 S12 SS1 SS2 SBN SB}}
    }

    # one m3 column a net, left to right
    set columns {VSS RS NG PG N12X N11X VREF1 SX1 VREF2 SX2 PC PCNX PCX ACT}
    set pins {VSS NG PG RS VREF1 VREF2 PC ACT PCX}
    set pitch 1.2
    set track_pitch 0.6

    # cell width from the widest row
    set width_max [expr {[llength $columns] * $pitch}]
    foreach row $rows {
        lassign $row gap names
        set row_width [expr {-$gap}]
        foreach name $names {
            lassign [dict get $kinds [lindex [dict get $devices $name] 0]] w l nf
            set row_width [expr {$row_width + $nf * ($l + 0.29) + 0.29 + $gap}]
        }
        lappend row_widths $row_width
        if {$row_width > $width_max} {set width_max $row_width}
    }
    set cell_w [expr {ceil(($width_max + 2.0) / 0.1) * 0.1}]
    set left 0.5
    set right [expr {$cell_w - 0.5}]

    set column_x [dict create]
    set first_x [expr {$cell_w / 2.0 - ([llength $columns] - 1) * $pitch / 2.0}]
    foreach net $columns {
        dict set column_x $net [expr {round($first_x / 0.01) * 0.01}]
        set first_x [expr {$first_x + $pitch}]
    }
    set column_span [dict create]
    set scale [magic::i2u 1]

    set y 0.5
    foreach row $rows row_width $row_widths {
        lassign $row gap names

        # channel of m2 tracks under the row
        set tracks [dict create]
        set height_max 0
        foreach name $names {
            lassign [dict get $devices $name] kind drain gate source
            lassign [dict get $kinds $kind] w l nf
            set height [expr {$w + 0.57}]
            if {$height > $height_max} {set height_max $height}
            foreach net [list $source $drain] {
                dict set tracks $net 0
            }
        }
        set track_y $y
        foreach net $columns {
            if {[dict exists $tracks $net]} {
                dict set tracks $net $track_y
                wardref_nmos_paint metal2 $left $track_y $right [expr {$track_y + 0.3}]
                dict lappend column_span $net [expr {$track_y + 0.15}]
                set track_y [expr {$track_y + $track_pitch}]
            }
        }
        set top [wardref_nmos_snap [expr {$track_y + 0.3 + $height_max}]]

        # devices, tops aligned, strips alternate source and drain
        set x [wardref_nmos_snap [expr {($cell_w - $row_width) / 2.0}]]
        set runs {}
        foreach name $names {
            lassign [dict get $devices $name] kind drain gate source
            lassign [dict get $kinds $kind] w l nf
            set height [expr {$w + 0.57}]
            box [wardref_nmos_um $x] [wardref_nmos_um [expr {$top - $height}]] \
                [wardref_nmos_um $x] [wardref_nmos_um [expr {$top - $height}]]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name \
                w $w l $l nf $nf m 1 guard 0 botc 0
            select cell $name
            lassign [box values] x0 y0 x1 y1
            select clear
            set x0 [expr {$x0 * $scale}]
            set y0 [expr {$y0 * $scale}]
            set x1 [expr {$x1 * $scale}]
            set strip_pitch [expr {($x1 - $x0 - 0.29) / $nf}]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $drain : $source}]
                set strip_x [expr {$x0 + $k * $strip_pitch + 0.145}]
                set via_y [dict get $tracks $net]
                wardref_nmos_paint metal1 [expr {$strip_x - 0.13}] [expr {$via_y - 0.01}] \
                    [expr {$strip_x + 0.13}] [expr {$y0 + 0.33}]
                wardref_nmos_paint via1 [expr {$strip_x - 0.13}] [expr {$via_y + 0.02}] \
                    [expr {$strip_x + 0.13}] [expr {$via_y + 0.28}]
            }
            if {[llength $runs] > 0 && [lindex $runs end 0] eq $gate} {
                lset runs end 2 [expr {$x1 - 0.3}]
            } else {
                lappend runs [list $gate [expr {$x0 + 0.3}] [expr {$x1 - 0.3}]]
            }
            set x [expr {$x + ($x1 - $x0) + $gap}]
        }

        # gate bars, with every dummy gate tied up into the tap bar
        foreach run $runs {
            lassign $run net run_left run_right
            if {$net eq "VSS"} {
                wardref_nmos_paint metal1 $run_left [expr {$top - 0.28}] $run_right [expr {$top + 0.3}]
                continue
            }
            set cx [dict get $column_x $net]
            if {$cx - 0.5 < $run_left} {set run_left [expr {$cx - 0.5}]}
            if {$cx + 0.8 > $run_right} {set run_right [expr {$cx + 0.8}]}
            wardref_nmos_paint metal1 $run_left [expr {$top - 0.28}] $run_right [expr {$top + 0.04}]
            if {![info exists stacked($net,$top)]} {
                set stacked($net,$top) 1
                wardref_nmos_stack $cx [expr {$top - 0.12}]
                dict lappend column_span $net [expr {$top - 0.12}]
            }
        }

        # substrate tap bar above the gates
        wardref_nmos_paint psd $left [expr {$top + 0.18}] $right [expr {$top + 0.59}]
        wardref_nmos_paint locali [expr {$left + 0.1}] [expr {$top + 0.22}] \
            [expr {$right - 0.1}] [expr {$top + 0.55}]
        wardref_nmos_paint psc [expr {$left + 0.2}] [expr {$top + 0.3}] \
            [expr {$right - 0.2}] [expr {$top + 0.47}]
        wardref_nmos_paint mcon [expr {$left + 0.2}] [expr {$top + 0.3}] \
            [expr {$right - 0.2}] [expr {$top + 0.47}]
        wardref_nmos_paint metal1 [expr {$left + 0.1}] [expr {$top + 0.22}] \
            [expr {$right - 0.1}] [expr {$top + 0.55}]
        wardref_nmos_stack [dict get $column_x VSS] [expr {$top + 0.385}]
        dict lappend column_span VSS [expr {$top + 0.385}]

        # via2 from each track to its column
        dict for {net track_y} $tracks {
            set cx [dict get $column_x $net]
            wardref_nmos_paint via2 [expr {$cx - 0.14}] [expr {$track_y + 0.01}] \
                [expr {$cx + 0.14}] [expr {$track_y + 0.29}]
        }

        set y [expr {$top + 0.85}]
    }

    # pins: m3 column up to a via2, then the m2 strip to the top edge
    set pin_y [expr {$y + 0.15}]
    set cell_h [expr {ceil(($pin_y + 0.34 + 1.0) / 0.1) * 0.1}]
    foreach net $pins {
        dict lappend column_span $net [expr {$pin_y + 0.14}]
    }
    dict for {net spans} $column_span {
        set cx [dict get $column_x $net]
        wardref_nmos_paint metal3 [expr {$cx - 0.2}] [expr {[tcl::mathfunc::min {*}$spans] - 0.2}] \
            [expr {$cx + 0.2}] [expr {[tcl::mathfunc::max {*}$spans] + 0.2}]
    }
    set pin_list {}
    foreach net $pins {
        set cx [dict get $column_x $net]
        wardref_nmos_paint via2 [expr {$cx - 0.14}] $pin_y [expr {$cx + 0.14}] [expr {$pin_y + 0.28}]
        wardref_nmos_paint metal2 [expr {$cx - 0.2}] [expr {$pin_y - 0.05}] [expr {$cx + 0.2}] $cell_h
        box [wardref_nmos_um [expr {$cx - 0.2}]] [wardref_nmos_um [expr {$cell_h - 0.4}]] \
            [wardref_nmos_um [expr {$cx + 0.2}]] [wardref_nmos_um $cell_h]
        label $net n metal2
        lappend pin_list [list $net [format %.3f $cx]]
    }

    set ::wardref_pins(wardref_nmos) $pin_list
    set ::wardref_size(wardref_nmos) [list [format %.1f $cell_w] [format %.1f $cell_h]]
}
