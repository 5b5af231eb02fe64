# Interpolator output stage

namespace eval interp_out {
    variable y0 0.0
    variable side 1
}

# Paint a rectangle in absolute um
proc interp_out::paint_box {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Map a height above the axis into the current half
proc interp_out::y {dy} {
    variable y0
    variable side
    return [expr {$y0 + $side * $dy}]
}

# Paint a rectangle in the current half
proc interp_out::rect {layer x1 dy1 x2 dy2} {
    paint_box $layer $x1 [y $dy1] $x2 [y $dy2]
}

# Drop a metal1 to metal2 via
proc interp_out::via1 {x dy} {
    set yc [y $dy]
    paint_box metal1 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
}

# Drop a metal2 to metal3 via
proc interp_out::via2 {x dy} {
    set yc [y $dy]
    paint_box metal2 [expr {$x - 0.19}] [expr {$yc - 0.19}] [expr {$x + 0.19}] [expr {$yc + 0.19}]
    paint_box metal3 [expr {$x - 0.17}] [expr {$yc - 0.17}] [expr {$x + 0.17}] [expr {$yc + 0.17}]
    paint_box via2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
}

# Move the selection by a signed distance in um
proc interp_out::shift {dx dy} {
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
}

# Place a kit transistor with its diffusion centred on x, dy
#
# The gate contacts go on one side only, "top" or "bottom" as seen in the
# upper half, so the lower half gets the mirror image.  With contacts on one
# side the generator puts the cell origin 0.155 um (nfet) or 0.18 um (pfet)
# from the centre of the diffusion, toward the contacts.
proc interp_out::device {name model x dy w l nf pad} {
    variable side
    set top [expr {($pad eq "top") == ($side > 0)}]
    set parent [cellname list self]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 0 topc $top botc [expr {!$top}]
    select cell $name
    set def [instance list celldef]
    load $def
    select top cell
    lassign [box values] cx1 cy1
    load $parent
    set offset [expr {[string match pfet* $model] ? 0.18 : 0.155}]
    set oy [expr {[y $dy] + ($top ? $offset : -$offset)}]
    select cell $name
    shift [expr {$x + $cx1}] [expr {$oy + $cy1}]
    select clear
}

# Label a port on a drawn rectangle
proc interp_out::pin {name index layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

# Draw a tap strip under a rail, in absolute um
proc interp_out::tap {kind x1 x2 yc} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    paint_box $diff $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    paint_box locali [expr {$x1 + 0.1}] [expr {$yc - 0.085}] [expr {$x2 - 0.1}] [expr {$yc + 0.085}]
    paint_box $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    paint_box viali [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
}

proc draw_interp_out {} {
    load interp_out -force
    set saved_units [units]
    units microns
    set y0 11.3
    set ::interp_out::y0 $y0

    # Set rows as heights above the axis
    set row_n 1.8
    set top_n 3.8
    set row_p 5.2
    set mid 4.5
    set rail_lo 9.6
    set rail_hi 10.25

    # Set columns
    set tail_x 4.6
    set dummy_l 8.7
    set xi 9.7
    set xj 10.9
    set dummy_r 11.9
    set xm [expr {($xi + $xj) / 2.0}]
    set vdd_strap 12.9
    set vss_strap 13.5
    set chain {14.6 16.0 17.4 18.8 20.2}
    set width 21.2
    set gate_y [expr {$row_n - 0.35}]
    set branch_y 0.75

    foreach side {1 -1} tag {1 2} {
        set ::interp_out::side $side

        # Place the tail as two rows of five 2/1 fingers
        #
        # The rows face each other across one gate plate.  The row next to
        # the axis reaches vss directly, and the far row sends its sources
        # down on metal2 outside the tail node's bar.
        interp_out::device tail_near$tag nfet_01v8 $tail_x 2.8 2 1 5 top
        interp_out::device tail_far$tag nfet_01v8 $tail_x 6.2 2 1 5 bottom
        set strips {}
        for {set j 0} {$j <= 5} {incr j} {
            lappend strips [expr {$tail_x + ($j - 2.5) * 1.29}]
        }
        foreach strip $strips j {0 1 2 3 4 5} {
            if {$j % 2 == 0} {
                interp_out::rect metal1 [expr {$strip - 0.115}] 0 [expr {$strip + 0.115}] [expr {$row_n + 0.3}]
                interp_out::rect metal1 [expr {$strip - 0.115}] 7.0 [expr {$strip + 0.115}] 7.75
            } else {
                interp_out::via1 $strip 3.2
                interp_out::via1 $strip 6.2
            }
        }
        set first_strip [lindex $strips 0]
        set last_strip [lindex $strips end]
        interp_out::rect metal1 0.4 [expr {$top_n + 0.16}] [expr {$tail_x + 2.58 + 0.48}] [expr {$row_p - 0.16}]
        interp_out::rect metal1 [expr {$first_strip - 0.115}] 7.45 [expr {[lindex $strips 4] + 0.115}] 7.75
        interp_out::via1 $first_strip 7.6
        interp_out::via1 $first_strip 1.3
        interp_out::rect metal2 [expr {$first_strip - 0.15}] 1.3 [expr {$first_strip + 0.15}] 7.6
        interp_out::rect metal2 [expr {[lindex $strips 1] - 0.16}] 6.04 [expr {$last_strip + 0.16}] 6.36
        interp_out::rect metal2 [expr {$last_strip - 0.15}] 3.2 [expr {$last_strip + 0.15}] 6.2

        # Join tail to pair sources
        interp_out::rect metal2 [expr {[lindex $strips 1] - 0.16}] 3.04 [expr {$xj + 0.38}] 3.36
        interp_out::via1 [expr {$xi - 0.22}] 3.2
        interp_out::via1 [expr {$xj + 0.22}] 3.2

        # Place input pair between dummies
        interp_out::device dummy_l$tag nfet_01v8 $dummy_l 2.8 2 0.15 1 bottom
        interp_out::device in_x$tag nfet_01v8 $xi 2.8 2 0.15 1 bottom
        interp_out::device in_y$tag nfet_01v8 $xj 2.8 2 0.15 1 bottom
        interp_out::device dummy_r$tag nfet_01v8 $dummy_r 2.8 2 0.15 1 bottom

        # Tie dummies to vss
        foreach x [list $dummy_l $dummy_r] {
            interp_out::rect metal1 [expr {$x - 0.335}] 0 [expr {$x + 0.335}] $row_n
        }

        # Place and strap mirror loads
        interp_out::device load_x$tag pfet_01v8 $xi 6.2 2 0.15 1 top
        interp_out::device load_y$tag pfet_01v8 $xj 6.2 2 0.15 1 top
        interp_out::rect metal1 [expr {$xi - 0.145}] 7.405 [expr {$xj + 0.145}] 7.635
        interp_out::rect metal1 [expr {$xi + 0.105}] 7.1 [expr {$xi + 0.335}] 7.45
        interp_out::rect metal1 [expr {$xi - 0.52}] 6.8 [expr {$xi - 0.29}] 9.84
        interp_out::rect metal1 [expr {$xj + 0.29}] 6.8 [expr {$xj + 0.52}] 9.84

        # Run pair drains up
        interp_out::rect metal1 [expr {$xi + 0.105}] 3.5 [expr {$xi + 0.335}] 5.5
        interp_out::rect metal1 [expr {$xj - 0.335}] 3.5 [expr {$xj - 0.105}] 5.5

        # Run comparator output right
        interp_out::rect metal1 [expr {$xj - 0.335}] [expr {$mid - 0.085}] [expr {[lindex $chain 0] + 0.145}] [expr {$mid + 0.085}]

        # Build the inverter chain
        #
        # The lower half leaves the clock inverter's column empty, so that z2
        # spans the same distance as z1 and the clock can pass down it.
        set sizes {{0.84 1.26} {1 2} {1 2} {0.84 1.68} {2 4}}
        set previous ""
        foreach x $chain size $sizes index {0 1 2 3 4} {
            if {$index == 1 && $side < 0} continue
            lassign $size wn wp
            interp_out::device chain_n$index$tag nfet_01v8 $x [expr {$top_n - $wn / 2.0}] $wn 0.15 1 top
            interp_out::device chain_p$index$tag pfet_01v8 $x [expr {$row_p + $wp / 2.0}] $wp 0.15 1 bottom
            interp_out::rect metal1 [expr {$x - 0.335}] 0 [expr {$x - 0.105}] [expr {$top_n - $wn + min(0.3, $wn / 2.0)}]
            interp_out::rect metal1 [expr {$x - 0.335}] [expr {$row_p + $wp - min(0.3, $wp / 2.0)}] [expr {$x - 0.105}] 9.84
            interp_out::rect metal1 [expr {$x - 0.145}] [expr {$top_n + 0.16}] [expr {$x + 0.145}] [expr {$row_p - 0.205}]
            if {$index == 1} {
                # The clock leaves on metal2 so that it can cross the row below.
                interp_out::via1 [expr {$x + 0.22}] [expr {$top_n - 0.5}]
                interp_out::via1 [expr {$x + 0.22}] [expr {$row_p + 1.0}]
                continue
            }
            interp_out::rect metal1 [expr {$x + 0.29}] [expr {$top_n - 0.3}] [expr {$x + 0.52}] [expr {$row_p + 0.3}]
            if {$previous ne ""} {
                interp_out::rect metal1 [expr {$previous + 0.29}] [expr {$mid - 0.085}] [expr {$x + 0.145}] [expr {$mid + 0.085}]
            }
            set previous $x
        }

        # Bring output to edge
        set last [lindex $chain end]
        interp_out::via1 [expr {$last + 0.55}] $mid
        interp_out::rect metal2 [expr {$last + 0.39}] [expr {$mid - 0.15}] $width [expr {$mid + 0.15}]

        # Draw n-well and vdd rail
        interp_out::rect nwell 8.5 4.6 $width 10.25
        interp_out::rect metal1 0 $rail_lo $width $rail_hi
        interp_out::tap n 8.8 [expr {$width - 0.2}] [interp_out::y 9.84]
        interp_out::via1 $vdd_strap 9.84
    }
    set ::interp_out::side 1

    # Route the input trees
    #
    # inp runs on metal2 and inn on metal3.  Each is fed at its own centre on
    # the axis, so its branches to the two comparators have the same length.
    set g $gate_y
    set c $branch_y

    # Draw the inp tree
    interp_out::via1 $xi $g
    interp_out::rect metal2 [expr {$xi - 0.1}] [expr {$c - 0.1}] [expr {$xi + 0.1}] $g
    interp_out::rect metal2 [expr {$xi - 0.1}] [expr {$c - 0.1}] [expr {$xm + 0.1}] [expr {$c + 0.1}]
    interp_out::rect metal2 [expr {$xm - 0.1}] [expr {-$c - 0.1}] [expr {$xm + 0.1}] [expr {$c + 0.1}]
    interp_out::rect metal2 [expr {$xm - 0.1}] [expr {-$c - 0.1}] [expr {$xj + 0.1}] [expr {-$c + 0.1}]
    interp_out::rect metal2 [expr {$xj - 0.1}] [expr {-$c - 0.1}] [expr {$xj + 0.1}] [expr {-$g}]
    interp_out::via1 $xj [expr {-$g}]
    interp_out::rect metal2 0 -0.1 [expr {$xm + 0.1}] 0.1

    # Draw the inn tree
    foreach x [list $xj $xi] dy [list $g [expr {-$g}]] {
        interp_out::via1 $x $dy
        interp_out::via2 $x $dy
    }
    interp_out::rect metal3 [expr {$xj - 0.15}] [expr {$c - 0.15}] [expr {$xj + 0.15}] $g
    interp_out::rect metal3 [expr {$xm - 0.15}] [expr {$c - 0.15}] [expr {$xj + 0.15}] [expr {$c + 0.15}]
    interp_out::rect metal3 [expr {$xm - 0.15}] [expr {-$c - 0.15}] [expr {$xm + 0.15}] [expr {$c + 0.15}]
    interp_out::rect metal3 [expr {$xi - 0.15}] [expr {-$c - 0.15}] [expr {$xm + 0.15}] [expr {-$c + 0.15}]
    interp_out::rect metal3 [expr {$xi - 0.15}] [expr {-$g}] [expr {$xi + 0.15}] [expr {-$c + 0.15}]

    # Bring inn from its pin
    interp_out::rect metal3 0.83 -0.15 [expr {$xm + 0.15}] 0.15
    interp_out::rect metal3 0.83 -0.72 1.17 0.15
    interp_out::via2 1.0 -0.55
    interp_out::rect metal2 0 -0.65 1.0 -0.45

    # Join both tail gates to nb
    interp_out::rect metal1 0.4 [expr {0.16 - $row_p}] 0.7 [expr {$row_p - 0.16}]
    interp_out::via1 0.55 1.5
    interp_out::rect metal2 0 1.34 0.71 1.66

    # Draw shared vss rail
    interp_out::rect metal1 0.9 -0.24 $width 0.24
    interp_out::tap p 1.0 [expr {$width - 0.2}] $y0

    # Draw and strap bottom vss rail
    interp_out::paint_box metal1 0 0 $width 0.48
    interp_out::tap p 0.2 [expr {$width - 0.2}] 0.24
    interp_out::rect metal2 [expr {$vss_strap - 0.15}] 0 [expr {$vss_strap + 0.15}] [expr {0.24 - $y0}]
    interp_out::via1 $vss_strap 0
    interp_out::via1 $vss_strap [expr {0.24 - $y0}]

    # Strap the two vdd rails
    interp_out::rect metal2 [expr {$vdd_strap - 0.15}] -9.84 [expr {$vdd_strap + 0.15}] 9.84

    # Take the clock to the bottom edge
    #
    # It runs left on metal3 because the supply straps use metal2.
    set ck_x [expr {[lindex $chain 1] + 0.22}]
    set ck_y 0.9
    interp_out::paint_box metal2 [expr {$ck_x - 0.1}] $ck_y [expr {$ck_x + 0.1}] [interp_out::y [expr {$row_p + 1.0}]]
    interp_out::via2 $ck_x [expr {$ck_y - $y0}]
    interp_out::paint_box metal3 1.5 [expr {$ck_y - 0.15}] $ck_x [expr {$ck_y + 0.15}]
    interp_out::via2 1.5 [expr {$ck_y - $y0}]
    interp_out::paint_box metal2 1.4 0 1.6 $ck_y

    # Label ports
    interp_out::pin vdd 1 metal1 0 [expr {$y0 + $rail_lo}] $width [expr {$y0 + $rail_hi}]
    interp_out::pin vss 2 metal1 0 0 $width 0.48
    interp_out::pin nb 3 metal2 0 [expr {$y0 + 1.35}] 0.3 [expr {$y0 + 1.65}]
    interp_out::pin inp 4 metal2 0 [expr {$y0 - 0.15}] 0.3 [expr {$y0 + 0.15}]
    interp_out::pin inn 5 metal2 0 [expr {$y0 - 0.7}] 0.3 [expr {$y0 - 0.4}]
    interp_out::pin out 6 metal2 [expr {$width - 0.3}] [expr {$y0 + $mid - 0.15}] $width [expr {$y0 + $mid + 0.15}]
    interp_out::pin outb 7 metal2 [expr {$width - 0.3}] [expr {$y0 - $mid - 0.15}] $width [expr {$y0 - $mid + 0.15}]
    interp_out::pin ck 8 metal2 1.35 0 1.65 0.3
    select clear
    units {*}$saved_units
}
