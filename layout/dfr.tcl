# device sizes
set ::wardref_dfr_diode_type sky130_fd_pr__nfet_01v8
set ::wardref_dfr_diode_width 2
set ::wardref_dfr_diode_length 4
set ::wardref_dfr_follower_type sky130_fd_pr__nfet_01v8_lvt
set ::wardref_dfr_follower_width 3.25
set ::wardref_dfr_follower_length 2
set ::wardref_dfr_switch_width 1
set ::wardref_dfr_switch_length 0.15
set ::wardref_dfr_r1_length 62.3

# drawing helpers, all in microns
proc wardref_dfr_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc wardref_dfr_round {value} {
    return [expr {round($value * 1000.0) / 1000.0}]
}

proc wardref_dfr_box {x1 y1 x2 y2} {
    box [wardref_dfr_um $x1] [wardref_dfr_um $y1] [wardref_dfr_um $x2] [wardref_dfr_um $y2]
}

proc wardref_dfr_paint {layer x1 y1 x2 y2} {
    wardref_dfr_box $x1 $y1 $x2 $y2
    paint $layer
}

proc wardref_dfr_via1 {x y} {
    wardref_dfr_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# li to metal1 on a guard ring bar
proc wardref_dfr_ring_contact {x y} {
    wardref_dfr_paint locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    wardref_dfr_paint metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    wardref_dfr_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc wardref_dfr_pin {net x bottom top} {
    wardref_dfr_paint metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
    wardref_dfr_box [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top
    label $net n metal2
}

# The generators put the lower-left corner of the guard ring centreline on
# the box corner. The device is placed that way, then measured and moved so
# that its ring centre lands exactly on (x, y). Returns the ring half sizes.
proc wardref_dfr_device {name device x y args} {
    set key [concat $device $args]
    if {[info exists ::wardref_dfr_half($key)]} {
        lassign $::wardref_dfr_half($key) half_x half_y
    } else {
        set half_x 0
        set half_y 0
    }
    set left [expr {$x - $half_x}]
    set bottom [expr {$y - $half_y}]
    wardref_dfr_box $left $bottom $left $bottom
    magic::gencell sky130::$device $name {*}$args
    lassign [wardref_dfr_center $name $x $y] center_x center_y
    set ::wardref_dfr_half($key) [list [expr {$center_x - $left}] [expr {$center_y - $bottom}]]
    return $::wardref_dfr_half($key)
}

proc wardref_dfr_scale {} {
    box 0um 0um 1um 1um
    return [lindex [box values] 2]
}

# moves an instance to centre (x, y) and returns the centre it had
proc wardref_dfr_center {name x y} {
    set scale [wardref_dfr_scale]
    select cell $name
    lassign [box values] llx lly urx ury
    set center_x [expr {($llx + $urx) / 2.0 / $scale}]
    set center_y [expr {($lly + $ury) / 2.0 / $scale}]
    set shift_x [expr {round(($x - $center_x) * 200.0) / 200.0}]
    set shift_y [expr {round(($y - $center_y) * 200.0) / 200.0}]
    if {$shift_x > 0} {move e [wardref_dfr_um $shift_x]}
    if {$shift_x < 0} {move w [wardref_dfr_um [expr {-$shift_x}]]}
    if {$shift_y > 0} {move n [wardref_dfr_um $shift_y]}
    if {$shift_y < 0} {move s [wardref_dfr_um [expr {-$shift_y}]]}
    select clear
    return [list $center_x $center_y]
}

# The offsets in these helpers follow the generator's nfet with botc 0: the
# diffusion sits 0.155 below the ring centre and each source or drain strip
# is centred 0.145 outside the gate edge.

# li from a dummy's gate and diffusion strips to its own ring
proc wardref_dfr_tie_dummy {x y width length half_x half_y} {
    set middle [expr {$y - 0.155}]
    wardref_dfr_paint locali [expr {$x - 0.3}] [expr {$y + $width / 2.0 + 0.035}] \
        [expr {$x + 0.3}] [expr {$y + $half_y}]
    wardref_dfr_paint locali [expr {$x - $half_x}] [expr {$middle - 0.3}] \
        [expr {$x - $length / 2.0 - 0.06}] [expr {$middle + 0.3}]
    wardref_dfr_tie_source $x $y $length $half_x
}

proc wardref_dfr_tie_source {x y length half_x} {
    set middle [expr {$y - 0.155}]
    wardref_dfr_paint locali [expr {$x + $length / 2.0 + 0.06}] [expr {$middle - 0.3}] \
        [expr {$x + $half_x}] [expr {$middle + 0.3}]
}

# metal1 from a diffusion strip down to a metal2 bus
proc wardref_dfr_stub {x y bus} {
    wardref_dfr_paint metal1 [expr {$x - 0.13}] [expr {$bus - 0.215}] [expr {$x + 0.13}] [expr {$y - 0.155}]
    wardref_dfr_via1 $x $bus
}

# gate strip to a metal2 bus above it
proc wardref_dfr_gate {x y width} {
    set bottom [expr {$y + $width / 2.0 + 0.005}]
    wardref_dfr_paint metal1 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.26}]
    wardref_dfr_via1 $x [expr {$bottom + 0.13}]
    return [expr {$bottom + 0.13}]
}

proc wardref_draw_dfpair {} {
    load wardref_dfpair
    set diode_w $::wardref_dfr_diode_width
    set diode_l $::wardref_dfr_diode_length
    set follower_w $::wardref_dfr_follower_width
    set follower_l $::wardref_dfr_follower_length
    set switch_w $::wardref_dfr_switch_width
    set switch_l $::wardref_dfr_switch_length
    # No bottom gate contact, so every drain and source strip can run straight
    # down in metal1 to the buses below its row.
    set diode_params [list w $diode_w l $diode_l nf 1 m 1 botc 0]
    set follower_params [list w $follower_w l $follower_l nf 1 m 1 botc 0]
    set switch_params [list w $switch_w l $switch_l nf 1 m 1 botc 0]

    # measure one of each
    lassign [wardref_dfr_device MD_DUMMY0 $::wardref_dfr_diode_type -50 -50 {*}$diode_params] diode_hx diode_hy
    lassign [wardref_dfr_device MF_DUMMY0 $::wardref_dfr_follower_type -50 -70 {*}$follower_params] follower_hx follower_hy
    lassign [wardref_dfr_device SD sky130_fd_pr__nfet_01v8 -50 -90 {*}$switch_params] switch_hx switch_hy

    # rows from the bottom: follower buses, F row, diode buses, D row
    set vdd_y 0.7
    set fx_y 1.5
    set vref_y 2.3
    set follower_y [expr {3.0 + $follower_hy}]
    set dn_y [expr {$follower_y + $follower_hy + 0.8}]
    set dx_y [expr {$dn_y + 0.8}]
    set diode_y [expr {$dx_y + 0.7 + $diode_hy}]
    set height [expr {round(($diode_y + $diode_hy + 1.5) * 10.0) / 10.0}]

    set vss_x 1.2
    set link_x 2.6
    set diode_left 3.6
    set diode_pitch [expr {2.0 * $diode_hx}]
    set follower_pitch [expr {2.0 * $follower_hx}]
    set center_x [expr {$diode_left + 6.0 * $diode_pitch}]
    set diode_right [expr {$diode_left + 12.0 * $diode_pitch}]
    set switch_x [expr {$diode_right + 1.0 + $switch_hx}]
    set vref_x [expr {$switch_x + $switch_hx + 1.0}]
    set fx_x [expr {$vref_x + 1.4}]
    set vdd_x [expr {$fx_x + 1.4}]
    set width [expr {round(($vdd_x + 1.2) * 10.0) / 10.0}]

    set diode_offset [expr {$diode_l / 2.0 + 0.145}]
    set follower_offset [expr {$follower_l / 2.0 + 0.145}]
    set switch_offset [expr {$switch_l / 2.0 + 0.145}]

    # D row: dummy, four extensions, MD, five extensions, dummy
    set extension 0
    for {set slot 0} {$slot < 12} {incr slot} {
        set x [expr {$diode_left + $diode_hx + $slot * $diode_pitch}]
        set diode_x($slot) $x
        if {$slot == 0} {
            wardref_dfr_center MD_DUMMY0 $x $diode_y
        } elseif {$slot == 11} {
            wardref_dfr_device MD_DUMMY1 $::wardref_dfr_diode_type $x $diode_y {*}$diode_params
        } elseif {$slot == 5} {
            wardref_dfr_device MD $::wardref_dfr_diode_type $x $diode_y {*}$diode_params
        } else {
            wardref_dfr_device MD_EXT$extension $::wardref_dfr_diode_type $x $diode_y {*}$diode_params
            incr extension
        }
        if {$slot == 0 || $slot == 11} {
            wardref_dfr_tie_dummy $x $diode_y $diode_w $diode_l $diode_hx $diode_hy
            continue
        }
        wardref_dfr_tie_source $x $diode_y $diode_l $diode_hx
        set diode_gate_y [wardref_dfr_gate $x $diode_y $diode_w]
        if {$slot == 5} {
            wardref_dfr_stub [expr {$x - $diode_offset}] $diode_y $dn_y
        } else {
            wardref_dfr_stub [expr {$x - $diode_offset}] $diode_y $dx_y
        }
    }

    # F row: dummy, five extensions, MF, four extensions, dummy
    set extension 0
    for {set slot 0} {$slot < 12} {incr slot} {
        set x [expr {$center_x + ($slot - 5.5) * $follower_pitch}]
        set follower_x($slot) $x
        set type $::wardref_dfr_follower_type
        if {$slot == 0} {
            wardref_dfr_center MF_DUMMY0 $x $follower_y
        } elseif {$slot == 11} {
            wardref_dfr_device MF_DUMMY1 $type $x $follower_y {*}$follower_params
        } elseif {$slot == 6} {
            wardref_dfr_device MF $type $x $follower_y {*}$follower_params
        } else {
            wardref_dfr_device MF_EXT$extension $type $x $follower_y {*}$follower_params
            incr extension
        }
        if {$slot == 0 || $slot == 11} {
            wardref_dfr_tie_dummy $x $follower_y $follower_w $follower_l $follower_hx $follower_hy
            continue
        }
        set follower_gate_y [wardref_dfr_gate $x $follower_y $follower_w]
        wardref_dfr_stub [expr {$x + $follower_offset}] $follower_y $vref_y
        if {$slot == 6} {
            wardref_dfr_stub [expr {$x - $follower_offset}] $follower_y $vdd_y
        } else {
            wardref_dfr_stub [expr {$x - $follower_offset}] $follower_y $fx_y
        }
    }

    # switch SD beside the D row, ring joined to the row's ring by li
    wardref_dfr_center SD $switch_x $diode_y
    wardref_dfr_paint locali $diode_right [expr {$diode_y - 0.3}] \
        [expr {$switch_x - $switch_hx}] [expr {$diode_y + 0.3}]
    wardref_dfr_stub [expr {$switch_x - $switch_offset}] $diode_y $dn_y
    wardref_dfr_stub [expr {$switch_x + $switch_offset}] $diode_y $dx_y
    set switch_gate_bottom [expr {$diode_y + $switch_w / 2.0 + 0.005}]
    wardref_dfr_paint metal1 [expr {$switch_x - 0.16}] $switch_gate_bottom \
        [expr {$switch_x + 0.16}] [expr {$switch_gate_bottom + 0.26}]
    set switch_gate_y [expr {$switch_gate_bottom + 0.13}]
    wardref_dfr_via1 $switch_x $switch_gate_y

    # metal2 buses
    wardref_dfr_paint metal2 [expr {$link_x - 0.2}] [expr {$diode_gate_y - 0.2}] \
        [expr {$diode_x(10) + 0.2}] [expr {$diode_gate_y + 0.2}]
    wardref_dfr_paint metal2 [expr {$link_x - 0.2}] [expr {$follower_gate_y - 0.2}] \
        [expr {$follower_x(10) + 0.2}] [expr {$follower_gate_y + 0.2}]
    wardref_dfr_paint metal2 [expr {$link_x - 0.2}] [expr {$dn_y - 0.2}] \
        [expr {$switch_x - $switch_offset + 0.2}] [expr {$dn_y + 0.2}]
    wardref_dfr_paint metal2 [expr {$diode_x(1) - $diode_offset - 0.2}] [expr {$dx_y - 0.2}] \
        [expr {$switch_x + $switch_offset + 0.2}] [expr {$dx_y + 0.2}]
    wardref_dfr_paint metal2 [expr {$follower_x(1) + $follower_offset - 0.2}] [expr {$vref_y - 0.2}] \
        [expr {$vref_x + 0.2}] [expr {$vref_y + 0.2}]
    wardref_dfr_paint metal2 [expr {$follower_x(1) - $follower_offset - 0.2}] [expr {$fx_y - 0.2}] \
        [expr {$fx_x + 0.2}] [expr {$fx_y + 0.2}]
    wardref_dfr_paint metal2 [expr {$follower_x(6) - $follower_offset - 0.2}] [expr {$vdd_y - 0.2}] \
        [expr {$vdd_x + 0.2}] [expr {$vdd_y + 0.2}]

    # rings to VSS at the left end of both rows
    foreach row_y [list $follower_y $diode_y] ring_x [list [expr {$follower_x(0) - $follower_hx}] $diode_left] {
        wardref_dfr_ring_contact $ring_x $row_y
        wardref_dfr_paint metal1 [expr {$vss_x - 0.2}] [expr {$row_y - 0.2}] $ring_x [expr {$row_y + 0.2}]
        wardref_dfr_via1 $vss_x $row_y
    }

    # pins
    wardref_dfr_pin VSS $vss_x [expr {$follower_y - 0.2}] $height
    wardref_dfr_pin DN $link_x [expr {$follower_gate_y - 0.2}] $height
    wardref_dfr_pin ACT $switch_x [expr {$switch_gate_y - 0.2}] $height
    wardref_dfr_pin VREF $vref_x [expr {$vref_y - 0.2}] $height
    wardref_dfr_pin FX $fx_x [expr {$fx_y - 0.2}] $height
    wardref_dfr_pin VDD $vdd_x [expr {$vdd_y - 0.2}] $height

    select clear
    set pins {}
    foreach net {VSS DN ACT VREF FX VDD} x [list $vss_x $link_x $switch_x $vref_x $fx_x $vdd_x] {
        lappend pins [list $net [wardref_dfr_round $x]]
    }
    set ::wardref_pins(wardref_dfpair) $pins
    set ::wardref_size(wardref_dfpair) [list $width $height]
}

proc wardref_draw_r1 {} {
    load wardref_r1
    set length $::wardref_dfr_r1_length
    set params [list l $length]
    set left 0.5
    set bottom 0.5

    lassign [wardref_dfr_device R1_DUMMY0 sky130_fd_pr__res_xhigh_po_0p35 -50 -50 {*}$params] half_x half_y
    set pitch [expr {2.0 * $half_x}]
    set y [expr {$bottom + $half_y}]
    set top_y [expr {$y + $length / 2.0 + 1.0}]
    set bottom_y [expr {$y - $length / 2.0 - 1.0}]
    set height [expr {round(($bottom + 2.0 * $half_y + 0.5) * 10.0) / 10.0}]
    set width [expr {round(($left + 12.0 * $pitch + $left) * 10.0) / 10.0}]

    # dummy, R1A to R1J, dummy
    set names {R1_DUMMY0 R1A R1B R1C R1D R1E R1F R1G R1H R1I R1J R1_DUMMY1}
    for {set slot 0} {$slot < 12} {incr slot} {
        set x($slot) [expr {$left + $half_x + $slot * $pitch}]
        if {$slot == 0} {
            wardref_dfr_center R1_DUMMY0 $x($slot) $y
        } else {
            wardref_dfr_device [lindex $names $slot] sky130_fd_pr__res_xhigh_po_0p35 $x($slot) $y {*}$params
        }
    }

    # dummy ends and the ring on VSS
    foreach slot {0 11} {
        foreach side {1 -1} {
            set ring_y [expr {$y + $side * $half_y}]
            set end_y [expr {$y + $side * ($length / 2.0 + 1.0)}]
            if {$side > 0} {
                wardref_dfr_paint metal1 [expr {$x($slot) - 0.145}] $end_y [expr {$x($slot) + 0.145}] $ring_y
            } else {
                wardref_dfr_paint metal1 [expr {$x($slot) - 0.145}] $ring_y [expr {$x($slot) + 0.145}] $end_y
            }
            wardref_dfr_ring_contact $x($slot) $ring_y
        }
    }

    # series straps at alternate ends, R1J's far end to the dummy
    foreach {first strap_y} [list 1 $bottom_y 2 $top_y 3 $bottom_y 4 $top_y 5 $bottom_y \
                                 6 $top_y 7 $bottom_y 8 $top_y 9 $bottom_y 10 $top_y] {
        set second [expr {$first + 1}]
        wardref_dfr_paint metal1 [expr {$x($first) - 0.17}] [expr {$strap_y - 0.2}] \
            [expr {$x($second) + 0.17}] [expr {$strap_y + 0.2}]
    }

    # pins
    wardref_dfr_paint metal1 [expr {$x(1) - 0.17}] [expr {$top_y - 0.2}] [expr {$x(1) + 0.17}] [expr {$top_y + 0.2}]
    wardref_dfr_via1 $x(1) $top_y
    wardref_dfr_pin RS $x(1) [expr {$top_y - 0.2}] $height
    set rt_x [expr {($x(9) + $x(10)) / 2.0}]
    wardref_dfr_via1 $rt_x $bottom_y
    wardref_dfr_pin RT $rt_x [expr {$bottom_y - 0.2}] $height
    wardref_dfr_via1 $x(11) $top_y
    wardref_dfr_pin VSS $x(11) [expr {$top_y - 0.2}] $height

    select clear
    set ::wardref_pins(wardref_r1) [list [list RS [wardref_dfr_round $x(1)]] \
        [list RT [wardref_dfr_round $rt_x]] [list VSS [wardref_dfr_round $x(11)]]]
    set ::wardref_size(wardref_r1) [list $width $height]
}
