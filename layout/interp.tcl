# Interpolator layout

set layout_dir [file dirname [file normalize [info script]]]
foreach part {buf units out bias logic} {
    source [file join $layout_dir interp_$part.tcl]
}

namespace eval interp {
    # Magic's internal units per um in the kit's setup
    variable grid 200.0

    # Placement of the parts, lower left in um
    variable logic_x 20.0
    variable units_y 54.5
    variable row_x 14.0
    variable row_y 96.5
    variable out_x 234.0
    variable out_y 60.5
    variable bias_y 83.55

    # Driver row: end piece, four drivers, end piece
    variable end_width 4.0
    variable driver_width 48.0

    # Rings, nb lines and port edges in um
    variable ring_left -8.0
    variable ring_bottom -8.0
    variable ring_right 262.0
    variable ring_top 163.5
    variable ring_width 2.0
    variable ring_gap 1.0
    variable nb_left -4.0
    variable nb_top 159.0
    variable nb_right 232.0
    variable nb_bias 261.0
}

# Paint a layer over a box in um
proc interp::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Draw a wire of the given width between two points on one axis
proc interp::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "wire from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# Stack vias from one metal to another at a point
proc interp::vias {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        set lower [lindex $metals [expr {$level - 1}]]
        set upper [lindex $metals $level]
        set cut [lindex $cuts [expr {$level - 1}]]
        set size [expr {$level >= 3 ? 0.16 : 0.14}]
        rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

# Label a block port on a drawn shape
proc interp::terminal {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# Place a part by its lower left and keep its offset for pin lookups
proc interp::place {cell instance x y {flip 0}} {
    variable grid
    variable offset
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $instance
    if {$flip} {
        select clear
        select cell $instance
        sideways
    }
    select clear
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    select clear
    dict set offset $instance [list [expr {$x1 / $grid}] [expr {$y1 / $grid}] [expr {$x2 / $grid}] $flip]
}

# Centre of a part's pin in block coordinates, from the part's own label
proc interp::pin {cell instance name} {
    variable grid
    variable offset
    variable bounds
    set parent [cellname list self]
    load $cell
    select top cell
    if {![dict exists $bounds $cell]} {
        lassign [box values] bx1 by1 bx2 by2
        dict set bounds $cell [list [expr {$bx1 / $grid}] [expr {$by1 / $grid}] [expr {$bx2 / $grid}]]
    }
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
        error "$cell has no label $name"
    }
    select clear
    load $parent
    lassign [dict get $bounds $cell] cx1 cy1 cx2
    lassign [dict get $offset $instance] ox oy ox2 flip
    set x [expr {($x1 + $x2) / 2.0 / $grid}]
    set y [expr {($y1 + $y2) / 2.0 / $grid - $cy1 + $oy}]
    if {$flip} {
        set x [expr {$ox2 - ($x - $cx1)}]
    } else {
        set x [expr {$x - $cx1 + $ox}]
    }
    return [list $x $y]
}

# Tie a part's supply rail to its ring, vss on metal1 and vdd through metal2
proc interp::rail {net y1 y2 from to} {
    variable ring_left
    variable ring_right
    variable ring_width
    variable ring_gap
    set y [expr {($y1 + $y2) / 2.0}]
    set side [expr {$to < $from ? -1 : 1}]
    if {$net eq "vss"} {
        rect metal1 $from $y1 $to $y2
        return
    }
    set turn [expr {$from + $side * 1.2}]
    rect metal1 $from $y1 [expr {$turn + $side * 0.4}] $y2
    foreach dy {-0.2 0.2} {
        vias $turn [expr {$y + $dy}] 1 2
    }
    rect metal2 $turn $y1 $to $y2
}

proc draw_interp {} {
    namespace upvar interp logic_x logic_x units_y units_y row_x row_x row_y row_y out_x out_x out_y out_y \
        bias_y bias_y end_width end_width driver_width driver_width ring_left ring_left \
        ring_bottom ring_bottom ring_right ring_right ring_top ring_top ring_width ring_width ring_gap ring_gap \
        nb_left nb_left nb_top nb_top nb_right nb_right nb_bias nb_bias offset offset bounds bounds
    set offset [dict create]
    set bounds [dict create]

    # Draw the parts
    draw_interp_buf
    draw_interp_buf_end
    draw_interp_units
    draw_interp_out
    draw_interp_bias
    draw_interp_logic

    load interp -force

    # Place the parts
    interp::place interp_logic xl $logic_x 0
    interp::place interp_units xu 0 $units_y
    interp::place interp_buf_end xe0 $row_x $row_y
    for {set j 0} {$j < 4} {incr j} {
        interp::place interp_buf xb$j [expr {$row_x + $end_width + $j * $driver_width}] $row_y
    }
    interp::place interp_buf_end xe1 [expr {$row_x + $end_width + 4 * $driver_width}] $row_y
    interp::place interp_out xo $out_x $out_y
    interp::place interp_bias xbias $out_x $bias_y 1

    # Run the select lines and the engine clock through the channel, one metal3 track each
    set channel {a0 a0b a1 a1b a2 a2b d0 d1 d2 d3 d4 d5 d6 d7 ck}
    set logic_top 39.22
    set track 40.5
    foreach net $channel {
        lassign [interp::pin interp_logic xl $net] lx ly
        if {$net eq "ck"} {
            lassign [interp::pin interp_out xo ck] ux uy
        } else {
            lassign [interp::pin interp_units xu $net] ux uy
        }
        interp::wire metal2 $lx $ly $lx $track
        interp::wire metal2 $ux $uy $ux $track
        interp::vias $lx $track 2 3
        interp::vias $ux $track 2 3
        interp::wire metal3 $lx $track $ux $track 0.4
        set track [expr {$track + 0.9}]
    }

    # Run the gate bus: eight metal3 lines of one length between shield lines, so every gate line carries the
    # same metal and, with one drop from its driver and one rise to the array, the same stub length
    set lines {shield g0 g4 g1 g5 g2 g6 g3 g7 shield}
    set bus_low [expr {$units_y + 28.5}]
    set bus_pitch 1.3
    set drops {}
    for {set j 0} {$j < 4} {incr j} {
        dict set drops g$j [interp::pin interp_buf xb$j outp]
        dict set drops g[expr {$j + 4}] [interp::pin interp_buf xb$j outn]
    }
    set xs {}
    foreach net [dict keys $drops] {
        lappend xs [lindex [dict get $drops $net] 0] [lindex [interp::pin interp_units xu $net] 0]
    }
    set bus_x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set bus_x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    set y $bus_low
    foreach net $lines {
        if {$net eq "shield"} {
            # Tie each shield to the vss ring on the left
            interp::wire metal3 [expr {$ring_left + 1.0}] $y $bus_x2 $y 0.5
            interp::vias [expr {$ring_left + 1.0}] $y 1 3
        } else {
            interp::wire metal3 $bus_x1 $y $bus_x2 $y 0.5
            lassign [dict get $drops $net] dx dy
            lassign [interp::pin interp_units xu $net] ux uy
            interp::wire metal2 $dx $dy $dx $y
            interp::wire metal2 $ux $uy $ux $y
            interp::vias $dx $y 2 3
            interp::vias $ux $y 2 3
        }
        set y [expr {$y + $bus_pitch}]
    }

    # Join the array's outputs to the output stage and to the load resistors
    lassign [interp::pin interp_units xu outp] px py
    lassign [interp::pin interp_units xu outn] nx ny
    lassign [interp::pin interp_out xo inp] ipx ipy
    lassign [interp::pin interp_out xo inn] inx iny
    lassign [interp::pin interp_bias xbias outp] bpx bpy
    lassign [interp::pin interp_bias xbias outn] bnx bny
    set outp_column [expr {$px + 2.0}]
    set outn_column [expr {$px + 1.0}]
    interp::wire metal2 $px $py $outp_column $py
    interp::wire metal2 $outp_column $py $outp_column $ipy
    interp::wire metal2 $outp_column $ipy $ipx $ipy
    interp::wire metal2 $nx $ny $outn_column $ny
    interp::wire metal2 $outn_column $ny $outn_column $iny
    interp::wire metal2 $outn_column $iny $inx $iny
    interp::vias $outp_column $ipy 2 3
    interp::vias $outn_column $ny 2 3
    interp::wire metal3 $outp_column $ipy $outp_column $bpy
    interp::wire metal3 $outn_column $ny $outn_column $bny
    interp::vias $outp_column $bpy 2 3
    interp::vias $outn_column $bny 2 3
    interp::wire metal2 $outp_column $bpy $bpx $bpy
    interp::wire metal2 $outn_column $bny $bnx $bny

    # Feed nb to every part from one metal4 net
    set row_top [expr {$row_y + 61.0}]
    interp::wire metal4 $nb_left $nb_top $nb_bias $nb_top 0.6
    lassign [interp::pin interp_units xu nb] ux uy
    interp::wire metal2 $ux $uy $nb_left $uy
    interp::vias $nb_left $uy 2 4
    interp::wire metal4 $nb_left $uy $nb_left $nb_top 0.6
    for {set j 0} {$j < 4} {incr j} {
        lassign [interp::pin interp_buf xb$j nb] bx by
        set column [expr {$row_x + $end_width + $j * $driver_width + 0.45}]
        interp::vias $column $by 2 3
        interp::wire metal3 $column $by $column $nb_top
        interp::vias $column $nb_top 3 4
    }
    lassign [interp::pin interp_out xo nb] ox oy
    interp::wire metal2 $ox $oy $nb_right $oy
    interp::vias $nb_right $oy 2 4
    interp::wire metal4 $nb_right $oy $nb_right $nb_top 0.6
    lassign [interp::pin interp_bias xbias ibias] ix iy
    interp::wire metal2 $ix $iy $nb_bias $iy
    interp::vias $nb_bias $iy 2 4
    interp::wire metal4 $nb_bias $iy $nb_bias $nb_top 0.6

    # Draw the rings: vss inside on metal1, vdd outside on metal2
    set inner [list $ring_left $ring_bottom [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]]
    set outer [list [expr {$ring_left - $ring_width - $ring_gap}] [expr {$ring_bottom - $ring_width - $ring_gap}] \
        [expr {$ring_right + 2 * $ring_width + $ring_gap}] [expr {$ring_top + 2 * $ring_width + $ring_gap}]]
    foreach {layer ring} [list metal1 $inner metal2 $outer] {
        lassign $ring x1 y1 x2 y2
        interp::rect $layer $x1 $y1 $x2 [expr {$y1 + $ring_width}]
        interp::rect $layer $x1 [expr {$y2 - $ring_width}] $x2 $y2
        interp::rect $layer $x1 $y1 [expr {$x1 + $ring_width}] $y2
        interp::rect $layer [expr {$x2 - $ring_width}] $y1 $x2 $y2
    }
    set vss_left [expr {$ring_left + $ring_width}]
    set vdd_left [expr {$ring_left - $ring_gap - 0.5}]
    set vss_right $ring_right
    set vdd_right [expr {$ring_right + $ring_width + $ring_gap + 0.5}]

    # Tie the rails to the rings
    set logic_left [expr {$logic_x + 0.2}]
    interp::rail vss 0.01 0.49 $logic_left $vss_left
    interp::rail vdd 38.53 39.01 $logic_left $vdd_left
    interp::rail vss $units_y [expr {$units_y + 1.0}] 0 $vss_left
    interp::rail vdd [expr {$units_y + 26.0}] [expr {$units_y + 27.0}] 0 $vdd_left
    interp::rail vdd $row_y [expr {$row_y + 1.0}] $row_x $vdd_left
    interp::rail vss [expr {$row_y + 60.0}] $row_top $row_x $vss_left
    set out_right [expr {$out_x + 21.2}]
    interp::rail vss $out_y [expr {$out_y + 0.48}] $out_right $vss_right
    interp::rail vdd [expr {$out_y + 20.90}] [expr {$out_y + 21.55}] $out_right $vdd_right
    set bias_right [expr {$out_x + 25.2}]
    interp::rail vss $bias_y [expr {$bias_y + 0.48}] $bias_right $vss_right
    interp::rail vdd [expr {$bias_y + 23.40}] [expr {$bias_y + 23.88}] $bias_right $vdd_right

    # Bring the ports out past the rings on metal3
    set port_top [expr {[lindex $outer 3] + 1.0}]
    set port_bottom [expr {[lindex $outer 1] - 1.0}]
    set port_right [expr {[lindex $outer 2] + 1.0}]
    for {set j 0} {$j < 4} {incr j} {
        foreach {name phase} [list inp $j inn [expr {$j + 4}]] {
            lassign [interp::pin interp_buf xb$j $name] x y
            set turn [expr {$row_top + 1.0}]
            interp::wire metal2 $x $y $x $turn
            interp::vias $x $turn 2 3
            interp::wire metal3 $x $turn $x $port_top
            interp::terminal ph$phase [expr {4 + $phase}] metal3 [expr {$x - 0.15}] [expr {$port_top - 0.6}] \
                [expr {$x + 0.15}] $port_top
        }
    }
    set index 12
    foreach name {target0 target1 target2 target3 target4 load} {
        lassign [interp::pin interp_logic xl $name] x y
        set turn -1.5
        interp::wire metal2 $x $y $x $turn
        interp::vias $x $turn 2 3
        interp::wire metal3 $x $turn $x $port_bottom
        interp::terminal $name $index metal3 [expr {$x - 0.15}] $port_bottom [expr {$x + 0.15}] [expr {$port_bottom + 0.6}]
        incr index
    }
    foreach name {out outb} {
        lassign [interp::pin interp_out xo $name] x y
        set turn [expr {$out_right + 1.0}]
        interp::wire metal2 $x $y $turn $y
        interp::vias $turn $y 2 3
        interp::wire metal3 $turn $y $port_right $y
        interp::terminal $name $index metal3 [expr {$port_right - 0.6}] [expr {$y - 0.15}] $port_right [expr {$y + 0.15}]
        incr index
    }

    # Label the supplies and the bias input
    lassign $outer x1 y1 x2 y2
    interp::terminal vdd 1 metal2 $x1 $y1 [expr {$x1 + $ring_width}] [expr {$y1 + $ring_width}]
    lassign $inner x1 y1 x2 y2
    interp::terminal vss 2 metal1 $x1 $y1 [expr {$x1 + $ring_width}] [expr {$y1 + $ring_width}]
    interp::terminal ibias 3 metal4 [expr {$nb_left - 0.3}] [expr {$nb_top - 0.3}] [expr {$nb_left + 0.3}] [expr {$nb_top + 0.3}]
}

# Draw, save and write the block when run as Magic's script
draw_interp
select top cell
writeall force
gds write interp.gds
quit -noprompt
