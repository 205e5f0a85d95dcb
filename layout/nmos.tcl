# a horizontal metal2 track over x0..x1, labelled with its net
proc net_track {net y x0 x1} {
    rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    tag $net metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# a vertical metal1 wire
proc metal1_riser {x y0 y1 {width 0.23}} {
    rect metal1 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# li gate bar up to metal2
proc gate_via {x y} {
    mcon $x $y
    via 1 $x $y
}

# unit map, top row first: MS1* marks a unit, d and D the dummies (W 2 and W 14)
set ::wardref_nmos_rows {
    {sink 24.5 {d MS1 M12 M11 M12 M12 M12 MS1 MS1 MS1 MS1* MS2* MS2 MS2 MS2 M11 M11 M11 M12 M11 MS2 d}}
    {mirror 8.7 {d M11 MS2 MS1 MS2 MS2 MS2 M11 M11 M11 M11* M12* M12 M12 M12 MS1 MS1 MS1 MS2 MS1 M12 D}}
}

# kind: width, source, unit drain, extension drain
set ::wardref_nmos_kinds {
    M11 {2 VSS NG xcore_N11X}
    M12 {14 RS PG xcore_N12X}
    MS1 {2 VSS VREF1 xvg1_SX}
    MS2 {2 VSS VREF2 xvg2_SX}
}

# Track heights above each row's gate line. In the sink row the sinks drain up and the mirrors down, and the
# VSS sources run up into the top tap; in the mirror row every small device drains up.
set ::wardref_nmos_targets(sink) {NG -1.275 xcore_N11X -2.475 xcore_N12X -3.075 RS -4.275 xvg1_SX 2.6 xvg2_SX 2.6}
set ::wardref_nmos_targets(mirror) {NG -1.275 RS -2.475 VSS 1.9 xvg1_SX 2.5 xvg2_SX 3.7 xcore_N11X 4.3 xcore_N12X 4.9}
set ::wardref_nmos_shields(sink) {-1.875 -3.675 -4.875 2.0 3.2}
set ::wardref_nmos_shields(mirror) {-1.875 1.9 3.1 5.5}

proc wardref_draw_nmos {} {
    load wardref_nmos
    set cell wardref_nmos
    set ::wardref_pins($cell) {}

    # Slot centres at a 4.85 pitch, 1.2 wider at the centre for the NG, VSS and PG risers. M11 and MS1 have six
    # units left of the centre and four right of it, so the wider centre alone would pull them 0.12 left of M12 and
    # MS2; the 0.6 steps after slots 6 and 14 pull them back, because each has two more units beyond slot 14
    # than before slot 7.
    set slot_x {}
    for {set slot 0} {$slot < 22} {incr slot} {
        set x [expr {4.4 + 4.85 * $slot + 0.6 * ($slot > 6) + 1.2 * ($slot > 10) + 0.6 * ($slot > 14)}]
        lappend slot_x [snap $x]
    }
    set centre_left [lindex $slot_x 10]
    set centre_right [lindex $slot_x 11]
    set array_left [expr {[lindex $slot_x 0] - 2.29}]
    set array_right [expr {[lindex $slot_x 21] + 2.29}]
    set ng_x [expr {$centre_left + 2.56}]
    set vss_x [expr {$centre_left + 3.02}]
    set pg_x [expr {$centre_left + 3.48}]
    set sink_y 24.5
    set mirror_y 8.7
    set width 120.8
    set height 32.8
    set tap_low {0.4 0.8}
    set tap_middle {16.2 16.6}
    set tap_high {32.0 32.4}

    # side columns: left N11X, SX1, ACT; right RS, VSS, N12X, SX2, ACT
    set left_x [lindex $slot_x 0]
    set right_x [lindex $slot_x 21]
    set column(xcore_N11X) [expr {$left_x - 2.75}]
    set column(xvg1_SX) [expr {$left_x - 3.35}]
    set column(ACT_left) [expr {$left_x - 3.95}]
    set column(RS) [expr {$right_x + 2.75}]
    set column(VSS) [expr {$right_x + 3.35}]
    set column(xcore_N12X) [expr {$right_x + 3.95}]
    set column(xvg2_SX) [expr {$right_x + 4.55}]
    set column(ACT_right) [expr {$right_x + 5.15}]

    # matched rows
    foreach row $::wardref_nmos_rows {
        lassign $row role row_y slots
        set targets $::wardref_nmos_targets($role)
        for {set slot 0} {$slot < 22} {incr slot} {
            set x [lindex $slot_x $slot]
            set entry [lindex $slots $slot]
            set kind [string trimright $entry *]
            set unit [string match *\\* $entry]

            # dummies: gate, source and drain on VSS, strips run between the taps
            if {$kind in {d D}} {
                set w [expr {$kind eq "D" ? 14 : 2}]
                set name DUMMY_[incr count(dummy)]
                mos $name nfet_01v8 $w 4 [expr {$x - 2.29}] [expr {$row_y - $w / 2.0 - 0.44}] topc 0 viagate 0
                set bar_y [expr {$row_y - $w / 2.0 - 0.275}]
                mcon $x $bar_y
                rect metal1 [expr {$x - 2.26}] [expr {$bar_y - 0.15}] [expr {$x + 2.26}] [expr {$bar_y + 0.15}]
                if {$role eq "sink"} {
                    lassign [list [lindex $tap_middle 0] [lindex $tap_high 1]] low high
                } else {
                    lassign [list [lindex $tap_low 0] [lindex $tap_middle 1]] low high
                }
                foreach strip_x [list [expr {$x - 2.145}] [expr {$x + 2.145}]] {
                    metal1_riser $strip_x $low $high
                    lappend dummy_strips($role) $strip_x
                }
                continue
            }

            lassign [dict get $::wardref_nmos_kinds $kind] w source unit_drain extension_drain
            if {$unit} {
                set name X$kind
                set drain $unit_drain
            } else {
                set name X${kind}_EXT[expr {[incr count($kind)] - 1}]
                set drain $extension_drain
            }
            mos $name nfet_01v8 $w 4 [expr {$x - 2.29}] [expr {$row_y - $w / 2.0 - 0.44}] topc 0 viagate 0

            # gate to the NG track, through a riser over the gate of the wide device
            if {$w > 2} {
                mcon $x [expr {$row_y - 7.275}]
                metal1_riser $x [expr {$row_y - 7.275}] [expr {$row_y - 1.275}] 0.32
                via 1 $x [expr {$row_y - 1.275}]
            } else {
                gate_via $x [expr {$row_y - 1.275}]
            }
            lappend points($role,NG) $x

            # Neighbours alternate so that every boundary is source to source or drain to drain; the sink units
            # turn their drains outward, so that VREF1 and VREF2 each have a VSS source on both sides.
            set drain_right [expr {$slot % 2 == 0}]
            if {$unit && $role eq "sink"} {
                set drain_right [expr {!$drain_right}]
            }
            if {$drain_right} {
                set strips [list [expr {$x - 2.145}] $source [expr {$x + 2.145}] $drain]
            } else {
                set strips [list [expr {$x - 2.145}] $drain [expr {$x + 2.145}] $source]
            }
            foreach {strip_x net} $strips {
                if {$unit && $net eq $drain} {
                    set unit_strip($drain) $strip_x
                    continue
                }
                if {$net eq "VSS" && $role eq "sink"} {
                    metal1_riser $strip_x [expr {$row_y + 1.0}] [expr {[lindex $tap_high 0] + 0.1}]
                    continue
                }
                set target [expr {$row_y + [dict get $targets $net]}]
                if {$w == 2 && $target > $row_y + 1.0} {
                    metal1_riser $strip_x [expr {$row_y + 1.0}] $target
                } elseif {$w == 2 && $target < $row_y - 1.0} {
                    metal1_riser $strip_x $target [expr {$row_y - 1.0}]
                }
                via 1 $strip_x $target
                lappend points($role,$net) $strip_x
            }
        }
    }

    # unit drains: NG and PG bridge to their risers, VREF1 and VREF2 rise to metal2 for their pins
    rect metal1 [expr {$unit_strip(NG) - 0.115}] [expr {$mirror_y + 0.35}] [expr {$ng_x + 0.16}] [expr {$mirror_y + 0.65}]
    rect metal1 [expr {$pg_x - 0.16}] [expr {$mirror_y + 0.35}] [expr {$unit_strip(PG) + 0.115}] [expr {$mirror_y + 0.65}]
    set jog_y [expr {$sink_y + 3.8}]
    foreach net {VREF1 VREF2} {
        metal1_riser $unit_strip($net) [expr {$sink_y + 1.0}] $jog_y
        via 1 $unit_strip($net) $jog_y
        edge_pin $cell $net $unit_strip($net) $jog_y $height
    }

    # NG, VSS and PG risers between the centre units
    metal1_riser $ng_x [expr {$mirror_y - 1.435}] [expr {$jog_y + 0.16}] 0.32
    metal1_riser $vss_x [expr {$mirror_y - 2.035}] [expr {[lindex $tap_high 0] + 0.1}] 0.32
    metal1_riser $pg_x [expr {$mirror_y + 0.2}] [expr {$jog_y + 0.16}] 0.32
    tag NG metal1 [expr {$ng_x - 0.16}] [expr {$mirror_y + 2.0}] [expr {$ng_x + 0.16}] [expr {$mirror_y + 3.0}]
    tag PG metal1 [expr {$pg_x - 0.16}] [expr {$mirror_y + 2.0}] [expr {$pg_x + 0.16}] [expr {$mirror_y + 3.0}]
    foreach role {sink mirror} row_y [list $sink_y $mirror_y] {
        via 1 $ng_x [expr {$row_y - 1.275}]
        lappend points($role,NG) $ng_x
        foreach shield $::wardref_nmos_shields($role) {
            via 1 $vss_x [expr {$row_y + $shield}]
        }
    }
    via 1 $ng_x $jog_y
    via 1 $pg_x $jog_y
    set ng_pin [expr {$centre_left + 1.0}]
    set pg_pin [expr {$centre_right - 1.0}]
    rect metal2 [expr {$ng_pin - 0.2}] [expr {$jog_y - 0.16}] [expr {$ng_x + 0.16}] [expr {$jog_y + 0.16}]
    rect metal2 [expr {$pg_x - 0.16}] [expr {$jog_y - 0.16}] [expr {$pg_pin + 0.2}] [expr {$jog_y + 0.16}]
    edge_pin $cell NG $ng_pin $jog_y $height
    edge_pin $cell PG $pg_pin $jog_y $height
    via 1 $vss_x [expr {$jog_y + 0.6}]
    edge_pin $cell VSS $vss_x [expr {$jog_y + 0.6}] $height

    # generator switches in the sink row's top region, over the extensions beside the units
    set switch_y [expr {$sink_y + 4.2}]
    set act_y [expr {$switch_y + 1.32}]
    foreach name {XSS1 XSS2} slot {9 12} net {VREF1 VREF2} extension {xvg1_SX xvg2_SX} side {-1 1} {
        set x [lindex $slot_x $slot]
        mos $name nfet_01v8 1 0.15 [expr {$x - 0.365}] [expr {$switch_y - 0.13}] botc 0
        set vref_strip [expr {$x - 0.22 * $side}]
        set extension_strip [expr {$x + 0.22 * $side}]
        metal1_riser $vref_strip $jog_y $switch_y
        via 1 $vref_strip $jog_y
        rect metal2 [expr {min($vref_strip, $unit_strip($net)) - 0.16}] [expr {$jog_y - 0.15}] \
            [expr {max($vref_strip, $unit_strip($net)) + 0.16}] [expr {$jog_y + 0.15}]
        metal1_riser $extension_strip [expr {$sink_y + 2.6}] $switch_y
        via 1 $extension_strip [expr {$sink_y + 2.6}]
        lappend points(sink,$extension) $extension_strip
        via 1 $x $act_y
        set act_end($side) $x
    }

    # mirror switches in the sink row's bottom region, under the units and beside the risers
    set low_switch_y [expr {$sink_y - 7.44}]
    set trunk_y [expr {$sink_y - 7.3}]
    foreach name {XS11 XS12} x [list [expr {$centre_left + 1.2}] [expr {$centre_right - 1.2}]] w {1 4} \
        riser_x [list $ng_x $pg_x] net {xcore_N11X xcore_N12X} side {-1 1} {
        mos $name nfet_01v8 $w 0.15 [expr {$x - 0.365}] $low_switch_y topc 0
        via 1 $x $trunk_y
        set bridge_strip [expr {$x - 0.22 * $side}]
        rect metal1 [expr {min($bridge_strip, $riser_x) - 0.16}] [expr {$sink_y - 6.6}] \
            [expr {max($bridge_strip, $riser_x) + 0.16}] [expr {$sink_y - 6.3}]

        # the extension strip also reaches down into the mirror row, stepping out around the gate contact
        set strip [expr {$x + 0.22 * $side}]
        set sink_target [expr {$sink_y + [dict get $::wardref_nmos_targets(sink) $net]}]
        set mirror_target [expr {$mirror_y + [dict get $::wardref_nmos_targets(mirror) $net]}]
        metal1_riser $strip [expr {$sink_y - 7.0 + $w}] $sink_target
        via 1 $strip $sink_target
        lappend points(sink,$net) $strip
        set step [expr {$x + 0.43 * $side}]
        rect metal1 [expr {min($strip, $step) - 0.13}] [expr {$sink_y - 7.0}] [expr {max($strip, $step) + 0.13}] \
            [expr {$sink_y - 6.7}]
        metal1_riser $step $mirror_target [expr {$sink_y - 6.7}] 0.26
        via 1 $step $mirror_target
        lappend points(mirror,$net) $step
    }

    # column ends of the tracks
    lappend points(sink,xcore_N11X) $column(xcore_N11X)
    lappend points(mirror,xcore_N11X) $column(xcore_N11X)
    lappend points(sink,xvg1_SX) $column(xvg1_SX)
    lappend points(mirror,xvg1_SX) $column(xvg1_SX)
    lappend points(sink,RS) $column(RS)
    lappend points(mirror,RS) $column(RS)
    lappend points(sink,xcore_N12X) $column(xcore_N12X)
    lappend points(mirror,xcore_N12X) $column(xcore_N12X)
    lappend points(sink,xvg2_SX) $column(xvg2_SX)
    lappend points(mirror,xvg2_SX) $column(xvg2_SX)

    # MBN stack beside the array, the unit on top, gates joined by an li spine
    set stack_x [expr {$right_x + 8.75}]
    for {set k 0} {$k < 10} {incr k} {
        set y [expr {3.5 + 3.0 * $k}]
        set name [expr {$k == 9 ? "XMBN" : "XMBN_EXT$k"}]
        mos $name nfet_01v8 2 4 [expr {$stack_x - 2.29}] [expr {$y - 1.44}] topc 0 viagate 0
    }
    rect locali [expr {$stack_x - 0.085}] 2.14 [expr {$stack_x + 0.085}] 29.31
    metal1_riser [expr {$stack_x - 2.145}] 2.5 28.5
    metal1_riser [expr {$stack_x + 2.145}] 2.5 31.5
    tag xcore_PCNX metal1 [expr {$stack_x - 2.26}] 10.0 [expr {$stack_x - 2.03}] 11.0
    tap p [expr {$stack_x + 2.6}] 2.0 [expr {$stack_x + 3.02}] 31.6
    rect metal1 [expr {$stack_x + 2.03}] 2.5 [expr {$stack_x + 2.6}] 31.5
    mcon $stack_x [expr {$sink_y - 1.275}]
    lappend points(sink,NG) $stack_x

    # SBN between the ACT column and the stack, level with the unit
    set sbn_x [expr {$right_x + 5.8}]
    mos XSBN nfet_01v8 1 0.15 [expr {$sbn_x - 0.365}] 29.87 botc 0
    metal1_riser [expr {$sbn_x - 0.22}] 27.35 30.0
    rect metal1 [expr {$sbn_x - 0.335}] 27.35 [expr {$stack_x - 2.1}] 27.65
    rect metal1 [expr {$sbn_x + 0.105}] 30.35 [expr {$stack_x - 2.1}] 30.65
    rect metal1 [expr {$column(ACT_right) - 0.16}] 31.16 [expr {$sbn_x + 0.16}] 31.48
    via 1 [expr {$stack_x - 2.145}] 31.2
    edge_pin $cell PC [expr {$stack_x - 2.145}] 31.2 $height

    # tracks, each over the span of its own vias
    foreach key [array names points] {
        lassign [split $key ,] role net
        set row_y [expr {$role eq "sink" ? $sink_y : $mirror_y}]
        set y [expr {$row_y + [dict get $::wardref_nmos_targets($role) $net]}]
        set xs [lsort -real -unique $points($key)]
        foreach x $xs {
            if {$x < $left_x - 2.5 || $x > $right_x + 2.5} {
                via 1 $x $y
            }
        }
        net_track $net $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
    }

    # VSS shields over the whole row, tied to the dummy strips; three reach on to the RS shield and the stack
    set shield_end(mirror,-1.875) $column(VSS)
    set shield_end(sink,-4.875) $column(VSS)
    set shield_end(sink,-1.875) [expr {$stack_x + 2.145}]
    foreach role {sink mirror} row_y [list $sink_y $mirror_y] {
        foreach shield $::wardref_nmos_shields($role) {
            set y [expr {$row_y + $shield}]
            set ends [lsort -real $dummy_strips($role)]
            if {[info exists shield_end($role,$shield)]} {
                lappend ends $shield_end($role,$shield)
            }
            foreach x $ends {
                via 1 $x $y
            }
            net_track VSS $y [expr {[lindex $ends 0] - 0.16}] [expr {[lindex $ends end] + 0.16}]
        }
    }

    # ACT: trunk under the sink row, left and right branches to the generator switches
    via 1 $column(ACT_left) $trunk_y
    via 1 $column(ACT_right) $trunk_y
    net_track ACT $trunk_y [expr {$column(ACT_left) - 0.16}] [expr {$column(ACT_right) + 0.16}]
    via 1 $column(ACT_left) $act_y
    via 1 $column(ACT_right) $act_y
    net_track ACT $act_y [expr {$column(ACT_left) - 0.16}] [expr {$act_end(-1) + 0.16}]
    net_track ACT $act_y [expr {$act_end(1) - 0.16}] [expr {$column(ACT_right) + 0.16}]
    metal1_riser $column(ACT_left) [expr {$trunk_y - 0.16}] [expr {$act_y + 0.16}] 0.32
    metal1_riser $column(ACT_right) [expr {$trunk_y - 0.16}] 32.06 0.32
    via 1 $column(ACT_right) 31.9
    edge_pin $cell ACT $column(ACT_right) 31.9 $height

    # the other column risers
    foreach net {xcore_N11X xvg1_SX RS VSS xcore_N12X xvg2_SX} {
        set ends {}
        foreach role {sink mirror} row_y [list $sink_y $mirror_y] {
            set key [expr {$net eq "VSS" ? "RS" : $net}]
            lappend ends [expr {$row_y + [dict get $::wardref_nmos_targets($role) $key]}]
        }
        metal1_riser $column($net) [expr {[tcl::mathfunc::min {*}$ends] - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$ends] + 0.16}] 0.32
    }

    # substrate taps under, between and over the rows
    tap p $array_left [lindex $tap_low 0] $array_right [lindex $tap_low 1]
    tap p $array_left [lindex $tap_middle 0] [expr {$centre_left + 0.3}] [lindex $tap_middle 1]
    tap p [expr {$centre_right - 0.3}] [lindex $tap_middle 0] $array_right [lindex $tap_middle 1]
    tap p $array_left [lindex $tap_high 0] $array_right [lindex $tap_high 1]

    # bottom pins
    set rs_pin [lindex $slot_x 16]
    edge_pin $cell RS $rs_pin [expr {$mirror_y - 2.475}] 0
    set vss_pin [lindex $slot_x 2]
    via 1 $vss_pin 0.6
    edge_pin $cell VSS $vss_pin 0.6 0

    select clear
    set ::wardref_size($cell) [list $width $height]
}

# R1: twelve segments from one generator call (nx 12, no ring), turned to lie along x. From the bottom: dummy,
# R1A to R1J, dummy. The series alternates ends, RS enters at R1A's left end and VSS at R1J's left end.
proc wardref_draw_r1 {} {
    load wardref_r1
    set cell wardref_r1
    set ::wardref_pins($cell) {}
    set left 0.2
    set bottom 1.3
    set width 66.9
    set height 12.1
    set pitch 0.83

    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 XR1 l 62.3 nx 12 guard 0
    # the turn keeps the lower left corner in place
    select cell XR1
    clockwise 90
    select clear

    # segment centres and the x range of the end pads
    set left_pad [list [expr {$left + 0.03}] [expr {$left + 2.135}]]
    set right_pad [list [expr {$left + 64.325}] [expr {$left + 66.43}]]
    for {set k 0} {$k < 12} {incr k} {
        set centre($k) [expr {$bottom + 0.175 + $pitch * $k}]
    }
    set tap_low {0.3 0.7}
    set tap_high [list [expr {$centre(11) + 0.775}] [expr {$centre(11) + 1.175}]]

    # series straps: right ends join A-B, C-D, E-F, G-H, I-J; left ends B-C, D-E, F-G, H-I and J to the dummy
    set straps {
        right 1 2 xcore_R9  left 2 3 xcore_R8  right 3 4 xcore_R7  left 4 5 xcore_R6  right 5 6 xcore_R5
        left 6 7 xcore_R4  right 7 8 xcore_R3  left 8 9 xcore_R2  right 9 10 RT  left 10 11 VSS
    }
    foreach {end low high net} $straps {
        lassign [expr {$end eq "left" ? $left_pad : $right_pad}] x0 x1
        set x0 [expr {$end eq "left" ? $x0 : $x1 - 0.6}]
        set x1 [expr {$x0 + 0.6}]
        rect metal1 $x0 [expr {$centre($low) - 0.125}] $x1 [expr {$centre($high) + 0.125}]
        tag $net metal1 $x0 [expr {$centre($low) - 0.125}] $x1 [expr {$centre($high) + 0.125}]
        set strap_x($net) [expr {($x0 + $x1) / 2.0}]
    }

    # dummies: both ends into the nearest tap
    foreach x0 [list [lindex $left_pad 0] [expr {[lindex $right_pad 1] - 0.6}]] {
        set x1 [expr {$x0 + 0.6}]
        rect metal1 $x0 [lindex $tap_low 1] $x1 [expr {$centre(0) + 0.125}]
        rect metal1 $x0 [expr {$centre(11) - 0.125}] $x1 [lindex $tap_high 0]
    }
    tap p [expr {$left + 0.2}] [lindex $tap_low 0] [expr {$left + 66.26}] [lindex $tap_low 1]
    tap p [expr {$left + 0.2}] [lindex $tap_high 0] [expr {$left + 66.26}] [lindex $tap_high 1]

    # pins: RS from R1A's left end, RT from the I-J strap, VSS from the taps, joined over the middle
    set rs_x [expr {[lindex $left_pad 0] + 0.3}]
    via 1 $rs_x $centre(1)
    edge_pin $cell RS $rs_x $centre(1) $height
    via 1 $strap_x(RT) $centre(9)
    edge_pin $cell RT $strap_x(RT) $centre(9) $height
    set vss_x [expr {$left + 33.23}]
    via 1 $vss_x [expr {([lindex $tap_low 0] + [lindex $tap_low 1]) / 2.0}]
    via 1 $vss_x [expr {([lindex $tap_high 0] + [lindex $tap_high 1]) / 2.0}]
    rect metal2 [expr {$vss_x - 0.2}] [expr {[lindex $tap_low 0] + 0.04}] [expr {$vss_x + 0.2}] $height
    edge_pin $cell VSS $vss_x [lindex $tap_high 1] $height

    select clear
    set ::wardref_size($cell) [list $width $height]
}
