# cap_cmim array: weight groups in common centroid inside a ring of dummy
# units, top plates joined on TopMetal1, bottom plates on Metal5 tracks

namespace eval quasi_diff {
    # the kit's unit: Metal5 plate 0.6 um beyond the MIM, TopMetal1 0.2 um
    # inside it
    variable plate_margin 120
    variable top_inset 40

    variable plate_clear 120
    variable row_gap 168
    variable top_space 340
    variable ring_clear 240
    variable track_width 52
    variable track_pitch 104
    variable strap 328
    variable via4_size 40
    variable jumper_height 80
    variable topvia_size 124
}

proc quasi_diff::place_cap {name w l x y} {
    box ${x}i ${y}i ${x}i ${y}i
    magic::gencell sg13g2::cap_cmim $name w [um [internal $w]] l [um [internal $l]] doports 0
    select cell $name
    lassign [box values] x0 y0
    select clear
    if {$x0 != $x || $y0 != $y} {
        fail "capacitor $name landed at $x0 $y0 instead of $x $y"
    }
}

proc quasi_diff::caparray {args} {
    variable plate_margin
    variable top_inset
    variable plate_clear
    variable row_gap
    variable top_space
    variable ring_clear
    variable track_width
    variable track_pitch
    variable strap
    variable via4_size
    variable topvia_size
    variable jumper_height

    set checked [params caparray $args]
    set cell [cellname caparray $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set ports [ports caparray $args]
    set groups [llength $weights]
    set active [cap_grid $weights]
    set all [cap_rows $active $ring]
    set columns [llength [lindex $all 0]]
    set count [llength $all]

    # pitch: a channel of bottom-plate tracks left of every column, one
    # track place for each group
    set plate_x [expr {[internal $w] + 2 * $plate_margin}]
    set plate_y [expr {[internal $l] + 2 * $plate_margin}]
    set channel [expr {max(2 * $plate_clear + ($groups - 1) * $track_pitch + $track_width, $top_space)}]
    set pitch_x [expr {$plate_x + $channel}]
    set pitch_y [expr {$plate_y + $row_gap}]
    if {$groups * $track_pitch > $plate_y - 2 * $track_width} {
        fail "caparray: $groups bottom-plate buses do not fit under a unit [um $plate_y] um high"
    }

    # units
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place_cap [instance_name] $w $l [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
        }
    }
    set right [expr {($columns - 1) * $pitch_x + $plate_x}]
    set top [expr {($count - 1) * $pitch_y + $plate_y}]
    set half_strap [expr {$strap / 2}]
    set cut [expr {$via4_size / 2}]

    # top plates: every active unit gets TopMetal1 arms over its own plate
    # margin on all four sides, so that each group sees the same top-plate
    # metal over its bottom plates; straps join the units up each column and
    # one bar across the top row that holds no spare joins the columns
    set first $ring
    set last [expr {$ring + [llength $active] - 1}]
    set inset [expr {$plate_margin + $top_inset}]
    set tops {}
    for {set column $ring} {$column < $columns - $ring} {incr column} {
        set rows {}
        for {set row $first} {$row <= $last} {incr row} {
            if {[string is integer [lindex $all $row $column]]} {
                lappend rows $row
            }
        }
        if {![llength $rows]} {
            continue
        }
        set x0 [expr {$column * $pitch_x}]
        set x [expr {$x0 + $plate_x / 2}]
        foreach row $rows {
            set y [expr {$row * $pitch_y + $plate_y / 2}]
            paint_box metal6 $x0 [expr {$y - $half_strap}] [expr {$x0 + $plate_x}] [expr {$y + $half_strap}]
        }
        set low [expr {[lindex $rows 0] * $pitch_y}]
        set high [expr {[lindex $rows end] * $pitch_y + $plate_y}]
        paint_box metal6 [expr {$x - $half_strap}] $low [expr {$x + $half_strap}] $high
        lappend tops $x
    }
    set bar {}
    for {set row $last} {$row >= $first} {incr row -1} {
        if {[lsearch -exact [lindex $all $row] spare] < 0} {
            set bar $row
            break
        }
    }
    if {$bar eq {}} {
        fail "caparray: every row of $cell holds a spare unit, so no bar joins the top plates"
    }
    set y [expr {$bar * $pitch_y + $plate_y / 2}]
    paint_box metal6 [expr {[lindex $tops 0] - $half_strap}] [expr {$y - $half_strap}] \
        [expr {[lindex $tops end] + $half_strap}] [expr {$y + $half_strap}]
    set centre_x [lindex $tops [expr {[llength $tops] / 2}]]
    label_port TOP $ports metal6 [expr {$centre_x - $half_strap}] [expr {$y - $half_strap}] \
        [expr {$centre_x + $half_strap}] [expr {$y + $half_strap}]

    # bottom plates: a Metal4 jumper from each unit to its group's Metal5
    # track in the channel on its left; the tracks run down to Metal4 buses
    # under the innermost bottom row of dummies. The jumper sits low on the
    # plate, so that no track ends under the arms or the bar of its own row.
    set bus_row [expr {$ring - 1}]
    set bus_base [expr {$bus_row * $pitch_y + ($plate_y - ($groups - 1) * $track_pitch) / 2}]
    set ring_left [expr {-$ring_clear - $strap}]
    set bus_left [expr {$ring_left - 2 * $strap}]
    set bus_right 0
    for {set column $ring} {$column < $columns - $ring} {incr column} {
        set reach [dict create]
        for {set row $first} {$row <= $last} {incr row} {
            set group [lindex $all $row $column]
            if {![string is integer $group]} {
                continue
            }
            set track [expr {$column * $pitch_x - $channel + $plate_clear + $group * $track_pitch + $track_width / 2}]
            set y [expr {$row * $pitch_y + $jumper_height}]
            set plate [expr {$column * $pitch_x + $plate_margin / 2}]
            paint_box metal4 [expr {$track - $cut - 10}] [expr {$y - $track_width / 2}] \
                [expr {$plate + $cut + 10}] [expr {$y + $track_width / 2}]
            paint_box via4 [expr {$plate - $cut}] [expr {$y - $cut}] [expr {$plate + $cut}] [expr {$y + $cut}]
            paint_box via4 [expr {$track - $cut}] [expr {$y - $cut}] [expr {$track + $cut}] [expr {$y + $cut}]
            dict set reach $group [list $track $y]
        }
        dict for {group end} $reach {
            lassign $end track y
            set bus [expr {$bus_base + $group * $track_pitch}]
            paint_box metal5 [expr {$track - $track_width / 2}] [expr {$bus - $cut - 20}] \
                [expr {$track + $track_width / 2}] [expr {$y + $cut + 20}]
            paint_box via4 [expr {$track - $cut}] [expr {$bus - $cut}] [expr {$track + $cut}] [expr {$bus + $cut}]
            set bus_right [expr {max($bus_right, $track + $track_width)}]
        }
    }
    for {set group 0} {$group < $groups} {incr group} {
        set bus [expr {$bus_base + $group * $track_pitch}]
        set y0 [expr {$bus - $track_width / 2}]
        set y1 [expr {$bus + $track_width / 2}]
        paint_box metal4 $bus_left $y0 $bus_right $y1
        label_port BOT$group $ports metal4 $bus_left $y0 [expr {$bus_left + $strap}] $y1
    }

    # dummies and spares: each tied outwards, down or up from the bottom and
    # top rows and from spares, sideways from the side columns, to the
    # Metal5 ring; TopMetal1 tabs join their top plates the same way and a
    # TopVia1 joins both plates next to the ring
    set ring_box [list [expr {-$ring_clear}] [expr {-$ring_clear}] \
        [expr {$right + $ring_clear}] [expr {$top + $ring_clear}]]
    lassign $ring_box rx0 ry0 rx1 ry1
    foreach side [list \
        [list [expr {$rx0 - $strap}] [expr {$ry0 - $strap}] [expr {$rx1 + $strap}] $ry0] \
        [list [expr {$rx0 - $strap}] $ry1 [expr {$rx1 + $strap}] [expr {$ry1 + $strap}]] \
        [list [expr {$rx0 - $strap}] $ry0 $rx0 $ry1] [list $rx1 $ry0 [expr {$rx1 + $strap}] $ry1]] {
        paint_box metal5 {*}$side
    }
    label_port VSS $ports metal5 [expr {$rx0 - $strap}] $ry0 $rx0 [expr {$ry0 + $strap}]

    set centre_row [expr {($count - 1) / 2.0}]
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[string is integer [lindex $all $row $column]]} {
                continue
            }
            set spare [expr {[lindex $all $row $column] eq "spare"}]
            set side_column [expr {$column < $ring || $column >= $columns - $ring}]
            if {!$spare && $side_column && $row >= $first && $row <= $last} {
                set step [expr {$column < $ring ? -1 : 1}]
                tie_unit $column $row $step 0 $columns $count $pitch_x $pitch_y $plate_x $plate_y $ring_box
            } else {
                set step [expr {$row < $centre_row ? -1 : 1}]
                tie_unit $column $row 0 $step $columns $count $pitch_x $pitch_y $plate_x $plate_y $ring_box
            }
        }
    }
    return $cell
}

# Metal5 bridge and TopMetal1 tab from one unit to its outward neighbour,
# and a TopVia1 where the neighbour is the ring
proc quasi_diff::tie_unit {column row dx dy columns count pitch_x pitch_y plate_x plate_y ring_box} {
    variable plate_margin
    variable top_inset
    variable strap
    variable topvia_size
    variable ring_clear
    set half [expr {$strap / 2}]
    set inset [expr {$plate_margin + $top_inset}]
    set next_column [expr {$column + $dx}]
    set next_row [expr {$row + $dy}]
    set edge [expr {$next_column < 0 || $next_column >= $columns || $next_row < 0 || $next_row >= $count}]
    lassign $ring_box rx0 ry0 rx1 ry1

    # work along the tie's axis, then paint across it
    if {$dx} {
        set start [expr {$column * $pitch_x}]
        set size $plate_x
        set step $dx
        set across [expr {$row * $pitch_y + $plate_y / 2}]
        set pitch $pitch_x
        set ring_inner [expr {$dx < 0 ? $rx0 : $rx1}]
    } else {
        set start [expr {$row * $pitch_y}]
        set size $plate_y
        set step $dy
        set across [expr {$column * $pitch_x + $plate_x / 2}]
        set pitch $pitch_y
        set ring_inner [expr {$dy < 0 ? $ry0 : $ry1}]
    }
    set ring_outer [expr {$ring_inner + $step * $strap}]
    set overlap [expr {$plate_margin / 2}]
    if {$step < 0} {
        set metal [list [expr {$start + $overlap}] [expr {$edge ? $ring_inner : $start - $pitch + $size - $overlap}]]
        set top [list [expr {$start + $inset}] [expr {$edge ? $ring_outer : $start - $pitch + $size - $inset}]]
        set hole [expr {$start - $ring_clear / 2}]
    } else {
        set metal [list [expr {$start + $size - $overlap}] [expr {$edge ? $ring_inner : $start + $pitch + $overlap}]]
        set top [list [expr {$start + $size - $inset}] [expr {$edge ? $ring_outer : $start + $pitch + $inset}]]
        set hole [expr {$start + $size + $ring_clear / 2}]
    }
    set parts [list metal5 $metal metal6 $top]
    if {$edge} {
        set via [expr {$topvia_size / 2}]
        lappend parts via5 [list [expr {$hole - $via}] [expr {$hole + $via}]]
        set width [list [expr {$across - $via}] [expr {$across + $via}]]
    }
    foreach {layer span} $parts {
        set low [tcl::mathfunc::min {*}$span]
        set high [tcl::mathfunc::max {*}$span]
        if {$layer eq "via5"} {
            lassign $width a0 a1
        } else {
            set a0 [expr {$across - $half}]
            set a1 [expr {$across + $half}]
        }
        if {$dx} {
            paint_box $layer $low $a0 $high $a1
        } else {
            paint_box $layer $a0 $low $a1 $high
        }
    }
}
