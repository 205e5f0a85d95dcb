# the height of a net's track in a target list {net y layer ...}, or of the track skip entries on
proc level {targets net {skip 1}} {
    return [lindex $targets [expr {[lsearch -exact $targets $net] + $skip}]]
}

proc wardref_draw_pair {index} {
    set cell [open_cell wardref_pair$index]

    # unit map, top row first: kind, gate contact side, metal2 tracks over the diffusion, devices from the left
    set map {
        {D low {VSS 0.32 DX 1.67}
            {DUMMY2 MD_EXT4 MD_EXT5 MD_EXT6 MD_EXT7 MD_EXT8 DUMMY3}}
        {F low {VSS 0.475 VREF 0.935 VSS 1.395 FS 1.855 VDD 2.315 VSS 2.775}
            {DUMMY4 MF_EXT0 MF_EXT1 MF_EXT2 MF_EXT3 MF_EXT4 MF MF_EXT5 MF_EXT6 MF_EXT7 MF_EXT8 DUMMY5}}
        {D high {DX -0.3 VSS 1.6}
            {DUMMY0 MD_EXT0 MD_EXT1 MD MD_EXT2 MD_EXT3 DUMMY1}}
    }
    set rows [lreverse $map]
    set kinds {D {nfet_01v8 2 4} F {nfet_01v8_lvt 3.25 2}}
    set terminals {MD {VSS DN} MD_EXT {VSS DX} MF {VREF VDD} MF_EXT {FS VDD}}
    set device_gap 0.3

    # Facing gate contacts of neighbouring rows need 1.19 between the diffusions to keep their npc 0.27 apart.
    # With equal gaps the two D rows sit symmetric about the F row, which gives D and F one y centroid.
    set row_gap 1.19

    # from the bottom: tap, switch SD, the lower DX track, then the rows
    set bottom_tap {0.16 0.5}
    set switch_y 1.12
    lassign {{} 2.6 0} row_y y span
    foreach row $rows {
        lassign $row kind side tracks devices
        lassign [dict get $kinds $kind] model w l
        lappend row_y $y
        set span [expr {max($span, [llength $devices] * ($l + 0.58 + $device_gap) - $device_gap)}]
        set top_diff [expr {$y + $w}]
        set y [expr {$top_diff + $row_gap}]
    }
    set top_tap [list [expr {$top_diff + 0.62}] [expr {$top_diff + 0.96}]]
    set height [snap [expr {[lindex $top_tap 1] + 0.16}]]

    # columns: DX, VSS and the DN pin left of the array, the VREF and VDD pins right of it in one column (VREF
    # leaves downward and VDD upward, and FS passes between them to the switch SF beyond)
    set left 1.68
    set right [expr {$left + $span}]
    set centre [expr {$left + $span / 2.0}]
    lassign [lmap offset {0.32 0.78 1.28} {expr {$left - $offset}}] dx_x vss_x dn_x
    lassign [lmap offset {0.36 0.36 1.5} {expr {$right + $offset}}] vref_x vdd_x follower_switch_x
    set width [snap [expr {$right + 2.44}]]

    # substrate taps along the bottom and top edges
    foreach strip [list $bottom_tap $top_tap] {
        lassign $strip y0 y1
        tap p 0.15 $y0 [expr {$width - 0.15}] $y1
        rect metal1 0 $y0 $width $y1
    }
    lassign [lmap strip [list $bottom_tap $top_tap] {expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}}] \
        bottom_tap_y top_tap_y

    # one metal1 band joins the facing gates of the lower D and the F row, the upper D row has a line of its own
    lassign $row_y lower_y middle_y upper_y
    set band [list [expr {$lower_y + [lindex [dict get $kinds D] 1] + 0.16}] [expr {$middle_y - 0.16}]]
    set band_y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    set outer_targets [list [list VSS $bottom_tap_y metal1 DN $band_y metal1] {} [list VSS $top_tap_y metal1]]

    # devices, each strip drawn on to the tracks of its net
    lassign {} points unit_bars row_tracks
    foreach row $rows y $row_y extra $outer_targets {
        lassign $row kind side tracks devices
        lassign [dict get $kinds $kind] model w l
        set targets [concat {*}[lmap {net offset} $tracks {list $net [snap [expr {$y + $offset}]] metal2}]]
        lappend row_tracks $targets
        lappend targets {*}$extra
        set pitch [expr {$l + 0.58 + $device_gap}]
        set x [expr {$centre - ([llength $devices] * $pitch - $device_gap) / 2.0}]
        set bar_x {}
        foreach name $devices slot [steps 0 1 [llength $devices]] {
            set dummy [string match DUMMY* $name]
            set device_side [expr {$dummy ? [dict get {low high high low} $side] : $side}]
            set device [mos_side $name $model $w $l $x [expr {$y - [dict get {low 0.44 high 0.13} $device_side]}] \
                $device_side]
            if {$dummy} {
                lassign [dict get $device diff] d0 d1
                lassign [dict get $device bar] b0 b1
                rect metal1 [expr {$x + 0.03}] [expr {min($d0, $b0)}] [expr {$x + $l + 0.55}] [expr {max($d1, $b1)}]
                set strip_nets {VSS VSS}
            } else {
                lappend bar_x {*}[dict get $device gate_x]
                set bar_y [dict get $device bar]
                set strip_nets [dict get $terminals [regsub {[0-9]+$} $name {}]]

                # F units alternate so that like nets face each other across every gap
                if {$kind eq "F" && $slot % 2 == 0} {set strip_nets [lreverse $strip_nets]}
            }
            if {$name eq "MD"} {set diode_drain [lindex [dict get $device strips] 1]}
            foreach strip_x [dict get $device strips] net $strip_nets {
                foreach {target target_y layer} $targets {
                    if {$target eq $net} {strip_to $strip_x [dict get $device diff] $target_y}
                    if {$target eq $net && $layer eq "metal2"} {
                        via 1 $strip_x $target_y
                        dict lappend points [list $net $target_y] $strip_x
                    }
                }
            }
            set x [expr {$x + $pitch}]
        }
        lappend unit_bars [list [tcl::mathfunc::min {*}$bar_x] [tcl::mathfunc::max {*}$bar_x] {*}$bar_y]
    }

    # gate band and line, both to the DN column
    lassign $unit_bars lower_bars middle_bars upper_bars
    lassign $row_tracks lower_tracks middle_tracks upper_tracks
    set band_x0 [expr {min([lindex $lower_bars 0], [lindex $middle_bars 0])}]
    set band_x1 [expr {max([lindex $lower_bars 1], [lindex $middle_bars 1])}]
    rect metal1 $band_x0 [lindex $band 0] $band_x1 [lindex $band 1]
    lassign $upper_bars line_x0 line_x1 line_low line_high
    rect metal1 $line_x0 $line_low $line_x1 $line_high
    foreach {x0 gate_y} [list $band_x0 $band_y $line_x0 [expr {$line_high - 0.16}]] {
        via 1 [expr {$x0 + 0.16}] $gate_y
        rect metal2 [expr {$dn_x - 0.2}] [expr {$gate_y - 0.16}] [expr {$x0 + 0.32}] [expr {$gate_y + 0.16}]
    }
    tag xvg${index}_DN metal1 $band_x0 [lindex $band 0] [expr {$band_x0 + 0.4}] [lindex $band 1]

    # Switch SD under the diode unit MD, its drain straight up into MD's drain, and SF right of the F row, its
    # diffusion between the VREF and FS tracks. Each gate runs down to an ACT pin of its own.
    set lower_dx [level $lower_tracks DX]
    set vref_y [level $middle_tracks VREF]
    set switch [mos_side SD nfet_01v8 1 0.15 [expr {$diode_drain - 0.585}] [expr {$switch_y - 0.44}] low]
    set follower_switch [mos_side SF nfet_01v8 2 0.15 $follower_switch_x [expr {$vref_y - 0.6}] low]
    lassign [dict get $switch strips] switch_dx switch_dn
    riser $switch_dn [lindex [dict get $switch diff] 1] $lower_y
    foreach {device strip_x net track_y} [list $switch $switch_dx DX $lower_dx \
        $follower_switch [lindex [dict get $follower_switch strips] 0] VREF $vref_y \
        $follower_switch [lindex [dict get $follower_switch strips] 1] FS [level $middle_tracks FS]] {
        strip_to $strip_x [dict get $device diff] $track_y
        via 1 $strip_x $track_y
        dict lappend points [list $net $track_y] $strip_x
    }

    # Power-down pulls, gates down to OFF pins: MDO right of SD, its source on the next unit's VSS strip and its drain
    # on SD's by metal2, and MVO right of the VREF column, gate contact above so that its source reaches the tap
    set dn_pull [mos_side MDO nfet_01v8 1 1 [expr {$diode_drain + 0.545}] [expr {$switch_y - 0.44}] low]
    set vref_pull [mos_side MVO nfet_01v8 1 1 [expr {$vref_x - 0.145}] [expr {$switch_y - 0.13}] high]
    set pull_dn [lindex [dict get $dn_pull strips] 1]
    foreach x [list $switch_dn $pull_dn] {via 1 $x [expr {$switch_y + 0.33}]}
    track [expr {$switch_y + 0.33}] [list $switch_dn $pull_dn] 0.32
    via 1 $vref_x [expr {$switch_y + 0.5}]
    strip_to [lindex [dict get $vref_pull strips] 1] [dict get $vref_pull diff] $bottom_tap_y
    foreach device [list $switch $follower_switch $dn_pull $vref_pull] net {ACT ACT OFF OFF} {
        set pin_x [lindex [dict get $device centres] 0 0]
        set pin_y [expr {([lindex [dict get $device bar] 0] + [lindex [dict get $device bar] 1]) / 2.0 - 0.045}]
        via 1 $pin_x $pin_y
        edge_pin $cell $net $pin_x $pin_y 0
    }

    # Every VSS track runs into the VSS column, and the one above VREF follows VREF out to keep FS off VREF where
    # VREF turns down. The pin columns are 0.4 wide, so tracks end at their far edge.
    dict for {key xs} $points {
        lassign $key net track_y
        if {$net eq "VSS"} {
            dict lappend points $key $vss_x
            via 1 $vss_x $track_y
        }
    }
    set upper_dx [level $upper_tracks DX]
    foreach {net track_y column} [list DX $lower_dx $dx_x DX $upper_dx $dx_x VREF $vref_y $vref_x \
        VSS [level $middle_tracks VREF 4] $vref_x VDD [level $middle_tracks VDD] $vdd_x] {
        dict lappend points [list $net $track_y] [expr {$net eq "DX" ? $column : $column + 0.04}]
    }
    via 1 $dx_x $lower_dx
    via 1 $dx_x $upper_dx
    # FS narrow, and VDD beside it, to keep the switched source's load near the schematic's
    dict for {key xs} $points {
        lassign $key net track_y
        track $track_y $xs [expr {$net eq "FS" ? 0.16 : $net eq "VDD" ? 0.2 : 0.32}] metal2 \
            [expr {$net in {DX FS} ? "xvg${index}_$net" : ""}]
    }
    riser $dx_x [expr {$lower_dx - 0.16}] [expr {$upper_dx + 0.16}] 0.32
    riser $vss_x [lindex $bottom_tap 0] [lindex $top_tap 1] 0.32

    # one lvtn block over the F row, dummies included, 0.18 beyond the gates like the generator's own
    set lvt [list [expr {$left + 0.11}] [expr {$middle_y - 0.18}] [expr {$right - 0.11}] \
        [expr {$middle_y + [lindex [dict get $kinds F] 1] + 0.18}]]
    property MASKHINTS_LVTN [join [lmap value $lvt {expr {round([magic::u2l [snap $value]])}}]]

    # pins
    edge_pin $cell VSS $vss_x $bottom_tap_y 0 1
    edge_pin $cell VREF$index $vref_x [expr {$vref_y + 0.16}] 0
    edge_pin $cell xvg${index}_DN $dn_x [expr {$band_y - 0.16}] $height
    edge_pin $cell VDD $vdd_x [expr {[level $middle_tracks VDD] - 0.16}] $height
    set ::wardref_size($cell) [list $width $height]
}
