# Interpolator unit array

# Each unit takes nine columns: a head with M1 and M2, then one slice for each
# of its eight pairs. Units are placed one after the other rather than
# interleaved, so that every switched node (ta, tb, the pair sources) stays
# inside its own unit and the pairs of all units are still drawn alike.
namespace eval units {
    variable pitch 6.0
    variable left 3.0
    variable right 3.0
    variable columns 37
    variable bus 0.7
    variable defs [dict create]
}

proc units::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc units::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc units::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc units::m2v {x y1 y2 {half 0.15}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc units::m3h {x1 x2 y {half 0.2}} {
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Drop a metal2 stub from a metal1 via to a metal3 line. The stub is as wide
# as the via2 landing, to leave no notch between two close landings.
proc units::stub {x y line} {
    via1 $x $y
    m2v $x $y $line 0.185
    via2 $x $line
}

proc units::ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
}

# Place a transistor with its origin at (x, y). The first of each size comes
# from the generator and the rest are copies of that cell.
proc units::device {kind x y} {
    variable defs
    # half width and half height are those of the generated cell
    set sizes {
        pair {w 3 l 0.9 nf 2 topc 1 botc 0 hw 1.335 hh 1.785}
        sel  {w 2 l 0.15 nf 1 topc 1 botc 0 hw 0.365 hh 1.285}
        sw   {w 3 l 0.15 nf 1 topc 1 botc 0 hw 0.365 hh 1.785}
        keep {w 1 l 1 nf 1 topc 0 botc 1 hw 0.79 hh 0.785}
        tail {w 2 l 1 nf 1 topc 1 botc 0 hw 0.79 hh 1.285}
    }
    set p [dict get $sizes $kind]
    set llx [expr {$x - [dict get $p hw]}]
    set lly [expr {$y - [dict get $p hh]}]
    box ${llx}um ${lly}um ${llx}um ${lly}um
    if {[dict exists $defs $kind]} {
        getcell [dict get $defs $kind]
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${kind}_first \
            w [dict get $p w] l [dict get $p l] nf [dict get $p nf] \
            topc [dict get $p topc] botc [dict get $p botc] guard 0
        select cell ${kind}_first
        dict set defs $kind [instance list celldef]
    }
    select clear
}

proc units::column_x {c} {
    variable pitch
    variable left
    return [expr {$left + ($c + 0.5) * $pitch}]
}

proc units::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc draw_interp_units {} {
    namespace upvar units pitch pitch left left right right columns columns bus bus
    set units::defs [dict create]
    load interp_units -force

    # set row heights, bottom up
    set y_tail0 1.6
    set y_tail 3.0
    set y_vss [expr {$y_tail + 2.4}]
    set y_keep [expr {$y_vss + 1.4}]
    set y_ta $y_keep
    set y_tb [expr {$y_keep + $bus}]
    set y_sel [expr {$y_keep + 2.3}]
    set y_d0 [expr {$y_sel + 1.6}]
    set y_pair [expr {$y_d0 + 7 * $bus + 3.75}]
    set y_outp [expr {$y_pair - 2.1}]
    set y_outn [expr {$y_outp - 0.9}]
    set y_tap [expr {$y_pair + 2.55}]
    set y_g0 [expr {$y_pair + 2.2}]
    set height [expr {$y_g0 + 7 * $bus + 0.55}]
    set width [expr {$left + $columns * $pitch + $right}]

    # draw supply rails and tap rows
    units::rect metal1 0 0 $width 1.0
    units::ptap 0.3 [expr {$width - 0.3}] 0.5
    units::rect metal1 0 [expr {$height - 1.0}] $width $height
    units::rect metal1 2.0 [expr {$y_vss - 0.3}] [expr {$width - 1.0}] [expr {$y_vss + 0.3}]
    units::ptap 2.2 [expr {$width - 2.2}] $y_vss
    units::ptap 2.2 [expr {$width - 2.2}] $y_tap
    units::rect metal1 2.2 [expr {$y_tap - 0.25}] [expr {$width - 1.0}] [expr {$y_tap + 0.25}]
    units::rect metal1 [expr {$width - 2.0}] 0 [expr {$width - 1.0}] [expr {$y_tap + 0.25}]

    # place the pair row, one pair to a column
    for {set c 0} {$c < $columns} {incr c} {
        set x [units::column_x $c]
        units::device pair $x $y_pair
        if {$c % 9 == 0} {
            # Dummy pairs fill the unit heads and the right end, so that every
            # active pair has a pair on both sides. Every terminal goes to the tap row.
            units::rect metal1 [expr {$x - 1.025}] [expr {$y_pair + 1.505}] [expr {$x + 1.025}] $y_tap
            units::rect metal1 [expr {$x - 1.7}] [expr {$y_pair - 1.95}] [expr {$x + 1.305}] [expr {$y_pair - 1.6}]
            units::rect metal1 [expr {$x - 1.7}] [expr {$y_pair - 1.95}] [expr {$x - 1.45}] $y_tap
            continue
        }
        set p [expr {$c % 9 - 1}]
        set q [expr {($p + 4) % 8}]

        # take the gates up to the g bus
        foreach side {-1 1} line [list $p $q] {
            units::stub [expr {$x + $side * 0.595}] [expr {$y_pair + 1.7}] [expr {$y_g0 + $bus * $line}]
        }

        # take the drains down to outn and outp
        foreach side {-1 1} line [list $y_outn $y_outp] {
            units::stub [expr {$x + $side * 1.19}] [expr {$y_pair - 1.35}] $line
        }
    }

    puts "interp_units: pair row placed"

    # Place the select switches and keep-alive sources of each slice. The
    # keep-alive gate faces down, so that the source node lands on its drain
    # from above and all keep-alive gates share one straight nb line.
    for {set c 0} {$c < $columns - 1} {incr c} {
        if {$c % 9 == 0} continue
        set x [units::column_x $c]
        set p [expr {$c % 9 - 1}]
        units::device sel [expr {$x - 2.0}] $y_sel
        units::device sel [expr {$x + 2.0}] $y_sel
        units::device keep [expr {$x + 0.645}] $y_keep

        # take the gates up to d(p-1) and d(p)
        foreach side {-1 1} line [list [expr {($p + 7) % 8}] $p] {
            units::stub [expr {$x + $side * 2.0}] [expr {$y_sel + 1.2}] [expr {$y_d0 + $bus * $line}]
        }

        # take the outer terminals down to ta and tb
        foreach side {-1 1} line [list $y_ta $y_tb] {
            units::stub [expr {$x + $side * 2.22}] [expr {$y_sel - 0.9}] $line
        }

        # join the pair source, both switches and the keep-alive drain
        units::rect metal1 [expr {$x - 1.895}] [expr {$y_sel - 1.455}] [expr {$x + 1.895}] [expr {$y_sel - 1.105}]
        units::rect metal1 [expr {$x - 0.13}] [expr {$y_keep + 0.3}] [expr {$x + 0.13}] [expr {$y_pair - 1.5}]

        # tie the keep-alive source to vss
        units::via1 [expr {$x + 1.29}] [expr {$y_keep + 0.15}]
        units::m2v [expr {$x + 1.29}] [expr {$y_keep + 0.15}] $y_vss
        units::via1 [expr {$x + 1.29}] $y_vss
    }
    set last_keep [expr {[units::column_x [expr {$columns - 2}]] + 1.435}]
    units::rect metal1 0.8 [expr {$y_keep - 0.735}] $last_keep [expr {$y_keep - 0.505}]

    puts "interp_units: slices placed"

    # place the path switches M1 and M2 in each unit head
    for {set u 0} {$u < 4} {incr u} {
        set x [units::column_x [expr {9 * $u}]]
        set head($u) $x
        units::device sw [expr {$x - 1.5}] $y_sel
        units::device sw [expr {$x + 1.5}] $y_sel
        foreach side {-1 1} line [list $y_ta $y_tb] {
            units::stub [expr {$x + $side * 1.72}] [expr {$y_sel - 1.3}] $line
        }
        units::rect metal1 [expr {$x - 1.395}] [expr {$y_sel - 1.955}] [expr {$x + 1.395}] [expr {$y_sel - 1.605}]
        units::stub $x [expr {$y_sel - 1.78}] [expr {$y_tail0 + $bus * $u}]

        set end [expr {[units::column_x [expr {9 * $u + 8}]] + 2.5}]
        units::m3h [expr {$x - 2.0}] $end $y_ta
        units::m3h [expr {$x - 2.0}] $end $y_tb

        # route a and ab beside the head down to the bottom edge
        set gy [expr {$y_sel + 1.7}]
        foreach side {-1 1} name [list a$u a${u}b] {
            set gx [expr {$x + $side * 1.5}]
            set px [expr {$x + $side * 2.8}]
            units::via1 $gx $gy
            if {$u == 3 && $side == 1} {
                # The last unit's ab is tied high, so its gate rises to the vdd rail.
                units::m2v $gx $gy [expr {$height - 0.5}]
                units::via1 $gx [expr {$height - 0.5}]
                continue
            }
            units::rect metal2 [expr {min($gx, $px) - 0.15}] [expr {$gy - 0.15}] [expr {max($gx, $px) + 0.15}] [expr {$gy + 0.15}]
            if {$u == 3} {
                units::m2v $px $gy 0.5
                units::via1 $px 0.5
            } else {
                units::m2v $px $gy 0
                units::pin $name metal2 [expr {$px - 0.15}] 0 [expr {$px + 0.15}] 0.4
            }
        }
    }

    puts "interp_units: unit heads placed"

    # Place the tail fingers in one row of five mirrored groups of eight
    # (ABCDDCBA, then BCDAADCB and so on), so that every unit's centroid is the
    # row's centre. The units move one place from group to group, so that each
    # takes every place of a group once in the first four groups, which evens
    # out a curved gradient as well. Two dummies close each end. The fingers
    # sit 3 um apart on the column grid, which lets the head risers and the
    # select drops pass between them.
    set order {0 1 2 3 3 2 1 0}
    set first_tail 7
    for {set i 0} {$i < 44} {incr i} {
        set x [expr {[units::column_x [expr {$first_tail + $i / 2}]] + ($i % 2 ? 1.5 : -1.5)}]
        units::device tail $x $y_tail
        units::rect metal1 [expr {$x + 0.53}] 0.5 [expr {$x + 0.76}] [expr {$y_tail - 1.0}]
        if {$i < 2 || $i > 41} {
            units::rect metal1 [expr {$x - 0.76}] 0.5 [expr {$x - 0.53}] [expr {$y_tail - 1.0}]
            units::rect metal1 [expr {$x + 0.3}] [expr {$y_tail + 0.8}] [expr {$x + 0.76}] [expr {$y_tail + 1.235}]
            continue
        }
        set group [expr {($i - 2) / 8}]
        set u [expr {([lindex $order [expr {($i - 2) % 8}]] + $group) % 4}]
        lappend tail_x($u) $x
        units::stub [expr {$x - 0.645}] [expr {$y_tail + 0.3}] [expr {$y_tail0 + $bus * $u}]
        units::rect metal1 [expr {$x - 0.15}] [expr {$y_tail + 1.1}] [expr {$x + 0.15}] [expr {$y_tail + 1.7}]
        set last_tail $x
    }
    units::rect metal1 0.8 [expr {$y_tail + 1.4}] [expr {$last_tail + 0.5}] [expr {$y_tail + 1.7}]
    for {set u 0} {$u < 4} {incr u} {
        set xs [concat $tail_x($u) $head($u)]
        units::m3h [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [expr {$y_tail0 + $bus * $u}]
    }

    puts "interp_units: tail row placed"

    # join the tail and keep-alive gate lines to nb
    units::rect metal1 0.8 [expr {$y_tail + 1.4}] 1.3 [expr {$y_keep - 0.505}]
    units::via1 1.05 $y_vss
    units::pin nb metal2 0 [expr {$y_vss - 0.2}] 1.21 [expr {$y_vss + 0.2}]

    # run d0 to d7 across the array and down to the bottom edge in unit 1
    set x0 [expr {[units::column_x 1] - 2.5}]
    set x1 [expr {[units::column_x [expr {$columns - 2}]] + 2.5}]
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$y_d0 + $bus * $k}]
        units::m3h $x0 $x1 $y
        set px [expr {[units::column_x [expr {10 + $k}]] - 0.8}]
        units::via2 $px $y
        units::m2v $px $y 0
        units::pin d$k metal2 [expr {$px - 0.15}] 0 [expr {$px + 0.15}] 0.4
    }

    # run outn and outp to the right edge
    foreach name {outn outp} y [list $y_outn $y_outp] {
        units::m3h [expr {[units::column_x 1] - 2.0}] $width $y 0.25
        units::via2 [expr {$width - 0.35}] $y
        units::pin $name metal2 [expr {$width - 0.6}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    }

    # run the g bus, pins every four columns on the top edge
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$y_g0 + $bus * $k}]
        units::m3h [expr {$left + 0.5}] [expr {$width - $right - 0.5}] $y
        set px [expr {$left + (4 + 4 * $k) * $pitch}]
        units::via2 $px $y
        units::m2v $px $y $height
        units::pin g$k metal2 [expr {$px - 0.15}] [expr {$height - 0.4}] [expr {$px + 0.15}] $height
    }

    units::pin vss metal1 0 0 $width 1.0
    units::pin vdd metal1 0 [expr {$height - 1.0}] $width $height
    select clear
    puts "interp_units: done, $width x $height um"
}
