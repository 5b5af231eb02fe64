# Interpolator bias diode, bias capacitor and load resistors

namespace eval interp_bias {}

# Paint a rectangle in um
proc interp_bias::paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a square via with its metal pads
proc interp_bias::via {cut size lower lower_pad upper upper_pad x y} {
    foreach layer [list $lower $upper] pad [list $lower_pad $upper_pad] {
        set half [expr {$pad / 2.0}]
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2.0}]
    paint_box $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc interp_bias::via1 {x y} {via via1 0.26 metal1 0.32 metal2 0.32 $x $y}
proc interp_bias::via2 {x y} {via via2 0.28 metal2 0.38 metal3 0.34 $x $y}
proc interp_bias::via3 {x y} {via via3 0.32 metal3 0.38 metal4 0.34 $x $y}

# Place a kit device with its cell origin at x, y
proc interp_bias::device {name model x y args} {
    set parent [cellname list self]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    set def [instance list celldef]
    load $def
    select top cell
    lassign [box values] cx1 cy1
    load $parent
    select cell $name
    set dx [expr {$x + $cx1}]
    set dy [expr {$y + $cy1}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# Place a symmetric kit device centred on x, y
proc interp_bias::centred {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {$x - ($x1 + $x2) / 2.0}]um
    move n [expr {$y - ($y1 + $y2) / 2.0}]um
    select clear
}

# Label a port on a drawn rectangle
proc interp_bias::pin {name index layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

proc draw_interp_bias {} {
    load interp_bias -force
    set saved_units [units]
    units microns
    set width 25.2
    set height 23.88

    # Place the diode, two 2/1 fingers
    set diode_x 5.0
    interp_bias::device diode nfet_01v8 $diode_x 2.355 w 2 l 1 nf 2 guard 0 topc 1 botc 0
    foreach x [list [expr {$diode_x - 1.29}] [expr {$diode_x + 1.29}]] {
        interp_bias::paint_box metal1 [expr {$x - 0.115}] 0.24 [expr {$x + 0.115}] 1.5
    }
    interp_bias::paint_box metal1 [expr {$diode_x - 1.125}] 3.36 [expr {$diode_x + 1.125}] 3.59
    interp_bias::paint_box metal1 [expr {$diode_x - 0.115}] 3.0 [expr {$diode_x + 0.115}] 3.4
    interp_bias::paint_box metal1 [expr {$diode_x - 0.16}] 3.36 [expr {$diode_x + 0.16}] 4.16
    interp_bias::via1 $diode_x 4.0
    interp_bias::paint_box metal2 0 3.85 [expr {$diode_x + 0.16}] 4.15

    # Place the capacitor over everything
    #
    # The top plate is ibias, so it leaves on metal4 past the edge of the
    # bottom plate before it can drop to metal2.
    set cap_x 14.0
    set cap_y 13.0
    interp_bias::centred cap cap_mim_m3_1 $cap_x $cap_y w 20 l 20
    interp_bias::paint_box metal4 0.5 3.7 4.0 4.3
    interp_bias::paint_box metal3 0.5 3.75 1.5 4.25
    interp_bias::via3 1.0 4.0
    interp_bias::via2 1.0 4.0

    # Tie bottom plate to vss
    interp_bias::paint_box metal3 3.07 0.05 24.93 2.9
    foreach x {9.0 12.0 20.0 23.0} {
        interp_bias::via1 $x 0.24
        interp_bias::via2 $x 0.24
    }

    # Place loads between dummies
    set res_x 16.0
    set res_y 12.0
    interp_bias::centred loads res_high_po_0p35 $res_x $res_y l 1.3 nx 4 guard 1
    set bodies {}
    foreach i {0 1 2 3} {
        lappend bodies [expr {$res_x + ($i - 1.5) * 0.83}]
    }
    lassign $bodies dummy_l left right dummy_r

    # Run load heads to vdd
    foreach x [list $left $right] {
        interp_bias::paint_box metal1 [expr {$x - 0.125}] 14.0 [expr {$x + 0.125}] [expr {$height - 0.2}]
    }

    # Short dummies to vss
    foreach x [list $dummy_l $dummy_r] {
        interp_bias::via1 $x 13.6
        interp_bias::via1 $x 10.4
        interp_bias::paint_box metal2 [expr {$x - 0.16}] 10.4 [expr {$x + 0.16}] 13.6
        interp_bias::paint_box metal1 [expr {$x - 0.125}] 0.24 [expr {$x + 0.125}] 10.4
    }

    # Bring load outputs to edge
    foreach x [list $left $right] y {7.0 6.0} {
        interp_bias::paint_box metal1 [expr {$x - 0.125}] [expr {$y - 0.16}] [expr {$x + 0.125}] 10.0
        interp_bias::via1 $x $y
        interp_bias::paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    # Tap the substrate under vss
    interp_bias::paint_box psd 0.2 0.04 [expr {$width - 0.2}] 0.44
    interp_bias::paint_box locali 0.3 0.155 [expr {$width - 0.3}] 0.325
    interp_bias::paint_box psc 0.32 0.155 [expr {$width - 0.32}] 0.325
    interp_bias::paint_box viali 0.32 0.155 [expr {$width - 0.32}] 0.325

    # Label ports
    interp_bias::pin vss 5 metal1 0 0 $width 0.48
    interp_bias::pin vdd 4 metal1 0 [expr {$height - 0.48}] $width $height
    interp_bias::pin ibias 1 metal2 0 3.85 0.3 4.15
    interp_bias::pin outp 2 metal2 [expr {$width - 0.3}] 6.85 $width 7.15
    interp_bias::pin outn 3 metal2 [expr {$width - 0.3}] 5.85 $width 6.15
    select clear
    units {*}$saved_units
}
