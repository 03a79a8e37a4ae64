# cap_cmim array: weight groups in common centroid, each column's bottom
# plates on Metal5 tracks in the channel to its right, buses along the south
# side, top plates joined on TopMetal1 and led out at a chosen side, and an
# optional ring of narrow dummy units tied to VSS

namespace eval quasi_diff {
    # the kit's unit: Metal5 plate 0.6 um beyond the MIM, TopMetal1 0.2 um
    # inside it, Vmim up to 0.2 um inside it
    variable plate_margin 120
    variable top_inset 40

    # Metal5 next to a plate more than 10 um wide in both directions keeps
    # 0.6 um (M5.f), elsewhere 0.24 um (M5.e)
    variable metal5_space 48
    variable wide_space 120
    variable wide_plate 2000
    variable track_width 52
    variable track_space 48
    variable bridge_width 200
    variable dummy_width 420
    variable strap 328
    variable strap_space 328
    variable mim_to_metal6 120
    variable via4_size 40
    variable via4_to_mim 162
    variable topvia_size 124
    variable topvia_cover 64
    variable topvia_to_vmim 224

    # bottom-plate wires carry a 1.2 V step in 10 ns (the TX edge) at 1 mA
    # per um of Metal5, and are never narrower than 0.5 um
    variable bus_least 100
    variable bus_space 48
    variable edge_volts 1.2
    variable edge_seconds 10e-9
    variable metal5_ma_per_um 1.0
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

# Metal5 space between plates of internal size x by y, widened only where a
# plate is wider than 10 um in both directions
proc quasi_diff::plate_space {x y} {
    variable plate_margin
    variable metal5_space
    variable wide_space
    variable wide_plate
    set plate_x [expr {$x + 2 * $plate_margin}]
    set plate_y [expr {$y + 2 * $plate_margin}]
    return [expr {min($plate_x, $plate_y) > $wide_plate ? $wide_space : $metal5_space}]
}

# width of one group's bottom-plate bus, from the kit's 1.5 fF/um2 and
# 0.04 fF/um of edge
proc quasi_diff::bus_width {units w l} {
    variable bus_least
    variable edge_volts
    variable edge_seconds
    variable metal5_ma_per_um
    set area [expr {$w * $l / 40000.0}]
    set edge [expr {2.0 * ($w + $l) / 200.0}]
    set farad [expr {$units * (1.5 * $area + 0.04 * $edge) * 1e-15}]
    set milliamp [expr {$farad * $edge_volts / $edge_seconds * 1e3}]
    set width [expr {int(ceil($milliamp / $metal5_ma_per_um * 200 / 2.0)) * 2}]
    return [expr {max($bus_least, $width)}]
}

proc quasi_diff::caparray {args} {
    variable plate_margin
    variable top_inset
    variable track_width
    variable track_space
    variable bridge_width
    variable dummy_width
    variable strap
    variable strap_space
    variable mim_to_metal6
    variable via4_size
    variable via4_to_mim
    variable topvia_size
    variable topvia_cover
    variable topvia_to_vmim
    variable bus_space

    set checked [params caparray $args]
    set cell [cellname caparray $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set ports [ports caparray $args]
    set groups [llength $weights]
    set grid [cap_columns [cap_grid $weights]]
    set columns [llength [lindex $grid 0]]
    set count [llength $grid]
    set unit_x [internal $w]
    set unit_y [internal $l]
    set plate_x [expr {$unit_x + 2 * $plate_margin}]
    set plate_y [expr {$unit_y + 2 * $plate_margin}]
    set row_gap [plate_space $unit_x $unit_y]
    set pitch_y [expr {$plate_y + $row_gap}]
    set inset [expr {$plate_margin + $top_inset}]
    set half_strap [expr {$strap / 2}]
    set cut [expr {$via4_size / 2}]
    set track_pitch [expr {$track_width + $track_space}]

    # segments: runs of one group up a column, bottom first. Without a ring
    # the lowest run leaves straight down, the others on tracks
    set segments {}
    set channels {}
    for {set column 0} {$column < $columns} {incr column} {
        set runs {}
        for {set row 0} {$row < $count} {incr row} {
            set group [lindex $grid $row $column]
            if {$group eq "spare"} {
                continue
            }
            if {[llength $runs] && [lindex $runs end 0] eq $group && [lindex $runs end 2] == $row - 1} {
                lset runs end 2 $row
            } else {
                lappend runs [list $group $row $row]
            }
        }
        lappend segments $runs
        set tracks [expr {[llength $runs] - ($ring ? 0 : 1)}]
        if {$tracks > 0} {
            lappend channels [expr {2 * $row_gap + $tracks * $track_width + ($tracks - 1) * $track_space}]
        } else {
            lappend channels $row_gap
        }
    }
    # the channel that the top plate leaves by holds a TopMetal1 wire clear
    # of the MIM beside it, and a single column with a ring keeps it clear
    # of the east strip too
    set centre [expr {($columns - 1) / 2}]
    if {$top eq "north"} {
        set least $strap
        if {$columns == 1 && $ring} {
            set least [expr {2 * ($strap + $strap_space) - 2 * $inset}]
        }
        lset channels $centre [expr {max([lindex $channels $centre], $least)}]
    }
    set xs 0
    foreach channel [lrange $channels 0 end-1] {
        lappend xs [expr {[lindex $xs end] + $plate_x + $channel}]
    }
    set right [expr {[lindex $xs end] + $plate_x + [lindex $channels end]}]
    set array_top [expr {($count - 1) * $pitch_y + $plate_y}]

    # active units
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set group [lindex $grid $row $column]
            if {$group eq "spare" && !$ring} {
                continue
            }
            place_cap [instance_name] $w $l [lindex $xs $column] [expr {$row * $pitch_y}]
        }
    }

    # top plates: a strap up each column's active units and a bar across the
    # upper part of the highest row without a spare, clear of every track
    set bar {}
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        if {[lsearch -exact [lindex $grid $row] spare] < 0} {
            set bar $row
            break
        }
    }
    if {$bar eq {}} {
        fail "caparray: every row of $cell holds a spare unit, so no bar joins the top plates"
    }
    set bar_y1 [expr {$bar * $pitch_y + $plate_y - $inset}]
    set bar_y0 [expr {$bar_y1 - $strap}]
    set straps {}
    for {set column 0} {$column < $columns} {incr column} {
        set rows [lmap run [lindex $segments $column] {list [lindex $run 1] [lindex $run 2]}]
        set low [tcl::mathfunc::min {*}[lmap run $rows {lindex $run 0}]]
        set high [tcl::mathfunc::max {*}[lmap run $rows {lindex $run 1}]]
        set x [expr {[lindex $xs $column] + $plate_x / 2}]
        paint_box metal6 [expr {$x - $half_strap}] [expr {$low * $pitch_y + $inset}] \
            [expr {$x + $half_strap}] [expr {$high * $pitch_y + $plate_y - $inset}]
        lappend straps $x
    }
    set bar_x0 [expr {[lindex $xs 0] + $inset}]
    set bar_x1 [expr {[lindex $xs end] + $plate_x - $inset}]
    set exit_x [expr {[lindex $xs $centre] + $plate_x + [lindex $channels $centre] / 2}]
    if {$top eq "north"} {
        set bar_x1 [expr {max($bar_x1, $exit_x + $half_strap)}]

        # above the bar the wire passes between two columns' top plates, so
        # it is widened over both
        if {$bar < $count - 1} {
            set neighbours [list $centre [expr {min($centre + 1, $columns - 1)}]]
            for {set row [expr {$bar + 1}]} {$row < $count} {incr row} {
                foreach column $neighbours {
                    if {[lindex $grid $row $column] eq "spare"} {
                        fail "caparray: a spare unit stands beside the top plate's way north out of $cell"
                    }
                }
            }
            paint_box metal6 [expr {[lindex $xs [lindex $neighbours 0]] + $inset}] $bar_y0 \
                [expr {[lindex $xs [lindex $neighbours 1]] + $plate_x - $inset}] [expr {$array_top - $inset}]
        }
    }

    # bottom plates: bridges up each run, clear of the strap, and one stub
    # from the lowest unit of each run to its track, the track of a higher
    # run further out. Merged plates would make edges longer than 10 um
    set drops {}
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [lindex $xs $column]
        set x1 [expr {$x0 + $plate_x}]
        set index 0
        foreach run [lindex $segments $column] {
            lassign $run group low high
            for {set row $low} {$row < $high} {incr row} {
                paint_box metal5 [expr {$x0 + $inset}] [expr {$row * $pitch_y + $plate_y - $plate_margin / 2}] \
                    [expr {$x0 + $inset + $bridge_width}] [expr {($row + 1) * $pitch_y + $plate_margin / 2}]
            }
            set base [expr {$low * $pitch_y}]
            if {!$ring && $index == 0} {
                lappend drops [list $group [expr {$x1 - $plate_margin - $track_width}] $base]
                incr index
                continue
            }
            set slot [expr {$ring ? $index : $index - 1}]
            set track [expr {$x1 + $row_gap + $slot * $track_pitch}]
            set stub [expr {$base + $inset}]
            paint_box metal5 [expr {$x1 - $plate_margin / 2}] $stub [expr {$track + $track_width}] [expr {$stub + $track_width}]
            lappend drops [list $group $track [expr {$stub + $track_width}]]
            incr index
        }
    }

    # dummy ring: narrow units beside the outer rows and columns, their
    # plates merged into Metal5 strips on three sides and their top plates
    # into a TopMetal1 loop tied down at the corners. The south dummies sit
    # between tracks, so each has its own TopVia1 below its MIM
    set bottom_edge 0
    set exit_gap {}
    if {$ring} {
        set side [expr {$dummy_width + 2 * $plate_margin}]
        set left [expr {-$row_gap - $side}]
        set outer_right [expr {$right + $side}]
        set north [expr {$array_top + $row_gap}]
        set outer_top [expr {$north + $side}]
        set south [expr {-$row_gap - $side}]
        set tm_low [expr {$south + $inset}]
        set tm_high [expr {-$row_gap - $inset}]
        set via_top [expr {$south + $plate_margin + $top_inset - $topvia_to_vmim}]
        set via_bottom [expr {$via_top - $topvia_size}]
        set bottom_edge [expr {$via_bottom - $topvia_cover}]

        # where the top plate leaves, the dummies beside it step back and
        # the TopMetal1 loop opens
        set keep [expr {$half_strap + max($mim_to_metal6, $strap_space - $top_inset)}]
        set open [expr {$half_strap + $strap_space}]
        set trims {}
        switch -- $top {
            north {
                set exit_gap [list x [expr {$exit_x - $open}] [expr {$exit_x + $open}]]
                dict set trims top $centre [list high [expr {$exit_x - $keep}]]
                if {$centre + 1 < $columns} {
                    dict set trims top [expr {$centre + 1}] [list low [expr {$exit_x + $keep}]]
                }
            }
            east - west {
                set exit_gap [list y [expr {$bar_y0 - $strap_space}] [expr {$bar_y1 + $strap_space}]]
                dict set trims $top $bar [list high [expr {$bar_y0 - $keep}]]
            }
        }

        # side dummies, one a row
        for {set row 0} {$row < $count} {incr row} {
            set y [expr {$row * $pitch_y}]
            foreach place {west east} x [list $left $right] {
                set length $unit_y
                if {[dict exists $trims $place $row]} {
                    lassign [dict get $trims $place $row] end limit
                    set length [expr {$limit - $y - $plate_margin}]
                    if {$length < 400} {
                        fail "caparray: l [um $unit_y] um leaves no room for a top plate leaving $top past a dummy"
                    }
                }
                place_cap [instance_name] [expr {$dummy_width * 5}] [expr {$length * 5}] $x $y
            }
        }

        # north and south dummies, one a column
        for {set column 0} {$column < $columns} {incr column} {
            set x [lindex $xs $column]
            set x0 $x
            set length $unit_x
            if {[dict exists $trims top $column]} {
                lassign [dict get $trims top $column] end limit
                if {$end eq "high"} {
                    set length [expr {$limit - $x - $plate_margin}]
                } else {
                    set x0 [expr {$limit - $plate_margin}]
                    set length [expr {$x + $unit_x + $plate_margin - $limit}]
                }
                if {$length < 400} {
                    fail "caparray: w [um $unit_x] um leaves no room for a top plate leaving $top past a dummy"
                }
            }
            place_cap [instance_name] [expr {$length * 5}] [expr {$dummy_width * 5}] $x0 $north
            place_cap [instance_name] $w [expr {$dummy_width * 5}] $x $south
            set centre [expr {$x + $plate_x / 2}]
            set half_via [expr {$topvia_size / 2}]
            paint_box metal5 $x $via_bottom [expr {$x + $plate_x}] $south
            paint_box via5 [expr {$centre - $half_via}] $via_bottom [expr {$centre + $half_via}] $via_top
            paint_box metal6 [expr {$centre - $half_strap}] $bottom_edge [expr {$centre + $half_strap}] $tm_high
        }

        # Metal5 strips, TopMetal1 loop and corner ties
        paint_box metal5 $left $south [expr {$left + $side}] $outer_top
        paint_box metal5 $right $south $outer_right $outer_top
        paint_box metal5 $left $north $outer_right $outer_top
        set loop [list \
            [list [expr {$left + $inset}] $tm_low [expr {$left + $side - $inset}] [expr {$outer_top - $inset}]] \
            [list [expr {$right + $inset}] $tm_low [expr {$outer_right - $inset}] [expr {$outer_top - $inset}]] \
            [list [expr {$left + $inset}] [expr {$north + $inset}] [expr {$outer_right - $inset}] [expr {$outer_top - $inset}]] \
            [list [expr {$left + $inset}] $tm_low [expr {$outer_right - $inset}] $tm_high]]
        foreach part $loop name {west east north south} {
            lassign $part x0 y0 x1 y1
            if {$exit_gap ne {}} {
                lassign $exit_gap axis from to
                if {$axis eq "x" && $name eq "north"} {
                    paint_box metal6 $x0 $y0 $from $y1
                    paint_box metal6 $to $y0 $x1 $y1
                    continue
                }
                if {$axis eq "y" && $name eq $top} {
                    paint_box metal6 $x0 $y0 $x1 $from
                    paint_box metal6 $x0 $to $x1 $y1
                    continue
                }
            }
            paint_box metal6 $x0 $y0 $x1 $y1
        }
        set half_via [expr {$topvia_size / 2}]
        foreach x [list [expr {$left + $side / 2}] [expr {$right + $side / 2}]] {
            foreach y [list [expr {$south + $side / 2}] [expr {$north + $side / 2}]] {
                paint_box via5 [expr {$x - $half_via}] [expr {$y - $half_via}] [expr {$x + $half_via}] [expr {$y + $half_via}]
            }
        }
        label_port VSS $ports metal5 $left [expr {$array_top / 2 - $half_strap}] [expr {$left + $side}] [expr {$array_top / 2 + $half_strap}]

        # spares join the strip at their end of the column
        for {set column 0} {$column < $columns} {incr column} {
            set x0 [lindex $xs $column]
            for {set row 0} {$row < $count} {incr row} {
                if {[lindex $grid $row $column] ne "spare"} {
                    continue
                }
                if {$row < $count / 2} {
                    set y0 $south
                    set y1 [expr {$row * $pitch_y + $plate_y}]
                    set t0 $tm_low
                    set t1 [expr {$row * $pitch_y + $plate_y - $inset}]
                } else {
                    set y0 [expr {$row * $pitch_y}]
                    set y1 $outer_top
                    set t0 [expr {$row * $pitch_y + $inset}]
                    set t1 [expr {$outer_top - $inset}]
                }
                paint_box metal5 $x0 $y0 [expr {$x0 + $plate_x}] $y1
                paint_box metal6 [expr {$x0 + $inset}] $t0 [expr {$x0 + $plate_x - $inset}] $t1
            }
        }
        set west_edge $left
        set east_edge $outer_right
        set north_edge $outer_top
    } else {
        set west_edge 0
        set east_edge [expr {$right - $row_gap}]
        set north_edge $array_top
    }

    # top plate out on TopMetal1
    set half $half_strap
    switch -- $top {
        north {
            paint_box metal6 $bar_x0 $bar_y0 $bar_x1 $bar_y1
            paint_box metal6 [expr {$exit_x - $half}] $bar_y0 [expr {$exit_x + $half}] $north_edge
            label_port TOP $ports metal6 [expr {$exit_x - $half}] [expr {$north_edge - $strap}] \
                [expr {$exit_x + $half}] $north_edge
        }
        west {
            paint_box metal6 $west_edge $bar_y0 $bar_x1 $bar_y1
            label_port TOP $ports metal6 $west_edge $bar_y0 [expr {$west_edge + $strap}] $bar_y1
        }
        east {
            paint_box metal6 $bar_x0 $bar_y0 $east_edge $bar_y1
            label_port TOP $ports metal6 [expr {$east_edge - $strap}] $bar_y0 $east_edge $bar_y1
        }
    }

    # buses along the south side, the first group's nearest; a track of a
    # later group drops on Metal4 under the buses before it
    set widths {}
    foreach weight $weights {
        lappend widths [bus_width $weight $unit_x $unit_y]
    }
    if {$ring} {
        set via_y [expr {$bottom_edge - $row_gap - $cut - 10}]
    } else {
        set via_y [expr {$plate_margin - $via4_to_mim - $cut}]
    }
    set track_end [expr {$via_y - $cut - 10}]
    set levels {}
    set y [expr {$track_end - $bus_space}]
    foreach width $widths {
        lappend levels [list [expr {$y - $width}] $y]
        set y [expr {$y - $width - $bus_space}]
    }
    set reach [dict create]
    foreach drop $drops {
        lassign $drop group x start
        lassign [lindex $levels $group] b0 b1
        if {$group == 0} {
            paint_box metal5 $x $b0 [expr {$x + $track_width}] $start
        } else {
            set centre [expr {$x + $track_width / 2}]
            set bus_centre [expr {($b0 + $b1) / 2}]
            paint_box metal5 $x $track_end [expr {$x + $track_width}] $start
            paint_box via4 [expr {$centre - $cut}] [expr {$via_y - $cut}] [expr {$centre + $cut}] [expr {$via_y + $cut}]
            paint_box metal4 $x [expr {$bus_centre - $cut - 10}] [expr {$x + $track_width}] [expr {$via_y + $cut + 10}]
            paint_box via4 [expr {$centre - $cut}] [expr {$bus_centre - $cut}] [expr {$centre + $cut}] [expr {$bus_centre + $cut}]
        }
        dict lappend reach $group $x
    }
    for {set group 0} {$group < $groups} {incr group} {
        lassign [lindex $levels $group] b0 b1
        set xs_group [dict get $reach $group]
        if {$bottom eq "west"} {
            set x0 $west_edge
            set x1 [expr {[tcl::mathfunc::max {*}$xs_group] + $track_width}]
            label_port BOT$group $ports metal5 $x0 $b0 [expr {$x0 + ($b1 - $b0)}] $b1
        } else {
            set x0 [tcl::mathfunc::min {*}$xs_group]
            set x1 $east_edge
            label_port BOT$group $ports metal5 [expr {$x1 - ($b1 - $b0)}] $b0 $x1 $b1
        }
        paint_box metal5 $x0 $b0 $x1 $b1
    }
    return $cell
}
