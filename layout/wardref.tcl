# run from the project's root by make layout, which writes build/layout/wardref.gds, the .mag files and the LEF

random seed 1
set here [file dirname [info script]]
foreach {part calls} {draw {} pmos {wardref_draw_pmos} pairs {{wardref_draw_pair 1} {wardref_draw_pair 2}}
        nmos {wardref_draw_nmos wardref_draw_r1} control {wardref_draw_control}} {
    source [file join $here $part.tcl]
    foreach call $calls {{*}$call}
}

# Floorplan rows from the bottom (cell, instance, x). The pairs put VREF1 and xvg2_DN straight over their pins,
# and their gap under the PMOS NG and PC risers and over the NMOS NG and PG pins.
set width 128.8
set rows {
    {{wardref_r1 xr1 16.0} {wardref_control xcontrol 87.805}}
    {{wardref_nmos xnmos 0}}
    {{wardref_pair1 xpair1 15.055} {wardref_pair2 xpair2 58.785}}
    {{wardref_pmos xpmos 3.2}}
}

# the channel above each row but the top one, tracks from the bottom up
set channels {
    {VSS RS VSS RT VSS PG PC NG VSS VDD ACT ACTB OFF ON K}
    {VSS VREF1 VSS ACT VSS NG PG PC VSS VREF2 VSS OFF}
    {VSS ACT VSS NG PC PG VSS xvg1_DN VSS xvg2_DN VSS VDD ACTB VDD}
}
set pitch 0.8

# metal2 risers between channels (net, x, lower, upper), supplies between the quiet and the switched nets
set risers {
    VSS 0.8 1 2  ACT 4.365 1 2  NG 54.5 1 2  PC 55.4 1 2  PG 57.5 1 2
    VSS 121.6 0 2  PG 122.4 0 1  PC 123.2 0 1  NG 124.0 0 1
    VDD 125.14 0 2  ACT 125.8 0 1  ACTB 126.43 0 2  OFF 126.97 0 1
}

load wardref
set ::verticals {}

# metal2 between two heights at x, refused where it would touch another net's
proc vertical {net x y0 y1} {
    set low [expr {min($y0, $y1) - 0.2}]
    set high [expr {max($y0, $y1) + 0.2}]
    foreach other $::verticals {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.535 && $other_low < $high && $low < $other_high} {
            error "$net at $x meets $other_net at $other_x"
        }
    }
    lappend ::verticals [list $net $x $low $high]
    rect metal2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# the heights of a net's tracks in a channel
proc tracks {channel net} {
    set found [lmap index [lsearch -all -exact [lindex $::channels $channel] $net] {
        expr {[lindex $::channel_y $channel] + 0.6 + $index * $::pitch}
    }]
    if {$found eq ""} {error "no $net track in channel $channel"}
    return $found
}

# a point of net at x attached by a vertical from y to its tracks in channel (to every one, for a supply)
proc attach {channel net x y} {
    set heights [tracks $channel $net]
    set above [expr {$y > [lindex $heights 0]}]
    if {$net ni {VSS VDD}} {set heights [lindex $heights [expr {$above ? "end" : 0}]]}
    vertical $net $x $y [lindex $heights [expr {$above ? 0 : "end"}]]
    lappend ::vias {*}[lmap height $heights {list $x $height}]
    dict lappend ::span $channel,$net $x
}

# a kit MiM capacitor, size um square, with its lower left corner at (x, y)
proc capacitor {name size x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
}

# A plate's tab, 1 wide in metal3 for a bottom plate or in metal4 for a top plate, from a point on the plate to
# (x, y), and down from there to a track of net in channel. A top plate's tap keeps 1.6 from the bottom plate's
# metal3 (capm.2b).
proc plate_tab {channel net layer from_x from_y x y} {
    rect $layer [expr {min($from_x, $x) - 0.5}] [expr {min($from_y, $y) - 0.5}] [expr {max($from_x, $x) + 0.5}] \
        [expr {max($from_y, $y) + 0.5}]
    if {$layer eq "metal4"} {
        via 3 $x $y
        patch metal3 $x $y 0.35
    }
    via 2 $x $y
    attach $channel $net $x $y
}

# rows, each on the channel below it
lassign {0.0 {} {} {}} y row_y ::channel_y pins
foreach row $rows {
    set top $y
    lappend row_y $y
    foreach entry $row {
        lassign $entry cell instance x
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell child 0 0
        select cell [lindex [cellname list childinst wardref] end]
        identify $instance
        select clear
        foreach pin $::wardref_pins($cell) {
            lassign $pin net px py
            lappend pins [list [expr {[llength $::channel_y] - ($py == 0)}] $net [expr {$x + $px}] [expr {$y + $py}]]
        }
        set top [expr {max($top, $y + [lindex $::wardref_size($cell) 1])}]
    }
    set y $top
    if {[llength $::channel_y] < [llength $channels]} {
        set count [llength [lindex $channels [llength $::channel_y]]]
        lappend ::channel_y [expr {$y + 0.2}]
        set y [expr {$y + 0.4 + $count * $pitch + 0.4}]
    }
}
set height $y

# pins and risers to their tracks
lassign {} ::vias ::span
foreach pin $pins {attach {*}$pin}
foreach {net x low high} $risers {
    set from [lindex [tracks $low $net] end]
    set to [lindex [tracks $high $net] 0]
    vertical $net $x $from $to
    attach $low $net $x $from
    attach $high $net $x $to
}

# Cf, two rows of three abutted units whose bottom plates (VSS) merge along each row. The top plates (VREF2) are
# joined in metal4 across the gap between the rows, clear of the bottom plates' metal4 strips at each unit's right.
lassign {31.86 30.4 1.6} cf_w cf_h cf_x
set cf_top [expr {$height - 0.1 - $cf_h}]
set cf_bottom [expr {$cf_top - 3.0 - $cf_h}]
set strap [expr {$cf_bottom + $cf_h + 1.5}]
foreach row_bottom [list $cf_bottom $cf_top] names {{XCF1 XCF2 XCF3} {XCF4 XCF5 XCF6}} {
    foreach name $names column {0 1 2} {capacitor $name 30 [expr {$cf_x + $column * $cf_w}] $row_bottom}

    # the row's bottom plate out to the VSS riser at the cell's left edge
    plate_tab 2 VSS metal3 [expr {$cf_x - 0.4}] [expr {$row_bottom + 2.5}] 0.8 [expr {$row_bottom + 2.5}]
}
foreach column {0 1 2} {
    riser [expr {$cf_x + $column * $cf_w + 15.0}] [expr {$cf_bottom + 29.9}] [expr {$cf_top + 0.5}] 2.0 metal4
}
plate_tab 1 VREF2 metal4 [expr {$cf_x + 14.5}] $strap [expr {$cf_x + 3 * $cf_w + 1.9}] $strap

# C0 at the top right, bottom plate (K) by a metal3 tab and top plate (ON) by a metal4 tab to their risers
set c0_x 101.0
set c0_y [expr {$height - 25.0}]
set c0_tab [expr {$c0_y + 22.2}]
capacitor XC0 20 $c0_x $c0_y
plate_tab 0 K metal3 [expr {$c0_x + 21.5}] [expr {$c0_y + 2.5}] 128.05 [expr {$c0_y + 2.5}]
rect metal4 [expr {$c0_x + 5.0}] [expr {$c0_y + 19.0}] [expr {$c0_x + 6.0}] $c0_tab
plate_tab 0 ON metal4 [expr {$c0_x + 5.5}] $c0_tab 127.51 $c0_tab

# Cr, the seventh Cf unit and CNG over the NMOS array from its left end, each bottom plate (VSS) by a metal3 tab
# and top plate by a metal4 tab up into channel 1, where VREF1, NG and VREF2 lie between VSS tracks
# abutted as Cf's units are, so that their bottom plates merge
lassign [list [expr {[lindex $::channel_y 1] + 0.9}] 1.6] plate_top x
foreach {name size net} {XCR1 22 VREF1 XCF7 30 VREF2 XCNG 20 NG XCF8 30 VREF2} {
    set plate_y [expr {$plate_top - 1.6 - $size - 0.4}]
    capacitor $name $size $x $plate_y
    plate_tab 1 VSS metal3 [expr {$x + 5.0}] [expr {$plate_y + $size - 0.5}] [expr {$x + 5.0}] [expr {$plate_top - 0.8}]
    plate_tab 1 $net metal4 [expr {$x + 8.0}] [expr {$plate_y + $size - 0.5}] [expr {$x + 8.0}] $plate_top
    set x [expr {$x + $size + $cf_w - 30}]
}

# CX over channel 0 between the control block's PC and K pins, top plate (PG) by a metal4 tab down to the PG
# track and bottom plate (ACTB) by a metal3 tab out to the ACTB track
lassign [list 101.0 [lindex [tracks 0 PG] 0] [lindex [tracks 0 ACTB] 0]] cx_x pg_y actb_y
set cx_y [expr {$pg_y + 1.6}]
capacitor XCX 3 $cx_x $cx_y
plate_tab 0 PG metal4 [expr {$cx_x + 1.7}] [expr {$cx_y + 1.5}] [expr {$cx_x + 1.7}] $pg_y
plate_tab 0 ACTB metal3 [expr {$cx_x + 5.0}] $actb_y [expr {$cx_x + 5.6}] $actb_y

# tracks over their points, supplies across the cell, VREF1 and VREF2 out to their ports
dict lappend ::span 1,VREF1 0.2
dict lappend ::span 1,VREF2 [expr {$width - 0.2}]
foreach channel {0 1 2} {
    foreach net [lsort -unique [lindex $channels $channel]] {
        if {$net in {VSS VDD}} {
            set xs [list 0.2 [expr {$width - 0.2}]]
        } elseif {[dict exists $::span $channel,$net]} {
            set xs [dict get $::span $channel,$net]
        } else {
            continue
        }
        foreach track [tracks $channel $net] {
            rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track + 0.2}]
        }
    }
}
foreach point $::vias {via 1 {*}$point}

# ports on the cell's edges
foreach {net channel index x} [list VREF1 1 0 0 VSS 1 0 0 VREF2 1 0 [expr {$width - 0.4}] VDD 2 end \
        [expr {$width - 0.4}]] {
    set y [lindex [tracks $channel $net] $index]
    tag $net metal1 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] 1
}
foreach net {MODE EN} {
    set y [expr {[lindex $row_y 0] + [dict get $::wardref_input_y $net]}]
    tag $net metal3 [expr {$width - 0.4}] [expr {$y - 0.2}] $width [expr {$y + 0.2}] 1
}

# the nets that benches reach, labelled on their tracks
foreach {channel net} {1 PG 1 PC 1 NG 0 RS 2 xvg1_DN 2 xvg2_DN} {
    set x [tcl::mathfunc::min {*}[dict get $::span $channel,$net]]
    set y [lindex [tracks $channel $net] 0]
    tag $net metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

puts "wardref [format %.1f $width] x [format %.1f $height] um"
file mkdir build/layout
gds write build/layout/wardref.gds
cd build/layout
writeall force
lef write wardref.lef -hide
quit -noprompt
