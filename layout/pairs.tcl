# One nfet of nf 1 with its gate contact on one side only (below or above the diffusion) and the lower left corner
# of its diffusion at (x, y). The generator moves the diffusion when the bottom contact is left out, so the
# terminals are given from the diffusion here: source and drain strip x (strips), the diffusion and the contact
# bar y ranges (diff, bar), the bar's x range (bar_x), the gate centre and the width.
proc nfet_side {name model w l x y side} {
    if {$side eq "below"} {
        set device [mos $name $model $w $l $x [expr {$y - 0.44}] topc 0 botc 1]
        set bar [list [expr {$y - 0.39}] [expr {$y - 0.16}]]
    } else {
        set device [mos $name $model $w $l $x [expr {$y - 0.13}] topc 1 botc 0]
        set bar [list [expr {$y + $w + 0.16}] [expr {$y + $w + 0.39}]]
    }
    return [dict create strips [dict get $device strips] diff [list $y [expr {$y + $w}]] bar $bar \
        bar_x [list [expr {$x + 0.31}] [expr {$x + $l + 0.27}]] \
        centre [list [expr {$x + 0.29 + $l / 2.0}] [expr {$y + $w / 2.0}]] width [expr {$l + 0.58}]]
}

# a source or drain strip drawn on in metal1 from its diffusion to a track at y, with a via1 if the track is metal2
proc strip_to {x diff y layer} {
    lassign $diff y0 y1
    rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y - 0.16)}] [expr {$x + 0.115}] [expr {max($y1, $y + 0.16)}]
    if {$layer eq "metal2"} {
        via 1 $x $y
    }
}

proc wardref_draw_pair {index} {
    set cell wardref_pair$index
    load $cell
    set ::wardref_pins($cell) {}
    set names [dict create DN xvg${index}_DN DX xvg${index}_DX FX xvg${index}_FX VREF VREF$index]

    # unit map, top row first: kind, side of the units' gate contacts, metal2 tracks (net and height over the
    # row's diffusion), devices from the left
    set map {
        {D below {VSS 0.32 DX 1.67}
            {DUMMY2 MD_EXT4 MD_EXT5 MD_EXT6 MD_EXT7 MD_EXT8 DUMMY3}}
        {F below {VSS 0.475 VREF 0.935 VSS 1.395 FX 1.855 VDD 2.315 VSS 2.775}
            {DUMMY4 MF_EXT0 MF_EXT1 MF_EXT2 MF_EXT3 MF_EXT4 MF MF_EXT5 MF_EXT6 MF_EXT7 MF_EXT8 DUMMY5}}
        {D above {DX -0.3 VSS 1.6}
            {DUMMY0 MD_EXT0 MD_EXT1 MD MD_EXT2 MD_EXT3 DUMMY1}}
    }
    set rows [lreverse $map]
    set kinds {D {nfet_01v8 2 4} F {nfet_01v8_lvt 3.25 2}}
    set drains {MD DN MD_EXT DX MF VDD MF_EXT FX}
    set device_gap 0.3

    # Facing gate contacts of neighbouring rows need 1.19 between the diffusions to keep their npc 0.27 apart.
    # With equal gaps the two D rows sit symmetric about the F row, which gives D and F one y centroid.
    set row_gap 1.19

    # from the bottom: tap, switch SD, the lower DX track, then the rows
    set bottom_tap {0.16 0.5}
    set switch_y 1.12
    set row_y {}
    set y 2.6
    set span 0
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

    # columns: DX, VSS and the DN pin left of the array, the VREF, VDD and FX pins right of it
    set left 1.68
    set right [expr {$left + $span}]
    set centre [expr {$left + $span / 2.0}]
    set dx_x [expr {$left - 0.32}]
    set vss_x [expr {$left - 0.78}]
    set dn_x [expr {$left - 1.28}]
    set vref_x [expr {$right + 0.36}]
    set vdd_x [expr {$right + 0.9}]
    set fx_x [expr {$right + 1.44}]
    set width [snap [expr {$right + 1.84}]]

    # substrate taps along the bottom and top edges
    foreach strip [list $bottom_tap $top_tap] {
        lassign $strip y0 y1
        tap p 0.15 $y0 [expr {$width - 0.15}] $y1
        rect metal1 0 $y0 $width $y1
    }
    set bottom_tap_y [expr {([lindex $bottom_tap 0] + [lindex $bottom_tap 1]) / 2.0}]
    set top_tap_y [expr {([lindex $top_tap 0] + [lindex $top_tap 1]) / 2.0}]

    # The lower D row's gate contacts face the F row's, and one metal1 band joins both. The upper D row's gates
    # are joined by a line of their own along its contacts.
    lassign $row_y lower_y middle_y upper_y
    set diode_w [lindex [dict get $kinds D] 1]
    set follower_w [lindex [dict get $kinds F] 1]
    set band [list [expr {$lower_y + $diode_w + 0.16}] [expr {$middle_y - 0.16}]]
    set band_y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    set outer_targets [list [list VSS $bottom_tap_y metal1 DN $band_y metal1] {} [list VSS $top_tap_y metal1]]

    # devices, each strip drawn on to the tracks of its net
    set points [dict create]
    set unit_bars {}
    set row_tracks {}
    foreach row $rows y $row_y extra $outer_targets {
        lassign $row kind side tracks devices
        lassign [dict get $kinds $kind] model w l
        set targets {}
        foreach {net offset} $tracks {
            lappend targets $net [snap [expr {$y + $offset}]] metal2
        }
        lappend row_tracks $targets
        lappend targets {*}$extra
        set pitch [expr {$l + 0.58 + $device_gap}]
        set x [expr {$centre - ([llength $devices] * $pitch - $device_gap) / 2.0}]
        set bar_x {}
        set slot 0
        foreach name $devices {
            if {[string match DUMMY* $name]} {
                set device [nfet_side $name $model $w $l $x $y [dict get {below above above below} $side]]
                lassign [dict get $device diff] d0 d1
                lassign [dict get $device bar] b0 b1
                rect metal1 [expr {$x + 0.03}] [expr {min($d0, $b0)}] [expr {$x + $l + 0.55}] [expr {max($d1, $b1)}]
                set strip_nets {VSS VSS}
            } else {
                set device [nfet_side $name $model $w $l $x $y $side]
                lappend bar_x {*}[dict get $device bar_x]
                set bar_y [dict get $device bar]
                set strip_nets [list [dict get {D VSS F VREF} $kind] [dict get $drains [regsub {[0-9]+$} $name {}]]]
                # F units alternate so that like nets face each other across every gap
                if {$kind eq "F" && $slot % 2 == 0} {
                    set strip_nets [lreverse $strip_nets]
                }
            }
            if {$name eq "MD"} {
                set diode_drain [lindex [dict get $device strips] 1]
            }
            foreach strip_x [dict get $device strips] net $strip_nets {
                foreach {target target_y layer} $targets {
                    if {$target eq $net} {
                        strip_to $strip_x [dict get $device diff] $target_y $layer
                        if {$layer eq "metal2"} {
                            dict lappend points [list $net $target_y] $strip_x
                        }
                    }
                }
            }
            set x [expr {$x + $pitch}]
            incr slot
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
    set line_y [expr {$line_high - 0.16}]
    foreach {x0 gate_y} [list $band_x0 $band_y $line_x0 $line_y] {
        via 1 [expr {$x0 + 0.16}] $gate_y
        rect metal2 [expr {$dn_x - 0.2}] [expr {$gate_y - 0.16}] [expr {$x0 + 0.32}] [expr {$gate_y + 0.16}]
    }
    tag [dict get $names DN] metal1 $band_x0 [lindex $band 0] [expr {$band_x0 + 0.4}] [lindex $band 1]

    # switch SD under the diode unit MD: its drain runs straight up into MD's drain, its gate down to the ACT pin
    set lower_dx [lindex $lower_tracks [expr {[lsearch -exact $lower_tracks DX] + 1}]]
    set switch [nfet_side SD nfet_01v8 1 0.15 [expr {$diode_drain - 0.585}] $switch_y below]
    lassign [dict get $switch strips] switch_dx switch_dn
    strip_to $switch_dx [dict get $switch diff] $lower_dx metal2
    dict lappend points [list DX $lower_dx] $switch_dx
    rect metal1 [expr {$switch_dn - 0.115}] [lindex [dict get $switch diff] 1] [expr {$switch_dn + 0.115}] $lower_y
    set act_x [lindex [dict get $switch centre] 0]
    set act_y [expr {([lindex [dict get $switch bar] 0] + [lindex [dict get $switch bar] 1]) / 2.0 - 0.045}]
    via 1 $act_x $act_y

    # Every track runs into its column and every VSS track into the VSS column, so DN has VSS beside it out to
    # the DN column. The VSS track above VREF follows VREF out to its column, to keep FX off VREF where VREF turns
    # down. The pin columns are 0.4 wide, so tracks end at their far edge.
    set middle_levels [dict create]
    foreach {net track_y layer} $middle_tracks {
        dict set middle_levels $net $track_y
    }
    dict for {key xs} $points {
        lassign $key net track_y
        if {$net eq "VSS"} {
            dict lappend points $key $vss_x
            via 1 $vss_x $track_y
        }
    }
    set vref_y [dict get $middle_levels VREF]
    set shield_y [lindex $middle_tracks [expr {[lsearch -exact $middle_tracks VREF] + 4}]]
    set upper_dx [lindex $upper_tracks [expr {[lsearch -exact $upper_tracks DX] + 1}]]
    foreach {net track_y column} [list DX $lower_dx $dx_x DX $upper_dx $dx_x VREF $vref_y [expr {$vref_x + 0.04}] \
        VSS $shield_y [expr {$vref_x + 0.04}] FX [dict get $middle_levels FX] [expr {$fx_x + 0.04}] \
        VDD [dict get $middle_levels VDD] [expr {$vdd_x + 0.04}]] {
        dict lappend points [list $net $track_y] $column
    }
    via 1 $dx_x $lower_dx
    via 1 $dx_x $upper_dx
    dict for {key xs} $points {
        lassign $key net track_y
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$track_y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$track_y + 0.16}]
    }
    rect metal1 [expr {$dx_x - 0.16}] [expr {$lower_dx - 0.16}] [expr {$dx_x + 0.16}] [expr {$upper_dx + 0.16}]
    rect metal1 [expr {$vss_x - 0.16}] [lindex $bottom_tap 0] [expr {$vss_x + 0.16}] [lindex $top_tap 1]
    tag [dict get $names DX] metal2 [expr {$switch_dx - 0.16}] [expr {$lower_dx - 0.16}] [expr {$switch_dx + 0.16}] \
        [expr {$lower_dx + 0.16}]

    # one lvtn block over the F row, dummies included, 0.18 beyond the gates like the generator's own
    set lvt_x0 [expr {$left + 0.29 - 0.18}]
    set lvt_x1 [expr {$right - 0.29 + 0.18}]
    set lvt_y0 [expr {$middle_y - 0.18}]
    set lvt_y1 [expr {$middle_y + $follower_w + 0.18}]
    property MASKHINTS_LVTN [join [lmap value [list $lvt_x0 $lvt_y0 $lvt_x1 $lvt_y1] {
        expr {round([magic::u2l [snap $value]])}}]]

    # pins
    via 1 $vss_x $bottom_tap_y
    edge_pin $cell VSS $vss_x $bottom_tap_y 0
    edge_pin $cell ACT $act_x $act_y 0
    edge_pin $cell [dict get $names VREF] $vref_x [expr {$vref_y + 0.16}] 0
    edge_pin $cell [dict get $names DN] $dn_x [expr {$band_y - 0.16}] $height
    edge_pin $cell VDD $vdd_x [expr {[dict get $middle_levels VDD] - 0.16}] $height
    edge_pin $cell [dict get $names FX] $fx_x [expr {[dict get $middle_levels FX] - 0.16}] $height

    select clear
    set ::wardref_size($cell) [list $width $height]
}
