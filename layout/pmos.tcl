# Tracks and shared n-well tap of a low pfet row at y and a high row over the tap (n_high 0 leaves it out). Pads
# keep 0.15 from the gate bars and 0.14 from the tap, and diffusion keeps 0.27 from the tap.
proc pair_plan {y w n_low n_high {pitch 0.46}} {
    set low_tracks [steps [expr {$y + 0.605}] $pitch $n_low]
    set tap_low [expr {$y + 0.5 + $w + 0.27}]
    if {$n_low > 0} {set tap_low [expr {max($tap_low, [lindex $low_tracks end] + 0.3)}]}
    set tap_high [expr {$tap_low + 0.5}]
    set plan [dict create low $y low_tracks $low_tracks tap [list $tap_low $tap_high] top [expr {$tap_high + 0.45}]]
    if {$n_high > 0} {
        set diff_top [expr {max($tap_high + 0.27 + $w, $tap_high + 0.405 + ($n_high - 1) * $pitch)}]
        dict set plan high [expr {$diff_top - 0.31 - $w}]
        dict set plan high_tracks [steps [expr {$diff_top - 0.105}] -$pitch $n_high]
        dict set plan top [expr {$diff_top + 0.5}]
    }
    return $plan
}

# One row of one-sided pfets, each entry {name drain}, sources on VDD. A GATE drain makes a diode and an empty one
# a dummy. Returns the devices and the strips that each track must reach.
proc pmos_row {entries w l x pitch y side tracks tap} {
    set devices {}
    set reach {}
    set near [expr {$side eq "low" ? 0 : 1}]
    set sign [expr {1 - 2 * $near}]
    set tap_edge [expr {[lindex $tap $near] + 0.2 * $sign}]
    foreach entry $entries {
        lassign $entry name drain
        set device [mos_side $name pfet_01v8 $w $l $x $y $side {*}[expr {$drain eq "" ? {viagate 0} : {}}]]
        lassign [dict get $device strips] source_x drain_x
        set diff [dict get $device diff]
        set bar [dict get $device bar]
        lassign $bar bar_low bar_high
        riser $source_x [lindex $diff [expr {1 - $near}]] $tap_edge
        if {[dict exists $tracks VDD] && $drain ne ""} {
            via 1 $source_x [dict get $tracks VDD]
            dict lappend reach VDD $source_x
        }
        if {$drain eq ""} {
            riser $drain_x [lindex $diff [expr {1 - $near}]] $tap_edge
            rect locali [expr {$source_x - 0.085}] [expr {$bar_low + 0.03}] [expr {$x + 0.6}] [expr {$bar_high - 0.03}]
            riser $source_x [expr {[lindex $bar $near] + 0.03 * $sign}] [expr {[lindex $diff $near] + 0.05 * $sign}] \
                0.17 locali
        } elseif {$drain eq "GATE"} {
            riser $drain_x [lindex $diff $near] [lindex $bar $near]
        } else {
            strip_to $drain_x $diff [dict get $tracks $drain]
            via 1 $drain_x [dict get $tracks $drain]
            dict lappend reach $drain $drain_x
        }
        lappend devices $device
        set x [expr {$x + $pitch}]
    }
    return [list $devices $reach]
}

proc wardref_draw_pmos {} {
    set cell [open_cell wardref_pmos]

    # mirror unit map, top row first (capitals are the cross-quad units, x a dummy)
    set mirror_rows {
        {x x x x x x x x x x x x}
        {x b a d a c a c b d b x}
        {x c d b c D B a d a c x}
        {x d b c b A C d a c d x}
        {x a c a d b d b c b a x}
        {x x x x x x x x x x x x}
    }

    # mirror tracks of each row from its gate bar outward, same order as the map
    set mirror_tracks {
        {}
        {VDD xcore_PAX xcore_PBX xvg1_DAX xvg2_DAX}
        {VDD xcore_PAX xcore_PBX xvg1_DAX xvg2_DAX xvg2_DA xcore_PB}
        {VDD xcore_PAX xcore_PBX xvg1_DAX xvg2_DAX xcore_PA xvg1_DA}
        {VDD xcore_PAX xcore_PBX xvg1_DAX xvg2_DAX}
        {}
    }

    # bias unit map, top row first (E is the diode unit)
    set bias_rows {{e e} {e e} {E e} {e e} {e e}}

    # mirror groups by letter (suffix, unit, extension and cascode drain), in the order of the cascodes
    set groups {
        a A xcore_PA xcore_PAX PG
        b B xcore_PB xcore_PBX NG
        c D1 xvg1_DA xvg1_DAX xvg1_DN
        d D2 xvg2_DA xvg2_DAX xvg2_DN
    }

    # floorplan (um)
    lassign {4.85 16.94 5.81 1.19 0.3} unit_pitch bias_pitch cascode_pitch switch_pitch gate_gap
    lassign {0.8 0.35 35.15 35.65 0.4} bias_x pcx_x pc_x cascode_x array_x
    lassign {2.81 3.81 10.81 2.6 0.45} unit_height switch_height cascode_height band_y pin_y
    set array_right [expr {$array_x + 12 * $unit_pitch}]
    lassign [lmap offset {0.45 1.0 1.5} {expr {$array_right + $offset}}] pg_x vdd_x switch_x
    set width [snap [expr {$switch_x + 4 * $switch_pitch + 0.4}]]
    set band_top [expr {$band_y + $cascode_height}]
    set channel_top [expr {$band_top + $gate_gap - 0.25}]
    set array_y [expr {$band_top + 2 * $gate_gap + [dict get [pair_plan 0 2 0 0] top]}]
    set switch_y [expr {$band_top - $switch_height}]
    set pins {}

    # cascodes, and switches under the risers; the cascode gates stay in li for the strips to cross
    lassign {} cascode_devices switch_devices
    foreach {letter suffix unit extension drain} $groups step {0 1 2 3} {
        set x [expr {$switch_x + $step * $switch_pitch}]
        lappend cascode_devices [mos_side MC$suffix pfet_01v8 10 1 [expr {$cascode_x + $step * $cascode_pitch}] \
            $band_y high nf 4 viagate 0]
        lappend switch_devices [mos_side SP$suffix pfet_01v8 3 0.25 $x $switch_y low]
    }
    lassign [dict get [lindex $cascode_devices 0] bar] bar_low bar_high
    set pc_y [expr {($bar_low + $bar_high) / 2.0}]
    set bar_end [lindex [dict get [lindex $cascode_devices end] gate_x] 1]
    rect locali [expr {$pc_x - 0.17}] [expr {$bar_low + 0.03}] $bar_end [expr {$bar_high - 0.03}]
    mcon $pc_x $pc_y

    # unit drain channel over the cascodes
    set channel_y [steps $channel_top -0.46 5]
    set channel [concat {*}[lmap net {VDD xcore_PA xcore_PB xvg1_DA xvg2_DA} y $channel_y {list $net $y}]]
    foreach {letter suffix source extension drain} $groups device $cascode_devices switch $switch_devices {
        lassign [dict get $switch strips] unit_x extension_x
        dict set unit_strips $source $unit_x
        dict set unit_strips $extension $extension_x
        set source_y [dict get $channel $source]
        via 1 $unit_x $source_y
        lassign [dict get $device strips] first second third fourth
        foreach strip_x [dict get $device strips] index {0 1 2 3 4} {
            if {$index % 2 == 0} {
                strip_to $strip_x [dict get $device diff] $source_y
                via 1 $strip_x $source_y
            } else {
                riser $strip_x [expr {$pin_y - 0.15}] [lindex [dict get $device diff] 1]
            }
        }
        track $source_y [list $first $unit_x]
        patch metal2 $first $source_y 0.16 0.15 $source

        # drain joiner and pin
        rect metal1 [expr {$second - 0.115}] [expr {$pin_y - 0.15}] [expr {$fourth + 0.115}] [expr {$pin_y + 0.15}] \
            $drain
        lappend pins $drain $third
    }

    # ACTB strap
    set actb_x [expr {$switch_x + 2 * $switch_pitch + 0.75}]
    lassign [dict get [lindex $switch_devices 0] bar] actb_low actb_high
    rect metal1 [expr {$switch_x + 0.3}] $actb_low [expr {$switch_x + 4 * $switch_pitch - 0.3}] $actb_high
    riser $actb_x [expr {$pin_y - 0.16}] $actb_high 0.3 metal1 ACTB

    # The upper pair of mirror rows is the mirror image of the lower pair, so that both have the same row spacing,
    # and the dummy rows at the top and bottom are mirror images too.
    set plan [pair_plan $array_y 2 [llength [lindex $mirror_tracks end-1]] [llength [lindex $mirror_tracks end-2]]]
    dict with plan {}
    set centre [expr {$top + $gate_gap / 2.0}]
    set upper_tap [lreverse [lmap y $tap {expr {2 * $centre - $y}}]]
    set guard [pair_plan [expr {2 * $centre - $array_y + $gate_gap}] 2 0 0]
    set bottom_tap [lreverse [lmap y [dict get $guard tap] {expr {2 * $centre - $y}}]]
    set row_plan [list [list low [dict get $guard low] {} [dict get $guard tap]] \
        [list high [expr {2 * $centre - $low - $unit_height}] [lmap y $low_tracks {expr {2 * $centre - $y}}] \
            $upper_tap] \
        [list low [expr {2 * $centre - $high - $unit_height}] [lmap y $high_tracks {expr {2 * $centre - $y}}] \
            $upper_tap] \
        [list high $high $high_tracks $tap] [list low $low $low_tracks $tap] \
        [list high [expr {$array_y - $gate_gap - $unit_height}] {} $bottom_tap]]

    set dummies -1
    foreach cells $mirror_rows nets $mirror_tracks row $row_plan {
        lassign $row side y track_ys tap
        set tracks {}
        foreach net $nets track_y $track_ys {
            dict set tracks $net $track_y
            dict lappend levels $net $track_y
        }
        set entries [lmap letter $cells {
            set index [lsearch -exact $groups [string tolower $letter]]
            lassign [lrange $groups $index+1 $index+3] suffix unit extension
            if {$letter eq "x"} {
                list DUMMY[incr dummies] ""
            } elseif {[string is upper $letter]} {
                list MP$suffix $unit
            } else {
                list MP${suffix}_EXT[expr {[incr count($suffix)] - 1}] $extension
            }
        }]
        lassign [pmos_row $entries 2 4 $array_x $unit_pitch $y $side $tracks $tap] devices reach

        # row tracks out to the risers
        dict for {net strips} $reach {
            set end [expr {$net eq "VDD" ? $vdd_x : [dict get $unit_strips $net]}]
            via 1 $end [dict get $tracks $net]
            track [dict get $tracks $net] [list {*}$strips $end]
        }
        if {[llength $nets] > 0} {lappend straps [dict get [lindex $devices 1] bar]}
        tap n $array_x [lindex $tap 0] $array_right [lindex $tap 1]
    }

    # mirror gate straps, PG riser down to its pin
    set strap_x [expr {$array_x + $unit_pitch + 0.49}]
    lassign $straps top_strap upper_strap lower_strap bottom_strap
    foreach {from to} [list $top_strap $top_strap $lower_strap $upper_strap $bottom_strap $bottom_strap] {
        rect metal1 $strap_x [lindex $from 0] [expr {$pg_x + 0.15}] [lindex $to 1]
    }
    riser $pg_x [expr {$pin_y - 0.15}] [lindex $top_strap 1] 0.3 metal1 PG
    lappend pins PG $pg_x

    # switch strips up to the highest track of their nets
    foreach {letter suffix unit extension drain} $groups device $switch_devices {
        foreach net [list $unit $extension] {
            set top [tcl::mathfunc::max [dict get $channel VDD] {*}[dict get $levels $net]]
            riser [dict get $unit_strips $net] [lindex [dict get $device diff] 1] [expr {$top + 0.16}]
        }
        patch metal1 [dict get $unit_strips $extension] $array_y 0.115 0.2 $extension
    }

    # VDD riser
    lassign [dict get $guard tap] guard_low guard_high
    rect metal1 $array_right $guard_low $vdd_x $guard_high
    riser $vdd_x [expr {$pin_y - 0.16}] $guard_high 0.3 metal1 VDD
    via 1 $vdd_x [dict get $channel VDD]
    lappend pins VDD $vdd_x

    # Bias rows in three pairs, the top one single. The lower bias taps reach VDD through the top one by li under
    # the PCX riser and a metal1 spine left of it, or their sources would see VDD only by the well.
    lassign [list $band_y -1 -1 0 [lreverse $bias_rows]] y extensions row_index pcx_top rows
    set spine [expr {$bias_x - 1.4}]
    foreach high_rows {2 2 0} {
        set pair [pair_plan $y 1 2 $high_rows]
        lappend bias_plans $pair
        set y [expr {[dict get $pair top] + $gate_gap}]
        set tap [dict get $pair tap]
        tap n $bias_x [lindex $tap 0] [expr {$bias_x + 2 * $bias_pitch}] [lindex $tap 1]
        rect locali [expr {$spine - 0.17}] [lindex $tap 0] [expr {$bias_x + 0.2}] [lindex $tap 1]
        mcon $spine [expr {([lindex $tap 0] + [lindex $tap 1]) / 2.0}]
        foreach side [lrange {low high} 0 [expr {$high_rows > 0}]] {
            lassign [dict get $pair ${side}_tracks] vdd_y pcx_y
            set tracks [dict create VDD $vdd_y xcore_PCX $pcx_y]
            set entries [lmap letter [lindex $rows [incr row_index]] {
                expr {$letter eq "E" ? {MB GATE} : [list MB_EXT[incr extensions] xcore_PCX]}
            }]
            set row [pmos_row $entries 1 16 $bias_x $bias_pitch [dict get $pair $side] $side $tracks $tap]
            dict for {net strips} [lindex $row 1] {
                if {$net eq "xcore_PCX"} {
                    lappend strips $pcx_x
                    via 1 $pcx_x [dict get $tracks $net]
                    set pcx_top [expr {max($pcx_top, [dict get $tracks $net])}]
                }
                track [dict get $tracks $net] $strips
            }
            lappend bias_straps [dict get [lindex $row 0 0] bar]
        }
    }
    lassign $bias_straps first second third fourth fifth
    rect metal1 [expr {$bias_x + 0.4}] [lindex $first 0] [expr {$pc_x + 0.15}] [lindex $first 1]
    rect metal1 [expr {$bias_x + 0.49}] [lindex $second 0] [expr {$pc_x + 0.15}] [lindex $third 1]
    rect metal1 [expr {$bias_x + 0.49}] [lindex $fourth 0] [expr {$pc_x + 0.15}] [lindex $fifth 1]
    riser $pc_x [expr {$pin_y - 0.16}] [expr {$pc_y + 0.17}] 0.3 metal1 PC
    lappend pins PC $pc_x

    riser $spine [expr {[lindex [dict get [lindex $bias_plans 0] tap] 0] + 0.08}] \
        [expr {[lindex [dict get [lindex $bias_plans end] tap] 1] - 0.08}] 0.34

    # top bias tap to the supply track and the bottom dummy tap
    set supply_y [dict get $channel VDD]
    track $supply_y [list [expr {$bias_x + 0.5}] $vdd_x]
    for {set x [expr {$bias_x + 0.5}]} {$x < $bias_x + 2 * $bias_pitch} {set x [expr {$x + 8.0}]} {
        riser $x [lindex [dict get [lindex $bias_plans end] tap] 1] [expr {[lindex $bottom_tap 0] + 0.1}] 0.32
        via 1 $x $supply_y
    }

    # bias switch outside the well
    set bias_switch [mos XSB nfet_01v8 1 0.15 $bias_x 0.6 topc 0]
    lassign [dict get $bias_switch strips] source_x drain_x
    lassign [dict get $bias_switch diff] diff_low diff_high
    set jog_y [expr {($diff_low + $diff_high) / 2.0}]
    riser $pcx_x [expr {$jog_y - 0.15}] [expr {$pcx_top + 0.16}] 0.3
    rect metal1 [expr {$pcx_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$source_x + 0.115}] [expr {$jog_y + 0.15}] \
        xcore_PCX
    riser $drain_x $diff_high [expr {[lindex $first 0] + 0.1}]
    set act_x [lindex [dict get $bias_switch centres] 0 0]
    riser $act_x [expr {$pin_y - 0.16}] [lindex [dict get $bias_switch gate_low] 1] 0.29 metal1 ACT
    lappend pins ACT $act_x

    # substrate tap
    set vss_x [expr {$bias_x + 1.35}]
    tap p [expr {$vss_x - 0.2}] [expr {$pin_y - 0.16}] [expr {$vss_x + 0.2}] [expr {$diff_high - 0.1}]
    tag VSS metal1 [expr {$vss_x - 0.2}] $diff_low [expr {$vss_x + 0.2}] $diff_high
    lappend pins VSS $vss_x

    # pins, ACTB right of VDD
    foreach {net x} [list {*}$pins ACTB $actb_x] {edge_pin $cell $net $x $pin_y 0 1}

    # n-well over every pfet
    set height [snap [expr {$guard_high + 0.2}]]
    rect nwell 0 [expr {$band_y - 0.2}] $width $height
    set ::wardref_size($cell) [list $width $height]
}
