# run from the project's root by make layout, which writes build/layout/wardref.gds and the .mag files beside it

random seed 1
set here [file dirname [info script]]
foreach group {pmos nmos dfr} {
    source [file join $here $group.tcl]
}

# start-up and range switch: name type w l drain gate source body
set small_devices {
    MK1 nfet_01v8 1 1 PG K VSS VSS
    MK2 nfet_01v8 1 1 PC K VSS VSS
    MR nfet_01v8 4 1 K NG VSS VSS
    MP1 pfet_01v8 1 0.15 ACTB MODE VDD VDD
    MN1 nfet_01v8 0.5 0.15 ACTB MODE VSS VSS
    MP2 pfet_01v8 1 0.15 ACT ACTB VDD VDD
    MN2 nfet_01v8 0.5 0.15 ACT ACTB VSS VSS
    MSH nfet_01v8 2 0.15 RS ACT RT VSS
}

# capacitors: name w l top bottom column row
set capacitors {
    XC0 20 20 VDD K 0 0
    XCF1 30 30 VREF2 VSS 1 0
    XCF2 30 30 VREF2 VSS 2 0
    XCF3 30 30 VREF2 VSS 3 0
    XCF4 30 30 VREF2 VSS 1 1
    XCF5 30 30 VREF2 VSS 2 1
    XCF6 30 30 VREF2 VSS 3 1
}

# channel tracks from the bottom up: net width. VREF1 lies between the supplies and the nets that switch with
# MODE lie farthest from the outputs and the diode nodes, because a track beside VREF1 couples straight into it.
set tracks {
    VSS 2 VREF1 0.5 VDD 2 VREF2 0.5 PG 0.5 PC 0.5 NG 0.5 DN1 0.5 DN2 0.5 RS 0.5 RT 0.5 K 0.5
    PCX 0.5 FX1 0.5 FX2 0.5 ACT 0.5 ACTB 0.5 MODE 0.5
}

set ports {VDD VSS MODE VREF1 VREF2}

set gap 3.0
set stubs {}

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc stub {net x y {width 0.26}} {
    lappend ::stubs [list $net $x $y $width]
}

# the instance's bounding box in microns
proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# one mos from the kit's generator, its terminals brought up as metal2 stubs: source and drain from their
# contact columns (pushed apart above the device where the gate is short), gate by its top contact drawn out to
# the right, body by the guard ring's bottom side drawn out to the left
proc small_mos {name type w l drain gate source body x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 viagb 100
    lassign [bounds $name] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    if {[string match p* $type]} {
        set gate_low [expr {$w / 2.0 + 0.205}]
        set ring_low [expr {-$w / 2.0 - 0.945}]
    } else {
        set gate_low [expr {$w / 2.0 + 0.16}]
        set ring_low [expr {-$w / 2.0 - 0.9}]
    }
    set column [expr {$l / 2.0 + 0.145}]
    set side [expr {$l / 2.0 + 1.19}]
    set jog [expr {max(0.0, 0.5 - $l / 2.0)}]
    set top [expr {$cy + $w / 2.0}]

    foreach net [list $source $drain] sign {-1 1} {
        set xc [expr {$cx + $sign * $column}]
        set xs [expr {$xc + $sign * $jog}]
        rect via1 [expr {$xc - 0.13}] [expr {$top - 0.36}] [expr {$xc + 0.13}] [expr {$top - 0.04}]
        set y_jog [expr {$cy + $w / 2.0 + 0.9}]
        rect metal2 [expr {$xc - 0.13}] [expr {$top - 0.36}] [expr {$xc + 0.13}] [expr {$y_jog + 0.26}]
        rect metal2 [expr {min($xc, $xs) - 0.13}] $y_jog [expr {max($xc, $xs) + 0.13}] [expr {$y_jog + 0.26}]
        stub $net $xs $y_jog
    }

    set xg [expr {$cx + $side}]
    rect metal1 [expr {$cx}] [expr {$cy + $gate_low}] [expr {$xg + 0.16}] [expr {$cy + $gate_low + 0.23}]

    # the unused bottom gate contact of a short gate is under metal1's minimum area
    rect metal1 [expr {$cx - 0.2}] [expr {$cy - $gate_low - 0.23}] [expr {$cx + 0.2}] [expr {$cy - $gate_low}]
    rect via1 [expr {$xg - 0.13}] [expr {$cy + $gate_low - 0.045}] [expr {$xg + 0.13}] [expr {$cy + $gate_low + 0.275}]
    stub $gate $xg [expr {$cy + $gate_low - 0.045}]

    set xb [expr {$cx - $side}]
    rect metal1 [expr {$xb - 0.16}] [expr {$cy + $ring_low}] [expr {$cx}] [expr {$cy + $ring_low + 0.23}]
    rect via1 [expr {$xb - 0.13}] [expr {$cy + $ring_low - 0.045}] [expr {$xb + 0.13}] [expr {$cy + $ring_low + 0.275}]
    stub $body $xb [expr {$cy + $ring_low - 0.045}]
    return [expr {$x1 + 0.16}]
}

# one MIM capacitor: the bottom plate by a metal3 tab above it, the top plate by a metal4 tab down to a metal3
# island beside it, each to a metal2 stub that runs up under whatever lies above
proc mim {name w l top bottom x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    lassign [bounds $name] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set edge [expr {$cy + $l / 2.0 + 0.2}]

    set xb [expr {$cx - $w / 2.0 + 2.0}]
    rect metal3 [expr {$xb - 0.5}] [expr {$edge - 0.1}] [expr {$xb + 0.5}] [expr {$edge + 1.0}]
    rect via2 [expr {$xb - 0.2}] [expr {$edge + 0.4}] [expr {$xb + 0.2}] [expr {$edge + 0.8}]
    stub $bottom $xb [expr {$edge + 0.4}]

    # the island keeps the 1.34 um that metal3 must keep from the capacitor
    set xt [expr {$cx + $w / 2.0 - 3.0}]
    rect metal4 [expr {$xt - 0.75}] [expr {$edge - 0.6}] [expr {$xt + 0.75}] [expr {$edge + 2.4}]
    rect via3 [expr {$xt - 0.2}] [expr {$edge + 1.7}] [expr {$xt + 0.2}] [expr {$edge + 2.1}]
    rect metal3 [expr {$xt - 0.4}] [expr {$edge + 1.5}] [expr {$xt + 0.4}] [expr {$edge + 2.3}]
    rect via2 [expr {$xt - 0.2}] [expr {$edge + 1.7}] [expr {$xt + 0.2}] [expr {$edge + 2.1}]
    stub $top $xt [expr {$edge + 1.7}]
    return [list $x1 [expr {$edge + 2.4}]]
}

# matching groups
wardref_draw_pmos
wardref_draw_nmos
wardref_draw_dfpair
wardref_draw_r1

load wardref
set x 0.0
set row_top 0.0
set placements {
    wardref_pmos xpmos {}
    wardref_dfpair xdf1 {DN DN1 FX FX1 VREF VREF1}
    wardref_dfpair xdf2 {DN DN2 FX FX2 VREF VREF2}
    wardref_nmos xnmos {}
    wardref_r1 xr1 {}
}
foreach {cell instance rename} $placements {
    lassign $::wardref_size($cell) width height
    box [um $x] 0um [um $x] 0um
    getcell $cell child 0 0
    select cell [lindex [cellname list childinst wardref] end]
    identify $instance
    select clear
    foreach pin $::wardref_pins($cell) {
        lassign $pin net pin_x
        if {[dict exists $rename $net]} {
            set net [dict get $rename $net]
        }
        stub $net [expr {$x + $pin_x}] $height 0.4
    }
    set x [expr {$x + $width + $gap}]
    set row_top [expr {max($row_top, $height)}]
}

# start-up and range switch devices
set x [expr {$x + 1.5}]
foreach {name type w l drain gate source body} $small_devices {
    set right [small_mos $name $type $w $l $drain $gate $source $body $x 1.0]
    set x [expr {$right + 1.6 + $gap}]
    set row_top [expr {max($row_top, 6.0)}]
}

# capacitor arrays, in columns of one or two
set column_x {}
set column_right $x
set row_y {1.0 37.0}
foreach {name w l top bottom column row} $capacitors {
    if {$column >= [llength $column_x]} {
        lappend column_x [expr {$column_right + 1.0}]
    }
    lassign [mim $name $w $l $top $bottom [lindex $column_x $column] [lindex $row_y $row]] right cap_top
    set column_right [expr {max($column_right, $right + $gap)}]
    set row_top [expr {max($row_top, $cap_top)}]
}
set width [expr {$column_right}]

# channel: tracks, then the stubs up to them
# channel: each track runs only over the span of its stubs, then the stubs up to the tracks
set span {}
foreach entry $stubs {
    lassign $entry net stub_x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $stub_x)}] [expr {max($high, $stub_x)}]]
    } else {
        dict set span $net [list $stub_x $stub_x]
    }
}
set y [expr {$row_top + 2.0}]
set track_y {}
set track_x {}
foreach {net track_width} $tracks {
    lassign [dict get $span $net] low high
    if {$net in $ports} {
        set low 0.0
    }
    dict set track_y $net [expr {$y + $track_width / 2.0}]
    dict set track_x $net [expr {$low - 1.0}]
    rect metal3 [expr {$low - 1.0}] $y [expr {$high + 1.0}] [expr {$y + $track_width}]
    set y [expr {$y + $track_width + 0.8}]
}
set height $y
foreach entry $stubs {
    lassign $entry net stub_x stub_y stub_width
    if {![dict exists $track_y $net]} {
        error "no track for net $net"
    }
    set ty [dict get $track_y $net]
    rect metal2 [expr {$stub_x - $stub_width / 2.0}] $stub_y [expr {$stub_x + $stub_width / 2.0}] [expr {$ty + 0.2}]
    rect via2 [expr {$stub_x - 0.2}] [expr {$ty - 0.2}] [expr {$stub_x + 0.2}] [expr {$ty + 0.2}]
}

# labels on the tracks' left ends
foreach {net name} {VDD VDD VSS VSS MODE MODE VREF1 VREF1 VREF2 VREF2 PG PG PC PC NG NG RS RS DN1 xvg1_DN DN2 xvg2_DN} {
    set ty [dict get $track_y $net]
    set tx [dict get $track_x $net]
    box [um [expr {$tx + 0.1}]] [um [expr {$ty - 0.2}]] [um [expr {$tx + 0.6}]] [um [expr {$ty + 0.2}]]
    label $name e metal3
    if {$name in $ports} {
        port make
    }
}

file mkdir build/layout
puts "wardref [format %.1f $width] x [format %.1f $height] um"
gds write build/layout/wardref.gds
cd build/layout
writeall force
quit -noprompt
