# A kit mos with its gate contact on one side only, low (below the channel) or high, so that its source and drain
# strips can leave on the other side. mos reports the geometry of a device with both contacts, and a high device
# comes out lower by the missing bottom contact, so its diffusion, gate bar and centres are moved down to match.
proc mos_side {name model w l x y side args} {
    if {$side eq "low"} {
        set device [mos $name $model $w $l $x $y {*}$args topc 0]
        dict set device bar [dict get $device gate_low]
    } else {
        set device [mos $name $model $w $l $x $y {*}$args botc 0]
        dict set device bar [dict get $device gate_high]
    }
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    set height [expr {($y1 - $y0) * [magic::i2u 1]}]
    set shift [expr {$side eq "low" ? 0 : [dict get $device height] - $height}]
    foreach key {diff bar} {
        dict set device $key [lmap value [dict get $device $key] {expr {$value - $shift}}]
    }
    dict set device centres [lmap centre [dict get $device centres] {
        list [lindex $centre 0] [expr {[lindex $centre 1] - $shift}]
    }]
    dict set device height $height
    return $device
}

# metal1 strip on a source or drain contact column, and a 0.3 um metal1 riser or metal2 track
proc strip {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc riser {x y0 y1} {
    rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

proc track {y x0 x1} {
    rect metal2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.15}]
}

# via1 cuts are collected and painted after all wiring so that no later rectangle splits them
proc via_later {x y} {
    lappend ::late_vias [list $x $y]
}

proc place_vias {} {
    foreach cut $::late_vias {
        via 1 {*}$cut
    }
    set ::late_vias {}
}

# Track centres and tap of a pair of one-sided pfet rows of width w that share an n-well tap: the low row at y
# with n_low tracks above its gate bar, the tap, and the high row with n_high tracks below its gate bar (n_high 0
# leaves the high row out). Pads keep 0.15 um from the gate bars and 0.14 um from the tap, and diffusion keeps
# 0.27 um from the tap.
proc pair_plan {y w n_low n_high {pitch 0.46}} {
    set low_tracks {}
    for {set i 0} {$i < $n_low} {incr i} {
        lappend low_tracks [expr {$y + 0.605 + $i * $pitch}]
    }
    set tap_low [expr {$y + 0.5 + $w + 0.27}]
    if {$n_low > 0} {
        set tap_low [expr {max($tap_low, [lindex $low_tracks end] + 0.3)}]
    }
    set tap_high [expr {$tap_low + 0.5}]
    set plan [dict create low $y low_tracks $low_tracks tap [list $tap_low $tap_high] top [expr {$tap_high + 0.45}]]
    if {$n_high > 0} {
        set diff_top [expr {max($tap_high + 0.27 + $w, $tap_high + 0.405 + ($n_high - 1) * $pitch)}]
        set high_tracks {}
        for {set i 0} {$i < $n_high} {incr i} {
            lappend high_tracks [expr {$diff_top - 0.105 - $i * $pitch}]
        }
        dict set plan high [expr {$diff_top - 0.31 - $w}]
        dict set plan high_tracks $high_tracks
        dict set plan top [expr {$diff_top + 0.5}]
    }
    return $plan
}

# One row of one-sided pfets at a fixed pitch. Each entry is {name source drain}: the source strip runs to the tap
# and takes a via on the source's track if the row has one, the drain strip reaches its own track. A drain named
# GATE ties to the gate bar (a diode), and an empty drain makes a dummy with every terminal on the source.
# Returns the devices and, for each net, the strip positions that its track must reach.
proc pmos_row {entries w l x pitch y side tracks tap} {
    lassign $tap tap_low tap_high
    set devices {}
    set reach [dict create]
    foreach entry $entries {
        lassign $entry name source drain
        set extra [expr {$drain eq "" ? {viagate 0} : {}}]
        set device [mos_side $name pfet_01v8 $w $l $x $y $side {*}$extra]
        lassign [dict get $device strips] source_x drain_x
        lassign [dict get $device diff] diff_low diff_high
        lassign [dict get $device bar] bar_low bar_high
        if {$side eq "low"} {
            set edge $diff_high
            set tap_edge [expr {$tap_low + 0.2}]
        } else {
            set edge $diff_low
            set tap_edge [expr {$tap_high - 0.2}]
        }
        strip $source_x $edge $tap_edge
        if {[dict exists $tracks $source] && $drain ne ""} {
            via_later $source_x [dict get $tracks $source]
            dict lappend reach $source $source_x
        }
        if {$drain eq ""} {
            strip $drain_x $edge $tap_edge
            set li_low [expr {$bar_low + 0.03}]
            set li_high [expr {$bar_high - 0.03}]
            rect locali [expr {$source_x - 0.085}] $li_low [expr {$x + 0.6}] $li_high
            if {$side eq "low"} {
                rect locali [expr {$source_x - 0.085}] $li_low [expr {$source_x + 0.085}] [expr {$diff_low + 0.05}]
            } else {
                rect locali [expr {$source_x - 0.085}] [expr {$diff_high - 0.05}] [expr {$source_x + 0.085}] $li_high
            }
        } elseif {$drain eq "GATE"} {
            if {$side eq "low"} {
                strip $drain_x $bar_low $diff_low
            } else {
                strip $drain_x $diff_high $bar_high
            }
        } else {
            set track_y [dict get $tracks $drain]
            strip $drain_x [expr {min($track_y - 0.16, $diff_low)}] [expr {max($track_y + 0.16, $diff_high)}]
            via_later $drain_x $track_y
            dict lappend reach $drain $drain_x
        }
        lappend devices $device
        set x [expr {$x + $pitch}]
    }
    return [list $devices $reach]
}

proc mirror_range {range centre} {
    return [lreverse [lmap value $range {expr {2 * $centre - $value}}]]
}

proc wardref_draw_pmos {} {
    load wardref_pmos
    set cell wardref_pmos
    set ::late_vias {}
    set ::wardref_pins($cell) {}

    # mirror unit map, top row first (capitals are the cross-quad units, x a dummy)
    set mirror_rows {
        {x x x x x x x x x x x x}
        {x b a d a c a c b d b x}
        {x c d b c D B a d a c x}
        {x d b c b A C d a c d x}
        {x a c a d b d b c b a x}
    }
    set mirror_groups {a MPA b MPB c MPD1 d MPD2}
    set mirror_drains {
        MPA {xcore_PA xcore_PAX} MPB {xcore_PB xcore_PBX}
        MPD1 {xvg1_DA xvg1_DAX} MPD2 {xvg2_DA xvg2_DAX}
    }

    # mirror tracks of each row from its gate bar outward, same order as the map
    set mirror_tracks {
        {}
        {VDD xcore_PAX xcore_PBX xvg1_DAX xvg2_DAX}
        {VDD xcore_PAX xcore_PBX xvg1_DAX xvg2_DAX xvg2_DA xcore_PB}
        {VDD xcore_PAX xcore_PBX xvg1_DAX xvg2_DAX xcore_PA xvg1_DA}
        {VDD xcore_PAX xcore_PBX xvg1_DAX xvg2_DAX}
    }

    # bias unit map, top row first (E is the diode unit)
    set bias_rows {
        {e e}
        {e e}
        {E e}
        {e e}
        {e e}
    }

    # cascodes and switches, left to right
    set cascodes {
        MCA xcore_PA PG
        MCB xcore_PB NG
        MCD1 xvg1_DA xvg1_DN
        MCD2 xvg2_DA xvg2_DN
    }
    set switches {
        SPA xcore_PA xcore_PAX
        SPB xcore_PB xcore_PBX
        SPD1 xvg1_DA xvg1_DAX
        SPD2 xvg2_DA xvg2_DAX
    }
    set followers {SF1 xvg1_FX SF2 xvg2_FX}

    # floorplan (um)
    set unit_pitch 4.85
    set bias_pitch 16.94
    set cascode_pitch 5.81
    set switch_pitch 1.19
    set gate_gap 0.3
    set pin_y 0.45
    set bias_x 0.8
    set pcx_x 0.35
    set pc_x 35.15
    set cascode_x 35.65
    set array_x 0.4
    set array_right [expr {$array_x + 12 * $unit_pitch}]
    set pg_x [expr {$array_right + 0.4}]
    set vdd_x [expr {$array_right + 1.0}]
    set switch_x [expr {$array_right + 1.5}]
    set width [snap [expr {$switch_x + 4 * $switch_pitch + 0.4}]]
    set unit_height 2.81
    set switch_height 3.81
    set cascode_height 10.81
    set band_y 2.6
    set band_top [expr {$band_y + $cascode_height}]
    set array_y [expr {$band_top + $gate_gap}]

    # The cascode gate contacts are left in local interconnect so that source and drain strips can cross them.
    set cascode_devices {}
    set x $cascode_x
    foreach {name source drain} $cascodes {
        set device [mos_side $name pfet_01v8 10 1 $x $band_y high nf 4 viagate 0]
        lappend cascode_devices $device
        set x [expr {$x + $cascode_pitch}]
    }
    lassign [dict get [lindex $cascode_devices 0] bar] bar_low bar_high
    set pc_y [expr {($bar_low + $bar_high) / 2.0}]
    set bar_end [lindex [dict get [lindex $cascode_devices end] gate_x] 1]
    rect locali [expr {$pc_x - 0.17}] [expr {$bar_low + 0.03}] $bar_end [expr {$bar_high - 0.03}]
    mcon $pc_x $pc_y

    # switches under the risers, followers below them with their gates facing
    set switch_devices {}
    set x $switch_x
    set switch_y [expr {$band_top - $switch_height}]
    foreach {name unit extension} $switches {
        lappend switch_devices [mos_side $name pfet_01v8 3 0.25 $x $switch_y low]
        set x [expr {$x + $switch_pitch}]
    }
    set follower_devices {}
    set x $switch_x
    set follower_y [expr {$switch_y - $gate_gap - $switch_height}]
    foreach {name drain} $followers {
        lappend follower_devices [mos_side $name pfet_01v8 3 0.25 $x $follower_y high]
        set x [expr {$x + $switch_pitch}]
    }

    # unit drain channel over the cascodes
    set channel_nets {VDD xcore_PA xcore_PB xvg1_DA xvg2_DA}
    set channel [dict create]
    set y [expr {$array_y - 0.25}]
    foreach net $channel_nets {
        dict set channel $net $y
        set y [expr {$y - 0.46}]
    }
    set unit_strips [dict create]
    foreach {name unit extension} $switches device $switch_devices {
        lassign [dict get $device strips] unit_x extension_x
        dict set unit_strips $unit $unit_x
        dict set unit_strips $extension $extension_x
        via_later $unit_x [dict get $channel $unit]
    }
    foreach {name source drain} $cascodes device $cascode_devices {
        lassign [dict get $device diff] diff_low diff_high
        set source_y [dict get $channel $source]
        set left [dict get $unit_strips $source]
        foreach strip_x [dict get $device strips] index {0 1 2 3 4} {
            if {$index % 2 == 0} {
                strip $strip_x $diff_low [expr {max($diff_high, $source_y + 0.16)}]
                via_later $strip_x $source_y
                set left [expr {min($left, $strip_x)}]
            } elseif {$drain eq "PG"} {
                strip $strip_x [expr {$pin_y - 0.15}] [expr {$array_y + 0.2}]
            } else {
                strip $strip_x [expr {$pin_y - 0.15}] $diff_high
            }
        }
        track $source_y $left [dict get $unit_strips $source]
        tag $source metal2 [expr {$left - 0.16}] [expr {$source_y - 0.15}] [expr {$left + 0.16}] \
            [expr {$source_y + 0.15}]

        # drain joiner and pin
        lassign [dict get $device strips] first second third fourth
        rect metal1 [expr {$second - 0.115}] [expr {$pin_y - 0.15}] [expr {$fourth + 0.115}] [expr {$pin_y + 0.15}]
        tag $drain metal1 [expr {$second - 0.115}] [expr {$pin_y - 0.15}] [expr {$fourth + 0.115}] \
            [expr {$pin_y + 0.15}]
        via_later $third $pin_y
        edge_pin $cell $drain $third $pin_y 0
    }

    # ACTB strap and pin
    set actb_x [expr {$switch_x + 2 * $switch_pitch + 0.75}]
    set actb_low [lindex [dict get [lindex $follower_devices 0] bar] 0]
    set actb_high [lindex [dict get [lindex $switch_devices 0] bar] 1]
    rect metal1 [expr {$switch_x + 0.3}] $actb_low [expr {$switch_x + 4 * $switch_pitch - 0.3}] $actb_high
    riser $actb_x [expr {$pin_y - 0.16}] $actb_high
    tag ACTB metal1 [expr {$actb_x - 0.15}] $actb_low [expr {$actb_x + 0.15}] $actb_high
    via_later $actb_x $pin_y

    # follower drains and supply jumper
    set jumper_y [expr {$follower_y + 1.8}]
    foreach {name drain} $followers device $follower_devices {
        lassign [dict get $device strips] source_x drain_x
        lassign [dict get $device diff] diff_low diff_high
        strip $drain_x [expr {$pin_y - 0.15}] $diff_high
        tag $drain metal1 [expr {$drain_x - 0.115}] $diff_low [expr {$drain_x + 0.115}] $diff_high
        via_later $drain_x $pin_y
        via_later $source_x $jumper_y
        set jumper_end $source_x
    }
    track $jumper_y $vdd_x $jumper_end
    via_later $vdd_x $jumper_y

    # The upper pair of mirror rows is the mirror image of the lower pair, so that both have the same row spacing.
    set plan [pair_plan $array_y 2 [llength [lindex $mirror_tracks end]] [llength [lindex $mirror_tracks end-1]]]
    set centre [expr {[dict get $plan top] + $gate_gap / 2.0}]
    set upper_tap [mirror_range [dict get $plan tap] $centre]
    set guard [pair_plan [expr {2 * $centre - $array_y + $gate_gap}] 2 0 0]
    set row_plan [list \
        [list low [dict get $guard low] {} [dict get $guard tap]] \
        [list high [expr {2 * $centre - [dict get $plan low] - $unit_height}] \
            [lmap y [dict get $plan low_tracks] {expr {2 * $centre - $y}}] $upper_tap] \
        [list low [expr {2 * $centre - [dict get $plan high] - $unit_height}] \
            [lmap y [dict get $plan high_tracks] {expr {2 * $centre - $y}}] $upper_tap] \
        [list high [dict get $plan high] [dict get $plan high_tracks] [dict get $plan tap]] \
        [list low [dict get $plan low] [dict get $plan low_tracks] [dict get $plan tap]]]

    set count [dict create MPA 0 MPB 0 MPD1 0 MPD2 0]
    set dummies 0
    set straps {}
    foreach cells $mirror_rows nets $mirror_tracks row $row_plan {
        lassign $row side y track_ys tap
        set tracks [dict create]
        foreach net $nets track_y $track_ys {
            dict set tracks $net $track_y
        }
        set entries {}
        foreach letter $cells {
            if {$letter eq "x"} {
                lappend entries [list DUMMY$dummies VDD ""]
                incr dummies
                continue
            }
            set group [dict get $mirror_groups [string tolower $letter]]
            lassign [dict get $mirror_drains $group] unit_drain extension_drain
            if {[string is upper $letter]} {
                lappend entries [list $group VDD $unit_drain]
            } else {
                lappend entries [list ${group}_EXT[dict get $count $group] VDD $extension_drain]
                dict incr count $group
            }
        }
        lassign [pmos_row $entries 2 4 $array_x $unit_pitch $y $side $tracks $tap] devices reach

        # row tracks out to the risers
        dict for {net strips} $reach {
            set track_y [dict get $tracks $net]
            if {$net eq "VDD"} {
                set end $vdd_x
                via_later $vdd_x $track_y
            } else {
                set end [dict get $unit_strips $net]
                via_later $end $track_y
            }
            track $track_y [tcl::mathfunc::min {*}$strips] $end
        }
        if {[llength $nets] > 0} {
            lappend straps [dict get [lindex $devices 1] bar]
        }
        tap n $array_x [lindex $tap 0] $array_right [lindex $tap 1]
    }

    # mirror gate straps and PG riser
    set strap_x [expr {$array_x + $unit_pitch + 0.49}]
    lassign $straps top_strap upper_strap lower_strap bottom_strap
    rect metal1 $strap_x [lindex $top_strap 0] [expr {$pg_x + 0.15}] [lindex $top_strap 1]
    rect metal1 $strap_x [lindex $lower_strap 0] [expr {$pg_x + 0.15}] [lindex $upper_strap 1]
    rect metal1 $strap_x [lindex $bottom_strap 0] [expr {$pg_x + 0.15}] [lindex $bottom_strap 1]
    riser $pg_x [lindex $bottom_strap 0] [lindex $top_strap 1]
    tag PG metal1 [expr {$pg_x - 0.15}] [lindex $bottom_strap 0] [expr {$pg_x + 0.15}] [lindex $top_strap 1]

    # switch strips as risers
    foreach {name unit extension} $switches device $switch_devices {
        foreach net [list $unit $extension] {
            set strip_x [dict get $unit_strips $net]
            set top [dict get $channel VDD]
            foreach nets $mirror_tracks row $row_plan {
                set index [lsearch $nets $net]
                if {$index >= 0} {
                    set top [expr {max($top, [lindex $row 2 $index])}]
                }
            }
            strip $strip_x [lindex [dict get $device diff] 1] [expr {$top + 0.16}]
            if {$net eq $extension} {
                tag $net metal1 [expr {$strip_x - 0.115}] [expr {$array_y - 0.2}] [expr {$strip_x + 0.115}] \
                    [expr {$array_y + 0.2}]
            }
        }
    }

    # VDD riser and pin
    lassign [dict get $guard tap] guard_low guard_high
    rect metal1 $array_right $guard_low $vdd_x $guard_high
    riser $vdd_x [expr {$pin_y - 0.16}] $guard_high
    tag VDD metal1 [expr {$vdd_x - 0.15}] [expr {$array_y - 1.0}] [expr {$vdd_x + 0.15}] [expr {$array_y - 0.5}]
    via_later $vdd_x [dict get $channel VDD]
    via_later $vdd_x $pin_y
    edge_pin $cell VDD $vdd_x $pin_y 0

    # bias rows in three pairs, the top one single
    set bias_plans {}
    set y $band_y
    foreach rows {2 2 0} {
        set pair [pair_plan $y 1 2 $rows]
        lappend bias_plans $pair
        set y [expr {[dict get $pair top] + $gate_gap}]
    }
    set row_plan {}
    foreach pair $bias_plans {
        lappend row_plan [list low [dict get $pair low] [dict get $pair low_tracks] [dict get $pair tap]]
        if {[dict exists $pair high]} {
            lappend row_plan [list high [dict get $pair high] [dict get $pair high_tracks] [dict get $pair tap]]
        }
    }
    set extensions 0
    set bias_straps {}
    set pcx_top 0
    foreach cells [lreverse $bias_rows] row $row_plan {
        lassign $row side y track_ys tap
        set tracks [dict create VDD [lindex $track_ys 0] xcore_PCX [lindex $track_ys 1]]
        set entries {}
        foreach letter $cells {
            if {$letter eq "E"} {
                lappend entries {MB VDD GATE}
            } else {
                lappend entries [list MB_EXT$extensions VDD xcore_PCX]
                incr extensions
            }
        }
        lassign [pmos_row $entries 1 16 $bias_x $bias_pitch $y $side $tracks $tap] devices reach
        dict for {net strips} $reach {
            set track_y [dict get $tracks $net]
            if {$net eq "xcore_PCX"} {
                track $track_y $pcx_x [tcl::mathfunc::max {*}$strips]
                via_later $pcx_x $track_y
                set pcx_top [expr {max($pcx_top, $track_y)}]
            } else {
                track $track_y [tcl::mathfunc::min {*}$strips] [tcl::mathfunc::max {*}$strips]
            }
        }
        lappend bias_straps [dict get [lindex $devices 0] bar]
        if {$side eq "low"} {
            tap n $bias_x [lindex $tap 0] [expr {$bias_x + 2 * $bias_pitch}] [lindex $tap 1]
        }
    }
    lassign $bias_straps first second third fourth fifth
    rect metal1 [expr {$bias_x + 0.4}] [lindex $first 0] [expr {$pc_x + 0.15}] [lindex $first 1]
    rect metal1 [expr {$bias_x + 0.49}] [lindex $second 0] [expr {$pc_x + 0.15}] [lindex $third 1]
    rect metal1 [expr {$bias_x + 0.49}] [lindex $fourth 0] [expr {$pc_x + 0.15}] [lindex $fifth 1]
    riser $pc_x [expr {$pin_y - 0.16}] [expr {$pc_y + 0.17}]
    tag PC metal1 [expr {$pc_x - 0.15}] [lindex $first 1] [expr {$pc_x + 0.15}] [lindex $second 0]
    via_later $pc_x $pin_y
    edge_pin $cell PC $pc_x $pin_y 0

    # The lower bias taps reach the supply through the top one, or their sources would see VDD only by the well.
    # Their local interconnect runs under the PCX riser to a metal1 spine left of it.
    set spine [expr {$bias_x - 1.4}]
    foreach plan $bias_plans {
        lassign [dict get $plan tap] tap_low tap_high
        rect locali [expr {$spine - 0.17}] $tap_low [expr {$bias_x + 0.2}] $tap_high
        mcon $spine [expr {($tap_low + $tap_high) / 2.0}]
    }
    rect metal1 [expr {$spine - 0.17}] [expr {[lindex [dict get [lindex $bias_plans 0] tap] 0] + 0.08}] \
        [expr {$spine + 0.17}] [expr {[lindex [dict get [lindex $bias_plans end] tap] 1] - 0.08}]

    # top bias tap to the supply track
    set supply_y [dict get $channel VDD]
    set bias_tap [dict get [lindex $bias_plans end] tap]
    track $supply_y [expr {$bias_x + 0.5}] $vdd_x
    for {set x [expr {$bias_x + 0.5}]} {$x < $bias_x + 2 * $bias_pitch} {set x [expr {$x + 8.0}]} {
        rect metal1 [expr {$x - 0.16}] [lindex $bias_tap 1] [expr {$x + 0.16}] [expr {$supply_y + 0.16}]
        via_later $x $supply_y
    }

    # bias switch outside the well
    set bias_switch [mos XSB nfet_01v8 1 0.15 $bias_x 0.6 topc 0]
    lassign [dict get $bias_switch strips] source_x drain_x
    lassign [dict get $bias_switch diff] diff_low diff_high
    set jog_y [expr {($diff_low + $diff_high) / 2.0}]
    riser $pcx_x [expr {$jog_y - 0.15}] [expr {$pcx_top + 0.16}]
    rect metal1 [expr {$pcx_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$source_x + 0.115}] [expr {$jog_y + 0.15}]
    tag xcore_PCX metal1 [expr {$pcx_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$pcx_x + 0.15}] [expr {$jog_y + 0.15}]
    strip $drain_x $diff_high [expr {[lindex $first 0] + 0.1}]
    lassign [dict get $bias_switch gate_low] gate_low gate_high
    set act_x [lindex [dict get $bias_switch centres] 0 0]
    rect metal1 [expr {$act_x - 0.145}] [expr {$pin_y - 0.16}] [expr {$act_x + 0.145}] $gate_high
    tag ACT metal1 [expr {$act_x - 0.145}] $gate_low [expr {$act_x + 0.145}] $gate_high
    via_later $act_x $pin_y
    edge_pin $cell ACT $act_x $pin_y 0

    # substrate tap
    set vss_x [expr {$bias_x + 1.35}]
    tap p [expr {$vss_x - 0.2}] [expr {$pin_y - 0.16}] [expr {$vss_x + 0.2}] [expr {$diff_high - 0.1}]
    tag VSS metal1 [expr {$vss_x - 0.2}] $diff_low [expr {$vss_x + 0.2}] $diff_high
    via_later $vss_x $pin_y
    edge_pin $cell VSS $vss_x $pin_y 0

    # switched pins, right of VDD
    foreach {name drain} $followers device $follower_devices {
        edge_pin $cell $drain [lindex [dict get $device strips] 1] $pin_y 0
    }
    edge_pin $cell ACTB $actb_x $pin_y 0

    # n-well over every pfet
    set height [snap [expr {$guard_high + 0.2}]]
    rect nwell 0 [expr {$band_y - 0.2}] $width $height

    place_vias
    set ::wardref_size($cell) [list $width $height]
}
