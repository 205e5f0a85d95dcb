# device sizes (um)
set ::wardref_pmos_unit_w 2
set ::wardref_pmos_unit_l 4
set ::wardref_pmos_cascode_w 10
set ::wardref_pmos_cascode_l 1
set ::wardref_pmos_cascode_nf 4
set ::wardref_pmos_switch_w 3
set ::wardref_pmos_switch_l 0.25
set ::wardref_pmos_bias_w 1
set ::wardref_pmos_bias_l 16

proc wardref_pmos_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc wardref_pmos_rect {layer x1 y1 x2 y2} {
    box [wardref_pmos_grid $x1]um [wardref_pmos_grid $y1]um \
        [wardref_pmos_grid $x2]um [wardref_pmos_grid $y2]um
    paint $layer
}

# footprint of a guard-less generator pfet
proc wardref_pmos_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.65}]
}

# gate contact on the side away from the channel, so an "up" row has it at the bottom
proc wardref_pmos_place {name w l nf x y side} {
    if {$side eq "up"} {
        set topc 0
        set botc 1
    } else {
        set topc 1
        set botc 0
    }
    box [wardref_pmos_grid $x]um [wardref_pmos_grid $y]um [wardref_pmos_grid $x]um [wardref_pmos_grid $y]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf $nf m 1 \
        guard 0 topc $topc botc $botc
    set width [wardref_pmos_width $l $nf]
    set height [expr {$w + 0.81}]
    set pitch [expr {($width - 0.65) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.325 + $k * $pitch}]
    }
    if {$side eq "up"} {
        set end [expr {$y + $height - 0.31}]
        set gate [list [expr {$y + 0.065}] [expr {$y + 0.295}]]
    } else {
        set end [expr {$y + 0.31}]
        set gate [list [expr {$y + $height - 0.295}] [expr {$y + $height - 0.065}]]
    }
    return [dict create x $x y $y width $width height $height strips $strips \
        end $end gate $gate side $side]
}

# metal1 stub from a strip end to its channel track
proc wardref_pmos_stub {x from to} {
    if {$from < $to} {
        set from [expr {$from - 0.2}]
    } else {
        set from [expr {$from + 0.2}]
    }
    wardref_pmos_rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
    wardref_pmos_rect metal1 [expr {$x - 0.13}] [expr {$to - 0.16}] [expr {$x + 0.13}] [expr {$to + 0.16}]
    lappend ::wardref_pmos_via1 [list $x $to]
}

# strips alternate between the two nets
proc wardref_pmos_wire {device nets tracks} {
    set index 0
    foreach x [dict get $device strips] {
        set net [lindex $nets [expr {$index % 2}]]
        wardref_pmos_stub $x [dict get $device end] [dict get $tracks $net]
        incr index
    }
}

# gate strap over the contacts of a run of devices
proc wardref_pmos_strap {devices} {
    set first [lindex $devices 0]
    set last [lindex $devices end]
    lassign [dict get $first gate] y1 y2
    wardref_pmos_rect metal1 [expr {[dict get $first x] + 0.3}] $y1 \
        [expr {[dict get $last x] + [dict get $last width] - 0.3}] $y2
}

# metal1 stub from a strap through a gap between devices
proc wardref_pmos_gapstub {left device tracks net} {
    set x [expr {([dict get $left x] + [dict get $left width] + [dict get $device x]) / 2.0}]
    lassign [dict get $device gate] y1 y2
    if {[dict get $device side] eq "up"} {
        wardref_pmos_stub $x [expr {$y1 + 0.2}] [dict get $tracks $net]
    } else {
        wardref_pmos_stub $x [expr {$y2 - 0.2}] [dict get $tracks $net]
    }
}

# dummy strips and gate share one metal1 plate that reaches the tap
proc wardref_pmos_dummy {device tap_y tracks} {
    set x [dict get $device x]
    set y [dict get $device y]
    set width [dict get $device width]
    set height [dict get $device height]
    if {[dict get $device side] eq "up"} {
        wardref_pmos_rect metal1 [expr {$x + 0.21}] [expr {$tap_y + 0.3}] \
            [expr {$x + $width - 0.21}] [expr {$y + 0.7}]
    } else {
        wardref_pmos_rect metal1 [expr {$x + 0.21}] [expr {$y + $height - 0.7}] \
            [expr {$x + $width - 0.21}] [expr {$tap_y + 0.3}]
    }
    wardref_pmos_wire $device {VDD VDD} $tracks
}

proc wardref_pmos_tap {x1 x2 y} {
    wardref_pmos_rect nsubdiff $x1 $y $x2 [expr {$y + 0.6}]
    wardref_pmos_rect locali $x1 $y $x2 [expr {$y + 0.6}]
    wardref_pmos_rect metal1 $x1 $y $x2 [expr {$y + 0.6}]
    wardref_pmos_rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    wardref_pmos_rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
}

proc wardref_pmos_tracks {nets bottom} {
    set tracks [dict create]
    set y $bottom
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + 0.7}]
    }
    return $tracks
}

proc wardref_pmos_via2 {x y} {
    lappend ::wardref_pmos_via2 [list $x $y]
}

proc wardref_draw_pmos {} {
    load wardref_pmos
    set ::wardref_pmos_via1 {}
    set ::wardref_pmos_via2 {}

    set unit_w $::wardref_pmos_unit_w
    set unit_l $::wardref_pmos_unit_l
    set unit_width [wardref_pmos_width $unit_l 1]
    set unit_height [expr {$unit_w + 0.81}]
    set slot [expr {$unit_width + 0.26}]
    set x0 1.0

    # vertical plan
    set tap_bottom 0.9
    set row2_y [expr {$tap_bottom + 1.05}]
    set tracks_a [wardref_pmos_tracks {VDD PA PB DA1 DA2 PG PAX PBX DAX1 DAX2} \
        [expr {$row2_y + $unit_height + 0.55}]]
    set row1_y [expr {[dict get $tracks_a DAX2] + 0.55}]
    set tap_middle [expr {$row1_y + $unit_height + 0.4}]
    set row3_y [expr {$tap_middle + 1.05}]
    set row3_height [expr {max($::wardref_pmos_cascode_w, $::wardref_pmos_switch_w, \
        $::wardref_pmos_bias_w) + 0.81}]
    set nets_b {PA PB DA1 DA2 PAX PBX DAX1 DAX2 PG NG DN1 DN2 FX1 FX2 ACTB VDD PCX PC}
    set tracks_b [wardref_pmos_tracks $nets_b [expr {$row3_y + $row3_height + 0.55}]]
    set row4_y [expr {[dict get $tracks_b PC] + 0.55}]
    set bias_height [expr {$::wardref_pmos_bias_w + 0.81}]
    set tap_top [expr {$row4_y + $bias_height + 0.4}]
    set well_top [expr {$tap_top + 0.9}]
    set height [wardref_pmos_grid [expr {$well_top + 2.5}]]

    # unit of each mirror at the centre, extensions point-mirrored about it
    set pattern {{MPA MPB} {MPD1 MPD2} {MPB MPA} {MPD2 MPD1}}
    for {set s 0} {$s < 22} {incr s} {
        set row1($s) DUMMY
        set row2($s) DUMMY
    }
    set row1(10) MPA
    set row1(11) MPB
    set row2(10) MPD1
    set row2(11) MPD2
    for {set k 1} {$k <= 8} {incr k} {
        lassign [lindex $pattern [expr {($k - 1) % 4}]] first second
        set row1([expr {10 - $k}]) $first
        set row2([expr {11 + $k}]) $first
        set row1([expr {11 + $k}]) $second
        set row2([expr {10 - $k}]) $second
    }
    set row1(1) MPA
    set row1(20) MPB
    set row2(1) MPD1
    set row2(20) MPD2

    set drain(MPA) PA
    set drain(MPB) PB
    set drain(MPD1) DA1
    set drain(MPD2) DA2
    set extension(MPA) PAX
    set extension(MPB) PBX
    set extension(MPD1) DAX1
    set extension(MPD2) DAX2
    foreach group {MPA MPB MPD1 MPD2} {
        set count($group) 0
    }

    # unit array
    set dummies 0
    foreach row {1 2} side {down up} offset {0 0.5} {
        set devices {}
        set y [set row${row}_y]
        for {set s 0} {$s < 22} {incr s} {
            set group [set row${row}($s)]
            set x [expr {$x0 + ($s + $offset) * $slot}]
            if {$group eq "DUMMY"} {
                set name DUMMY$dummies
                incr dummies
            } elseif {$s == 10 || $s == 11} {
                set name $group
                set net $drain($group)
            } else {
                set name ${group}_EXT$count($group)
                incr count($group)
                set net $extension($group)
            }
            set device [wardref_pmos_place $name $unit_w $unit_l 1 $x $y $side]
            if {$group eq "DUMMY"} {
                if {$row == 1} {
                    wardref_pmos_dummy $device $tap_middle $tracks_a
                } else {
                    wardref_pmos_dummy $device $tap_bottom $tracks_a
                }
            } else {
                wardref_pmos_wire $device [list VDD $net] $tracks_a
                lappend devices $device
            }
        }
        wardref_pmos_strap $devices
        wardref_pmos_gapstub [lindex $devices 9] [lindex $devices 10] $tracks_a PG
    }
    set array_right [expr {$x0 + 22.5 * $slot}]

    # bias diodes, cascodes and switches
    set x $x0
    set biases {}
    for {set k 0} {$k < 5} {incr k} {
        set device [wardref_pmos_place MB_EXT$k $::wardref_pmos_bias_w $::wardref_pmos_bias_l 1 \
            $x $row3_y up]
        wardref_pmos_wire $device {VDD PCX} $tracks_b
        lappend biases $device
        set x [expr {$x + [dict get $device width] + 0.6}]
    }
    set cascodes {}
    foreach name {MCA MCB MCD1 MCD2} source {PA PB DA1 DA2} sink {PG NG DN1 DN2} {
        set device [wardref_pmos_place $name $::wardref_pmos_cascode_w $::wardref_pmos_cascode_l \
            $::wardref_pmos_cascode_nf $x $row3_y up]
        wardref_pmos_wire $device [list $source $sink] $tracks_b
        lappend cascodes $device
        set x [expr {$x + [dict get $device width] + 0.8}]
    }
    wardref_pmos_strap [concat $biases $cascodes]
    wardref_pmos_gapstub [lindex $cascodes 1] [lindex $cascodes 2] $tracks_b PC
    set switches {}
    foreach name {SPA SPB SPD1 SPD2 SF1 SF2} one {PA PB DA1 DA2 FX1 FX2} two {PAX PBX DAX1 DAX2 VDD VDD} {
        set device [wardref_pmos_place $name $::wardref_pmos_switch_w $::wardref_pmos_switch_l 1 \
            $x $row3_y up]
        wardref_pmos_wire $device [list $one $two] $tracks_b
        lappend switches $device
        set x [expr {$x + [dict get $device width] + 0.8}]
    }
    wardref_pmos_strap $switches
    wardref_pmos_gapstub [lindex $switches 1] [lindex $switches 2] $tracks_b ACTB
    set row3_right [expr {$x - 0.8}]

    # the diode-connected unit ties its drain to the gate strap
    set bottom_biases $biases
    set biases {}
    foreach name {MB_EXT5 MB_EXT6 MB MB_EXT7 MB_EXT8} bottom $bottom_biases {
        set device [wardref_pmos_place $name $::wardref_pmos_bias_w $::wardref_pmos_bias_l 1 \
            [dict get $bottom x] $row4_y down]
        set right [lindex [dict get $device strips] end]
        if {$name eq "MB"} {
            lassign [dict get $device gate] y1 y2
            wardref_pmos_rect metal1 [expr {$right - 0.4}] [expr {$y1 - 0.4}] [expr {$right + 0.115}] $y2
            wardref_pmos_stub [lindex [dict get $device strips] 0] [dict get $device end] \
                [dict get $tracks_b VDD]
        } else {
            wardref_pmos_wire $device {VDD PCX} $tracks_b
        }
        lappend biases $device
    }
    wardref_pmos_strap $biases
    wardref_pmos_gapstub [lindex $biases 0] [lindex $biases 1] $tracks_b PC
    set last [lindex $biases end]
    set row4_right [expr {[dict get $last x] + [dict get $last width]}]
    wardref_pmos_stub [expr {$row4_right + 0.4}] [expr {$tap_top + 0.3}] [dict get $tracks_b VDD]

    # well and taps
    set right [expr {max($array_right, $row3_right) + 9.0}]
    set width [wardref_pmos_grid [expr {$right + 1.0}]]
    wardref_pmos_rect nwell [expr {$x0 - 0.6}] [expr {$tap_bottom - 0.5}] [expr {$right + 0.4}] $well_top
    wardref_pmos_tap $x0 $array_right $tap_bottom
    wardref_pmos_tap $x0 $right $tap_middle
    wardref_pmos_tap $x0 [expr {$row4_right + 0.7}] $tap_top

    # channels, with metal3 risers from the array channel to the upper one
    dict for {net y} $tracks_a {
        wardref_pmos_rect metal2 $x0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }
    dict for {net y} $tracks_b {
        wardref_pmos_rect metal2 $x0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }
    set x [expr {$right - 0.4}]
    dict for {net y} $tracks_a {
        set top [dict get $tracks_b $net]
        wardref_pmos_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
        wardref_pmos_via2 $x $y
        wardref_pmos_via2 $x $top
        set x [expr {$x - 0.8}]
    }

    # pins
    set pins {}
    set x 12.0
    foreach net {VDD PG PC NG ACTB DN1 DN2 PCX FX1 FX2} {
        set y [dict get $tracks_b $net]
        set joint [expr {$height - 1.4}]
        wardref_pmos_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$joint + 0.2}]
        wardref_pmos_rect metal2 [expr {$x - 0.2}] [expr {$joint - 0.2}] [expr {$x + 0.2}] $height
        wardref_pmos_via2 $x $y
        wardref_pmos_via2 $x $joint
        wardref_pmos_rect metal2 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
        label $net n metal2
        lappend pins [list $net [wardref_pmos_grid $x]]
        set x [expr {$x + 2.0}]
    }

    # vias go in last so that wires painted later cannot split them
    foreach via $::wardref_pmos_via1 {
        lassign $via x y
        wardref_pmos_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    foreach via $::wardref_pmos_via2 {
        lassign $via x y
        wardref_pmos_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    set ::wardref_pins(wardref_pmos) $pins
    set ::wardref_size(wardref_pmos) [list $width $height]
}
