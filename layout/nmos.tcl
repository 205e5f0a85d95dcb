# unit map, top row first: MS1* marks a unit, d and D the dummies (W 2 and W 14)
set ::wardref_nmos_rows {
    {sink 24.5 {d MS1 M12 M11 M12 M12 M12 MS1 MS1 MS1 MS1* MS2* MS2 MS2 MS2 M11 M11 M11 M12 M11 MS2 d}}
    {mirror 8.7 {d M11 MS2 MS1 MS2 MS2 MS2 M11 M11 M11 M11* M12* M12 M12 M12 MS1 MS1 MS1 MS2 MS1 M12 D}}
}

# kind: width, the net that all its units share, the unit's own net, the extensions' own net
set ::wardref_nmos_kinds {
    M11 {2 VSS NG xcore_N11X}
    M12 {14 PG RS xcore_N12S}
    MS1 {2 VSS VREF1 xvg1_SX}
    MS2 {2 VSS VREF2 xvg2_SX}
    d 2
    D 14
}

# track heights over each row's gate line (the sink row's VSS sources run up into the top tap)
set ::wardref_nmos_targets(sink) {NG -1.275 xcore_N11X -2.475 xcore_N12S -3.075 PG -4.275 xvg1_SX 2.6 xvg2_SX 2.6}
set ::wardref_nmos_targets(mirror) {NG -1.275 PG -2.475 VSS 1.9 xvg1_SX 2.5 xvg2_SX 3.7 xcore_N11X 4.3 xcore_N12S 4.9}
set ::wardref_nmos_shields(sink) {-1.875 -3.675 -4.875 2.0 3.2}
set ::wardref_nmos_shields(mirror) {-1.875 1.9 3.1 5.5}

proc wardref_draw_nmos {} {
    set cell [open_cell wardref_nmos]

    # Slots are 1.2 wider at the centre for three risers. That alone would pull M11 and MS1 (six units left,
    # four right) 0.12 left of M12 and MS2, so 0.6 steps after slots 6 and 14 pull them back.
    set slot_x [lmap slot [steps 0 1 22] {
        snap [expr {4.4 + 4.85 * $slot + 0.6 * ($slot > 6) + 1.2 * ($slot > 10) + 0.6 * ($slot > 14)}]
    }]
    lassign [lmap slot {0 10 11 21} {lindex $slot_x $slot}] left_x centre_left centre_right right_x
    lassign [lmap offset {2.56 3.02 3.48} {expr {$centre_left + $offset}}] ng_x vss_x rs_x
    lassign {24.5 8.7 120.8 32.8} sink_y mirror_y width height
    array set row_y [list sink $sink_y mirror $mirror_y]
    lassign {{0.4 0.8} {16.2 16.6} {32.0 32.4}} tap_low tap_middle tap_high
    set between(sink) [list [lindex $tap_middle 0] [lindex $tap_high 1]]
    set between(mirror) [list [lindex $tap_low 0] [lindex $tap_middle 1]]

    # side columns
    foreach net {xcore_N11X xvg1_SX ACT_left} x [steps [expr {$left_x - 2.75}] -0.6 3] {set column($net) $x}
    foreach net {PG VSS xcore_N12S xvg2_SX ACT_right} x [steps [expr {$right_x + 2.75}] 0.6 5] {set column($net) $x}

    # matched rows
    foreach row $::wardref_nmos_rows {
        lassign $row role y slots
        set targets $::wardref_nmos_targets($role)
        foreach x $slot_x entry $slots slot [steps 0 1 22] {
            set kind [string trimright $entry *]
            set unit [string match *\\* $entry]
            lassign [dict get $::wardref_nmos_kinds $kind] w shared unit_net extension_net
            set own [expr {$unit ? $unit_net : $extension_net}]
            if {$shared eq ""} {
                set name DUMMY_[incr count(dummy)]
            } else {
                set name [expr {$unit ? "X$kind" : "X${kind}_EXT[expr {[incr count($kind)] - 1}]"}]
            }
            mos $name nfet_01v8 $w 4 [expr {$x - 2.29}] [expr {$y - $w / 2.0 - 0.44}] topc 0 viagate 0

            # dummies: gate, source and drain on VSS, strips run between the taps
            if {$shared eq ""} {
                set bar_y [expr {$y - $w / 2.0 - 0.275}]
                mcon $x $bar_y
                patch metal1 $x $bar_y 2.26 0.15
                foreach strip_x [list [expr {$x - 2.145}] [expr {$x + 2.145}]] {
                    riser $strip_x {*}$between($role)
                    lappend dummy_strips($role) $strip_x
                }
                continue
            }

            # gate to the NG track, through a riser over the gate of the wide device
            mcon $x [expr {$y - ($w > 2 ? 7.275 : 1.275)}]
            riser $x [expr {$y - ($w > 2 ? 7.275 : 1.275)}] [expr {$y - 1.275}] 0.32
            via 1 $x [expr {$y - 1.275}]
            lappend points($role,NG) $x

            # Neighbours alternate, and the sink units turn VREF1 and VREF2 outward to put VSS beside them.
            set own_right [expr {($slot % 2 == 0) != ($unit && $role eq "sink")}]
            set nets [expr {$own_right ? [list $shared $own] : [list $own $shared]}]
            foreach strip_x [list [expr {$x - 2.145}] [expr {$x + 2.145}]] net $nets {
                if {$unit && $net eq $own} {
                    set unit_strip($own) $strip_x
                } elseif {$net eq "VSS" && $role eq "sink"} {
                    riser $strip_x [expr {$y + 1.0}] [expr {[lindex $tap_high 0] + 0.1}]
                } else {
                    set target [expr {$y + [dict get $targets $net]}]
                    if {$w == 2 && abs($target - $y) > 1.0} {
                        riser $strip_x $target [expr {$target > $y ? $y + 1.0 : $y - 1.0}]
                    }
                    via 1 $strip_x $target
                    lappend points($role,$net) $strip_x
                }
            }
        }
    }

    # the units' own nets: NG and RS bridge to their risers, VREF1 and VREF2 rise to metal2 for their pins
    foreach {x0 x1} [list [expr {$unit_strip(NG) - 0.115}] [expr {$ng_x + 0.16}] \
        [expr {$rs_x - 0.16}] [expr {$unit_strip(RS) + 0.115}]] {
        rect metal1 $x0 [expr {$mirror_y + 0.35}] $x1 [expr {$mirror_y + 0.65}]
    }
    set jog_y [expr {$sink_y + 3.8}]
    foreach net {VREF1 VREF2} {
        riser $unit_strip($net) [expr {$sink_y + 1.0}] $jog_y
        edge_pin $cell $net $unit_strip($net) $jog_y $height 1
    }

    # NG, VSS and RS risers between the centre units, NG up to its pin and RS down to its
    riser $vss_x [expr {$mirror_y - 2.035}] [expr {[lindex $tap_high 0] + 0.1}] 0.32
    foreach role {sink mirror} {
        via 1 $ng_x [expr {$row_y($role) - 1.275}]
        lappend points($role,NG) $ng_x
        foreach shield $::wardref_nmos_shields($role) {via 1 $vss_x [expr {$row_y($role) + $shield}]}
    }
    set ng_pin_x [expr {$centre_left + 0.96}]
    riser $ng_x [expr {$mirror_y - 1.435}] [expr {$jog_y + 0.16}] 0.32 metal1 NG
    via 1 $ng_x $jog_y
    track $jog_y [list $ng_pin_x $ng_x] 0.32
    edge_pin $cell NG [expr {$ng_pin_x + 0.04}] $jog_y $height
    edge_pin $cell VSS $vss_x [expr {$jog_y + 0.6}] $height 1
    riser $rs_x 1.04 [expr {$sink_y - 6.3}] 0.32
    edge_pin $cell RS $rs_x 1.2 0 1

    # generator switches in the sink row's top region, over the extensions beside the units
    set switch_y [expr {$sink_y + 4.2}]
    set act_y [expr {$switch_y + 1.32}]
    foreach name {XSS1 XSS2} slot {9 12} net {VREF1 VREF2} extension {xvg1_SX xvg2_SX} side {-1 1} {
        set x [lindex $slot_x $slot]
        mos $name nfet_01v8 1 0.15 [expr {$x - 0.365}] [expr {$switch_y - 0.13}] botc 0
        set vref_strip [expr {$x - 0.22 * $side}]
        set extension_strip [expr {$x + 0.22 * $side}]
        riser $vref_strip $jog_y $switch_y
        via 1 $vref_strip $jog_y
        track $jog_y [list $vref_strip $unit_strip($net)]
        riser $extension_strip [expr {$sink_y + 2.6}] $switch_y
        via 1 $extension_strip [expr {$sink_y + 2.6}]
        lappend points(sink,$extension) $extension_strip
        via 1 $x $act_y
        set act_end($side) $x
    }

    # mirror switches in the sink row's bottom region, under the units and beside the risers
    set trunk_y [expr {$sink_y - 7.3}]
    foreach name {XS11 XS12} x [list [expr {$centre_left + 1.2}] [expr {$centre_right - 1.2}]] \
        riser_x [list $ng_x $rs_x] net {xcore_N11X xcore_N12S} side {-1 1} {
        mos $name nfet_01v8 1 0.15 [expr {$x - 0.365}] [expr {$sink_y - 7.44}] topc 0
        via 1 $x $trunk_y
        set bridge_strip [expr {$x - 0.22 * $side}]
        track [expr {$sink_y - 6.45}] [list $bridge_strip $riser_x] 0.3 metal1

        # the extension strip also reaches down into the mirror row, stepping out around the gate contact
        set strip [expr {$x + 0.22 * $side}]
        lassign [lmap role {sink mirror} {expr {$row_y($role) + [dict get $::wardref_nmos_targets($role) $net]}}] \
            sink_target mirror_target
        riser $strip [expr {$sink_y - 6.0}] $sink_target
        via 1 $strip $sink_target
        lappend points(sink,$net) $strip
        set step [expr {$x + 0.43 * $side}]
        track [expr {$sink_y - 6.85}] [list $strip $step] 0.3 metal1 "" 0.13
        riser $step $mirror_target [expr {$sink_y - 6.7}] 0.26
        via 1 $step $mirror_target
        lappend points(mirror,$net) $step
    }

    # side column risers, the tracks' far ends
    foreach net {xcore_N11X xvg1_SX PG VSS xcore_N12S xvg2_SX} {
        set ends [lsort -real [lmap role {sink mirror} {
            expr {$row_y($role) + [dict get $::wardref_nmos_targets($role) [string map {VSS PG} $net]]}
        }]]
        riser $column($net) [expr {[lindex $ends 0] - 0.16}] [expr {[lindex $ends 1] + 0.16}] 0.32
        if {$net ne "VSS"} {
            lappend points(sink,$net) $column($net)
            lappend points(mirror,$net) $column($net)
        }
    }

    # MBN stack beside the array, the unit on top, gates joined by an li spine
    set stack_x [expr {$right_x + 8.75}]
    foreach k [steps 0 1 10] {
        mos [expr {$k == 9 ? "XMBN" : "XMBN_EXT$k"}] nfet_01v8 2 4 [expr {$stack_x - 2.29}] [expr {2.06 + 3.0 * $k}] \
            topc 0 viagate 0
    }
    riser $stack_x 2.14 29.31 0.17 locali
    riser [expr {$stack_x - 2.145}] 2.5 28.5 0.23 metal1 xcore_PCNX
    tap p [expr {$stack_x + 2.6}] 2.0 [expr {$stack_x + 3.02}] 31.6
    rect metal1 [expr {$stack_x + 2.03}] 2.5 [expr {$stack_x + 2.6}] 31.5
    mcon $stack_x [expr {$sink_y - 1.275}]
    lappend points(sink,NG) $stack_x

    # SBN between the ACT column and the stack, level with the unit
    set sbn_x [expr {$right_x + 5.8}]
    mos XSBN nfet_01v8 1 0.15 [expr {$sbn_x - 0.365}] 29.87 botc 0
    riser [expr {$sbn_x - 0.22}] 27.35 30.0
    rect metal1 [expr {$sbn_x - 0.335}] 27.35 [expr {$stack_x - 2.1}] 27.65
    rect metal1 [expr {$sbn_x + 0.105}] 30.35 [expr {$stack_x - 2.1}] 30.65
    rect metal1 [expr {$column(ACT_right) - 0.16}] 31.16 [expr {$sbn_x + 0.16}] 31.48
    edge_pin $cell PC [expr {$stack_x - 2.145}] 31.2 $height 1

    # tracks, each over the span of its own vias
    foreach key [array names points] {
        lassign [split $key ,] role net
        set y [expr {$row_y($role) + [dict get $::wardref_nmos_targets($role) $net]}]
        set xs [lsort -real -unique $points($key)]
        foreach x $xs {
            if {$x < $left_x - 2.5 || $x > $right_x + 2.5} {via 1 $x $y}
        }
        track $y $xs 0.3 metal2 $net
    }

    # VSS shields over the whole row, tied to the dummy strips, three reaching on to the VSS side column and the stack
    array set shield_end [list mirror,-1.875 $column(VSS) sink,-4.875 $column(VSS)]
    set shield_end(sink,-1.875) [expr {$stack_x + 2.145}]
    foreach role {sink mirror} {
        foreach shield $::wardref_nmos_shields($role) {
            set y [expr {$row_y($role) + $shield}]
            set ends $dummy_strips($role)
            if {[info exists shield_end($role,$shield)]} {lappend ends $shield_end($role,$shield)}
            foreach x $ends {via 1 $x $y}
            track $y $ends 0.3 metal2 VSS
        }
    }

    # ACT: trunk under the sink row, left and right branches to the generator switches
    foreach y [list $trunk_y $act_y] {foreach side {left right} {via 1 $column(ACT_$side) $y}}
    track $trunk_y [list $column(ACT_left) $column(ACT_right)] 0.3 metal2 ACT
    track $act_y [list $column(ACT_left) $act_end(-1)] 0.3 metal2 ACT
    track $act_y [list $act_end(1) $column(ACT_right)] 0.3 metal2 ACT
    riser $column(ACT_left) [expr {$trunk_y - 0.16}] [expr {$act_y + 0.16}] 0.32
    riser $column(ACT_right) [expr {$trunk_y - 0.16}] 32.06 0.32
    edge_pin $cell ACT $column(ACT_right) 31.9 $height 1

    # substrate taps under, between and over the rows
    lassign [list [expr {$left_x - 2.29}] [expr {$right_x + 2.29}]] array_left array_right
    foreach {x0 strip x1} [list $array_left $tap_low $array_right $array_left $tap_middle [expr {$centre_left + 0.3}] \
        [expr {$centre_right - 0.3}] $tap_middle $array_right $array_left $tap_high $array_right] {
        tap p $x0 [lindex $strip 0] $x1 [lindex $strip 1]
    }

    # bottom pins
    edge_pin $cell PG [lindex $slot_x 16] [expr {$mirror_y - 2.475}] 0
    via 1 [lindex $slot_x 2] 0.6
    edge_pin $cell VSS [lindex $slot_x 2] 0.6 0
    set ::wardref_size($cell) [list $width $height]
}

# R1, twelve segments turned to lie along x: from the bottom a dummy, R1A to R1J in series, a dummy
proc wardref_draw_r1 {} {
    set cell [open_cell wardref_r1]
    lassign {0.2 1.3 66.9 12.1 0.83} left bottom width height pitch
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 XR1 l 62.3 nx 12 guard 0

    # the turn keeps the lower left corner in place
    select cell XR1
    clockwise 90
    select clear

    # segment centres and the left edge of the strap column at each end
    set ends [dict create left [expr {$left + 0.03}] right [expr {$left + 66.43 - 0.6}]]
    foreach k [steps 0 1 12] {set centre($k) [expr {$bottom + 0.175 + $pitch * $k}]}
    set tap_low {0.3 0.7}
    set tap_high [list [expr {$centre(11) + 0.775}] [expr {$centre(11) + 1.175}]]

    # series straps at alternate ends (end, segments, net)
    set straps {
        right 1 2 xcore_R9  left 2 3 xcore_R8  right 3 4 xcore_R7  left 4 5 xcore_R6  right 5 6 xcore_R5
        left 6 7 xcore_R4  right 7 8 xcore_R3  left 8 9 xcore_R2  right 9 10 RT  left 10 11 VSS
    }
    foreach {end low high net} $straps {
        set x0 [dict get $ends $end]
        rect metal1 $x0 [expr {$centre($low) - 0.125}] [expr {$x0 + 0.6}] [expr {$centre($high) + 0.125}] $net
        set strap_x($net) [expr {$x0 + 0.3}]
    }

    # dummies: both ends into the nearest tap
    foreach x0 [dict values $ends] {
        set x1 [expr {$x0 + 0.6}]
        rect metal1 $x0 [lindex $tap_low 1] $x1 [expr {$centre(0) + 0.125}]
        rect metal1 $x0 [expr {$centre(11) - 0.125}] $x1 [lindex $tap_high 0]
    }
    set vss_x [expr {$left + 33.23}]
    foreach strip [list $tap_low $tap_high] {
        tap p [expr {$left + 0.2}] [lindex $strip 0] [expr {$left + 66.26}] [lindex $strip 1]
        via 1 $vss_x [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}]
    }

    # pins: RS from R1A's left end, RT from the I-J strap, VSS from the taps, joined over the middle
    edge_pin $cell RS [expr {[dict get $ends left] + 0.3}] $centre(1) $height 1
    edge_pin $cell RT $strap_x(RT) $centre(9) $height 1
    rect metal2 [expr {$vss_x - 0.2}] [expr {[lindex $tap_low 0] + 0.04}] [expr {$vss_x + 0.2}] $height
    edge_pin $cell VSS $vss_x [lindex $tap_high 1] $height
    set ::wardref_size($cell) [list $width $height]
}
