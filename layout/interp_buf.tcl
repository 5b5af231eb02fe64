# Interpolator phase driver

namespace eval interp_buf {}

# Paint a layer over a box in um
proc interp_buf::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Draw a via1 with its metal enclosures
proc interp_buf::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a via2 with its metal enclosures
proc interp_buf::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a via3 with its metal enclosures
proc interp_buf::via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Contact a guard ring up to metal1
proc interp_buf::mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Place a kit device by the lower left of its boundary, mirrored on request
proc interp_buf::device {name type x y params {mirror 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$type $name {*}$params
    if {$mirror} {
        select clear
        select cell $name
        sideways
    }
    select clear
}

# Draw and label a port
proc interp_buf::pin {name x1 y1 x2 y2 {layer metal2}} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# The offsets below (0.57, 0.785 and the like) are those of the kit generators' own layouts for these
# sizes: a transistor's strips start 0.57 um in from its boundary and its channel 0.785 um up.
proc interp_buf::driver {} {
    load interp_buf -force
    box 0 0 0 0

    set width 48.0
    set height 61.0
    set centre [expr {$width / 2}]
    set top [expr {$height - 1.0}]

    # Draw the rails
    pin vdd 0 0 $width 1.0 metal1
    pin vss 0 $top $width $height metal1

    # Place the loads R2 (xn) and R1 (xp)
    # Their xp and xn ends are at the top next to the pair, so vdd is the bottom rail.
    set resistor_y 1.6
    device R2 sky130_fd_pr__res_high_po_2p85 1.5 $resistor_y {w 2.85 l 51.7}
    device R1 sky130_fd_pr__res_high_po_2p85 [expr {$width - 5.48}] $resistor_y {w 2.85 l 51.7}

    # Place the gate resistors R6 (outn) and R5 (outp)
    # Their rings are 0.6 um from the loads' because tap may not overlap between subcells.
    device R6 sky130_fd_pr__res_high_po_2p85 6.08 $resistor_y {w 2.85 l 21}
    device R5 sky130_fd_pr__res_high_po_2p85 [expr {$width - 10.06}] $resistor_y {w 2.85 l 21}

    foreach side {-1 1} {
        set load [expr {$centre + $side * ($centre - 3.49)}]
        set gate [expr {$centre + $side * ($centre - 8.07)}]

        # Tie the load to vdd
        rect metal1 [expr {$load - 1.405}] 1.0 [expr {$load + 1.405}] 2.3

        # Tie the load's ring to vss
        rect metal1 [expr {$load - 1.1}] 58.445 [expr {$load + 1.1}] $top
        foreach offset {-0.9 -0.3 0.3 0.9} {
            mcon [expr {$load + $offset}] 58.59
        }

        # Join the gate resistor's ring to the load's
        set join [expr {$centre + $side * ($centre - 5.78)}]
        rect locali [expr {$join - 0.4}] 10.0 [expr {$join + 0.4}] 10.4

        # Contact the cm end of the gate resistor
        via1 $gate 26.21
    }

    # Place the pair, M1 left and M2 right, each with a dummy at its outer end
    # The kit generator alternates gate contacts on a 0.15 um finger, so each half is its own device
    # and M2 is mirrored, which keeps both input contacts at the top.
    set pair_y 54.5
    device M1 sky130_fd_pr__nfet_01v8 [expr {$centre - 2.1}] $pair_y {w 1.68 l 0.15 nf 2}
    device M2 sky130_fd_pr__nfet_01v8 $centre $pair_y {w 1.68 l 0.15 nf 2} 1
    set middle [expr {$pair_y + 0.785 + 0.84}]

    # Bridge the common source t over the shared ring
    rect metal1 [expr {$centre - 0.685}] [expr {$middle - 0.15}] [expr {$centre + 0.685}] [expr {$middle + 0.15}]
    via1 $centre $middle

    foreach side {-1 1} {
        # Run the drain and dummy strips out to the load
        set inner [expr {$centre + $side * 0.935}]
        set outer [expr {$centre + $side * ($centre - 4.0)}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$middle - 0.15}] \
            [expr {max($inner, $outer)}] [expr {$middle + 0.15}]

        # Short the dummy onto the drain node
        # Its gate goes to the outer strip rather than vss, so that LVS drops it as a shorted device.
        set dummy [expr {$centre + $side * 1.29}]
        set strip [expr {$centre + $side * 1.53}]
        rect metal1 [expr {min($dummy, $strip) - 0.145}] [expr {$pair_y + 0.395}] \
            [expr {max($dummy, $strip) + 0.145}] [expr {$pair_y + 0.625}]
        rect metal1 [expr {$strip - 0.115}] [expr {$pair_y + 0.395}] [expr {$strip + 0.115}] [expr {$pair_y + 0.9}]

        # Bring the input down from the top edge
        set gate [expr {$centre + $side * 0.81}]
        set name [expr {$side < 0 ? "inp" : "inn"}]
        rect metal1 [expr {$gate - 0.145}] [expr {$pair_y + 2.625}] [expr {$gate + 0.145}] [expr {$pair_y + 3.42}]
        via1 $gate [expr {$pair_y + 3.26}]
        rect metal2 [expr {$gate - 0.16}] [expr {$pair_y + 3.13}] [expr {$gate + 0.16}] $height
        pin $name [expr {$gate - 0.16}] [expr {$height - 0.32}] [expr {$gate + 0.16}] $height

        # Stack up to the capacitors' top plates
        # The metal3 landing sits 1.34 um clear of the coupling capacitor (capm.11).
        set stack [expr {$centre + $side * 2.1}]
        set plate [expr {$centre + $side * 4.1}]
        via1 $stack $middle
        via2 $stack $middle
        via3 $stack $middle
        rect metal3 [expr {$stack - 0.3}] [expr {$middle - 0.33}] [expr {$stack + 0.3}] [expr {$middle + 0.33}]
        rect metal4 [expr {min($stack, $plate) - 0.4}] [expr {$middle - 0.5}] \
            [expr {max($stack, $plate) + 0.4}] [expr {$middle + 0.5}]

        # Join the pair's ring to the tail's
        set bridge [expr {$centre + $side * 1.8}]
        rect locali [expr {$bridge - 0.2}] 53.07 [expr {$bridge + 0.2}] [expr {$pair_y + 0.05}]
    }

    # Place the tail, fourteen fingers and a shorted dummy at each end
    set fingers 16
    set pitch 1.29
    set tail_y 49.5
    set tail_x [expr {$centre - (1.14 + $fingers * $pitch) / 2}]
    device M3 sky130_fd_pr__nfet_01v8 $tail_x $tail_y {w 2 l 1 nf 16}
    set first [expr {$tail_x + 0.57}]
    set vss_bar [expr {$tail_y + 1.15}]
    set t_bar [expr {$tail_y + 2.4}]

    # Connect the sources to vss and the drains to t
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$first + $i * $pitch}]
        if {$i % 2 == 1 || $i == 0 || $i == $fingers} {
            via1 $x $vss_bar
        } else {
            via1 $x $t_bar
        }
    }
    rect metal2 [expr {$first - 0.16}] [expr {$vss_bar - 0.13}] \
        [expr {$first + $fingers * $pitch + 0.16}] [expr {$vss_bar + 0.13}]
    rect metal2 [expr {$first + 2 * $pitch - 0.16}] [expr {$t_bar - 0.16}] \
        [expr {$first + ($fingers - 2) * $pitch + 0.16}] [expr {$t_bar + 0.16}]
    rect metal2 [expr {$centre - 0.16}] [expr {$t_bar - 0.16}] [expr {$centre + 0.16}] [expr {$middle + 0.13}]

    # Join the bias gates along their bottom contacts
    set gate_y [expr {$tail_y + 0.51}]
    rect metal1 [expr {$first + $pitch + 0.165}] [expr {$gate_y - 0.115}] \
        [expr {$first + ($fingers - 1) * $pitch - 0.165}] [expr {$gate_y + 0.115}]
    set bias [expr {$first + $pitch + 0.55}]
    via1 $bias $gate_y
    rect metal2 0 [expr {$gate_y - 0.16}] [expr {$bias + 0.16}] [expr {$gate_y + 0.16}]
    pin nb 0 [expr {$gate_y - 0.16}] 0.32 [expr {$gate_y + 0.16}]

    foreach side {-1 1} {
        set edge [expr {$centre + $side * ($centre - $tail_x)}]
        set strip [expr {$edge - $side * 0.57}]
        set pad [expr {$strip - $side * 0.645}]

        # Tie the dummy's gate to its outer source
        rect metal1 [expr {min($strip, $pad) - 0.48}] [expr {$tail_y + 2.945}] \
            [expr {max($strip, $pad) + 0.48}] [expr {$tail_y + 3.175}]
        rect metal1 [expr {$strip - 0.115}] [expr {$tail_y + 2.2}] [expr {$strip + 0.115}] [expr {$tail_y + 3.175}]

        # Tie the tail's ring to the outer source
        rect metal1 [expr {min($edge, $strip) - 0.145}] [expr {$tail_y + 1.685}] \
            [expr {max($edge, $strip) + 0.145}] [expr {$tail_y + 1.915}]
        rect mcon [expr {$edge - 0.085}] [expr {$tail_y + 1.715}] [expr {$edge + 0.085}] [expr {$tail_y + 1.885}]

        # Run the sources up to the vss rail
        rect metal2 [expr {$strip - 0.16}] [expr {$vss_bar - 0.13}] [expr {$strip + 0.16}] [expr {$top + 0.5}]
        via1 $strip [expr {$top + 0.5}]
    }

    # Place the coupling capacitors C6 (xn) and C5 (xp)
    # C6 is mirrored so that both bottom-plate strips on metal4 face the cell's edges.
    set coupling_y [expr {$height - 1.5 - 17.4}]
    device C6 sky130_fd_pr__cap_mim_m3_1 1.5 $coupling_y {w 17 l 17} 1
    device C5 sky130_fd_pr__cap_mim_m3_1 [expr {$width - 20.36}] $coupling_y {w 17 l 17}

    # Place the shaping capacitors C2 (xn) and C1 (xp) and join their bottom plates
    set shaping_y 35.0
    device C2 sky130_fd_pr__cap_mim_m3_1 13.5 $shaping_y {w 4.3 l 4.3} 1
    device C1 sky130_fd_pr__cap_mim_m3_1 [expr {$width - 19.66}] $shaping_y {w 4.3 l 4.3}
    rect metal3 19.5 [expr {$shaping_y + 3.9}] [expr {$width - 19.5}] [expr {$shaping_y + 4.7}]

    foreach side {-1 1} {
        set gate [expr {$centre + $side * ($centre - 8.07)}]
        set name [expr {$side < 0 ? "outn" : "outp"}]

        # Join the shaping and coupling top plates
        set link [expr {$centre + $side * 6.5}]
        rect metal4 [expr {$link - 0.5}] [expr {$shaping_y + 4.0}] [expr {$link + 0.5}] [expr {$coupling_y + 0.9}]

        # Run the coupling bottom plate down to the gate resistor and the port
        rect metal3 [expr {$gate - 0.7}] 2.8 [expr {$gate + 0.7}] [expr {$coupling_y + 0.1}]
        via2 $gate 3.25
        via1 $gate 3.25
        rect metal2 [expr {$gate - 0.16}] 0 [expr {$gate + 0.16}] 3.44
        pin $name [expr {$gate - 0.16}] 0 [expr {$gate + 0.16}] 0.32
    }

    # Join the gate resistors' cm ends
    set cm_y 26.21
    rect metal2 [expr {8.07 - 0.16}] [expr {$cm_y - 0.16}] [expr {$width - 8.07 + 0.16}] [expr {$cm_y + 0.16}]

    # Place the replica M4, diode connected
    set replica_y 27.2
    set replica_x [expr {$centre - 2.355}]
    set replica_pitch 1.19
    device M4 sky130_fd_pr__nfet_01v8 $replica_x $replica_y {w 3 l 0.9 nf 3}
    set first [expr {$replica_x + 0.57}]
    rect metal1 [expr {$first + 0.165}] [expr {$replica_y + 0.395}] \
        [expr {$first + 3 * $replica_pitch + 0.115}] [expr {$replica_y + 0.625}]
    foreach i {1 3} {
        set x [expr {$first + $i * $replica_pitch}]
        rect metal1 [expr {$x - 0.115}] [expr {$replica_y + 0.395}] [expr {$x + 0.115}] [expr {$replica_y + 0.9}]
    }
    via1 $centre [expr {$replica_y + 0.4}]
    rect metal2 [expr {$centre - 0.16}] [expr {$cm_y - 0.16}] [expr {$centre + 0.16}] [expr {$replica_y + 0.53}]

    # Run the replica's sources r up to R8
    set r8_y 32.5
    foreach i {0 2} {
        via1 [expr {$first + $i * $replica_pitch}] [expr {$replica_y + 2.3}]
    }
    rect metal2 [expr {$first - 0.16}] [expr {$replica_y + 2.17}] \
        [expr {$first + 2 * $replica_pitch + 0.16}] [expr {$replica_y + 2.43}]
    rect metal2 [expr {$centre - 0.16}] [expr {$replica_y + 2.17}] [expr {$centre + 0.16}] [expr {$r8_y + 1.13}]

    # Place R8 from r to vss
    device R8 sky130_fd_pr__res_high_po_0p35 [expr {$centre - 0.74}] $r8_y {w 0.35 l 2.7}
    via1 $centre [expr {$r8_y + 1.0}]
    rect locali [expr {$centre - 0.6}] [expr {$replica_y + 4.5}] [expr {$centre - 0.2}] [expr {$r8_y + 0.05}]

    # Tie R8's vss end to its ring, the capacitors' bottom plates and the tail's sources
    set vss_y [expr {$shaping_y + 4.3}]
    rect metal1 [expr {$centre - 0.145}] [expr {$r8_y + 7.3}] [expr {$centre + 0.145}] [expr {$r8_y + 8.135}]
    rect mcon [expr {$centre - 0.085}] [expr {$r8_y + 7.905}] [expr {$centre + 0.085}] [expr {$r8_y + 8.075}]
    via1 $centre $vss_y
    via2 $centre $vss_y
    rect metal2 [expr {$centre - 0.16}] [expr {$vss_y - 0.16}] [expr {$centre + 0.16}] [expr {$vss_bar + 0.13}]

    # Place R7 from vdd to cm
    set r7_y 2.0
    device R7 sky130_fd_pr__res_high_po_0p35 [expr {$centre - 0.74}] $r7_y {w 0.35 l 2.15}
    rect metal1 [expr {$centre - 0.125}] 0.5 [expr {$centre + 0.125}] [expr {$r7_y + 1.0}]
    via1 $centre [expr {$r7_y + 6.5}]
    rect metal2 [expr {$centre - 0.16}] [expr {$r7_y + 6.37}] [expr {$centre + 0.16}] $cm_y

    # Place C7 on cm, bottom plate up to the vss via above R8
    set c7_y 12.5
    device C7 sky130_fd_pr__cap_mim_m3_1 [expr {$centre - 5.93}] $c7_y {w 10 l 10}
    rect metal3 [expr {$centre - 0.5}] [expr {$c7_y + 10.0}] [expr {$centre + 0.5}] [expr {$vss_y + 0.2}]
    set landing [expr {$centre + 2.5}]
    rect metal4 [expr {$landing - 0.3}] [expr {$c7_y + 9.9}] [expr {$landing + 0.3}] [expr {$cm_y + 0.25}]
    rect metal3 [expr {$landing - 0.5}] [expr {$cm_y - 0.5}] [expr {$landing + 0.5}] [expr {$cm_y + 0.5}]
    via3 $landing $cm_y
    via2 $landing $cm_y

    select clear
}

proc interp_buf::end_piece {} {
    load interp_buf_end -force
    box 0 0 0 0

    set width 4.0
    set height 61.0
    set top [expr {$height - 1.0}]

    # Continue the rails
    pin vdd 0 0 $width 1.0 metal1
    pin vss 0 $top $width $height metal1

    # Place the dummies with every terminal and the ring on vss
    set x [expr {($width - 2.1) / 2}]
    for {set i 0} {$i < 6} {incr i} {
        set y [expr {4.0 + $i * 9.5}]
        device D$i sky130_fd_pr__nfet_01v8 $x $y {w 2 l 0.15 nf 2}
        rect metal1 [expr {$x + 0.455}] [expr {$y + 0.395}] [expr {$x + 1.645}] [expr {$y + 3.175}]
        foreach edge {0 2.1} {
            mcon [expr {$x + $edge}] [expr {$y + 1.785}]
        }
        rect metal1 [expr {$x - 0.145}] [expr {$y + 1.67}] [expr {$x + 2.245}] [expr {$y + 1.9}]
    }

    # Run the dummies up to the vss rail
    set middle [expr {$width / 2}]
    rect metal1 [expr {$middle - 0.3}] 4.3 [expr {$middle + 0.3}] $top

    select clear
}

# Draw the cell interp_buf
proc draw_interp_buf {} {
    interp_buf::driver
}

# Draw the cell interp_buf_end, placed at both ends of the row of drivers
proc draw_interp_buf_end {} {
    interp_buf::end_piece
}
