# shared-diffusion rows of the mirror and the pair, painted on the kit's
# layers in magic's internal units of 5 nm. A unit is two fingers around its
# own drain, and neighbouring units share the source strip between them.

namespace eval quasi_diff {
    variable contact 32
    variable contact_enclosure 14
    variable gate_contact 22
    variable narrow_gate_contact 28
    variable endcap 36
    variable poly_space 14
    variable head 68
    variable head_contact 22
    variable metal_overlap 10
    variable strip_metal 26
    variable via_half 20
    variable rail_width 50
    variable rail_pitch 96
    variable sd_first 64
    variable gate_first 110
    variable metal_space 36
    variable rail_space 46
    variable tap_margin 60
    variable tap_clearance 44
    variable strap_width 50
    variable ring_width 60
    variable merged_channel 112
    variable merged_length 200
}

proc quasi_diff::diffusion_layers {type} {
    if {$type eq "n"} {
        return {ndiff nmos ndiffc}
    }
    return {pdiff pmos pdiffc}
}

# a box in a row's own frame: y = 0 to w is the gate width, the gate side
# lies at positive y and the source and drain side at negative y
proc quasi_diff::row_box {row layer x0 y0 x1 y1} {
    lassign $row base sign
    set g0 [expr {$base + $sign * $y0}]
    set g1 [expr {$base + $sign * $y1}]
    paint_box $layer $x0 [expr {min($g0, $g1)}] $x1 [expr {max($g0, $g1)}]
}

proc quasi_diff::row_y {row y} {
    lassign $row base sign
    return [expr {$base + $sign * $y}]
}

# the fingers of one row: each gate is a net or "dummy", each of the
# gates + 1 strips a net. A filler unit and the end dummies take the row's
# source on gate and both strips, so that they are shorted devices
proc quasi_diff::row_fingers {units dummies} {
    set sources [lsort -unique [lmap unit $units {
        if {$unit eq "dummy"} continue
        lindex $unit 2
    }]]
    if {[llength $sources] != 1} {
        fail "a row needs exactly one source net, got {$sources}"
    }
    set source [lindex $sources 0]
    set gates [lrepeat $dummies dummy]
    set strips [lrepeat [expr {$dummies + 1}] $source]
    foreach unit $units {
        if {$unit eq "dummy"} {
            lappend gates dummy dummy
            lappend strips $source $source
            continue
        }
        lassign $unit gate drain
        lappend gates $gate $gate
        lappend strips $drain $source
    }
    lappend gates {*}[lrepeat $dummies dummy]
    lappend strips {*}[lrepeat $dummies $source]
    return [list $gates $strips $source]
}

proc quasi_diff::unique_nets {nets} {
    set seen {}
    foreach net $nets {
        if {$net ne "dummy" && $net ni $seen} {
            lappend seen $net
        }
    }
    return $seen
}

proc quasi_diff::draw_dense {cell type w l dummies spares grid ports {balanced 0}} {
    variable contact
    variable contact_enclosure
    variable gate_contact
    variable narrow_gate_contact
    variable endcap
    variable poly_space
    variable head
    variable head_contact
    variable metal_overlap
    variable strip_metal
    variable via_half
    variable rail_width
    variable rail_pitch
    variable sd_first
    variable gate_first
    variable metal_space
    variable rail_space
    variable tap_margin
    variable tap_clearance
    variable strap_width
    variable ring_width
    variable well_margin
    variable merged_channel
    variable merged_length

    lassign [diffusion_layers $type] diffusion gate_layer diffusion_contact
    set w [internal $w]
    set l [internal $l]
    set ringtype [expr {$type eq "n" ? "ptap" : "ntap"}]

    # strips narrower than a contact widen around it (dogbone)
    set narrow [expr {$w < 2 * $contact_enclosure + $contact}]
    if {$narrow} {
        set ay0 [expr {($w - 60) / 2}]
        set ay1 [expr {$ay0 + 60}]
        set gap $narrow_gate_contact
    } else {
        set ay0 0
        set ay1 $w
        set gap $gate_contact
    }
    set inner [expr {2 * $gap + $contact}]
    set outer [expr {$gap + $contact + $contact_enclosure}]
    set pitch [expr {$l + $inner}]
    set half_contact [expr {$contact / 2}]
    set hx [expr {max($l / 2, $half_contact + $contact_enclosure)}]

    # fingers and nets of every row
    set rows {}
    foreach units $grid {
        lappend rows [row_fingers $units $dummies]
    }
    set count [llength $rows]
    set gates_per_row [llength [lindex $rows 0 0]]
    foreach row $rows {
        if {[llength [lindex $row 0]] != $gates_per_row} {
            fail "rows of unequal length"
        }
    }
    set width [expr {2 * $outer + $gates_per_row * $l + ($gates_per_row - 1) * $inner}]
    set centres {}
    for {set strip 0} {$strip <= $gates_per_row} {incr strip} {
        if {$strip == 0} {
            lappend centres [expr {$contact_enclosure + $half_contact}]
        } else {
            lappend centres [expr {$outer + $strip * $pitch - $gap - $half_contact}]
        }
    }

    # row i faces its gates down when i is even, so rows pair off with their
    # drains facing and then with their gates facing
    set gate_nets {}
    set sd_nets {}
    foreach row $rows {
        lassign $row gates strips
        lappend gate_nets [unique_nets $gates]
        lappend sd_nets [unique_nets $strips]
    }

    # source and drain rails run over the row itself as far as its width
    # holds them, the rest in the channel beside it
    set room [expr {$ay1 - $ay0 - 2 * ($via_half + $metal_overlap + 4)}]
    set most [expr {$room < 0 ? 0 : $room / $rail_pitch + 1}]

    # every row takes as many rails over its gates as the row of fewest nets,
    # so that each unit of the group lies under the same metal, and a pair's
    # drains must see the same wiring, so when they do not both fit over the
    # row they both run in the channel
    set counts [lmap nets $sd_nets {llength $nets}]
    set over [expr {min($most, [tcl::mathfunc::min {*}$counts])}]
    if {$balanced && $over < [tcl::mathfunc::max {*}$counts]} {
        set over [expr {min(1, $over)}]
    }
    set overs [lrepeat $count $over]
    set outside [lmap nets $sd_nets over $overs {expr {max(0, [llength $nets] - $over)}}]

    # two rows whose drains face share the channel rail of one net that both
    # run outside, placed last on both sides so that it lies in the middle
    set common {}
    for {set index 0} {$index + 1 < $count} {incr index 2} {
        set lower [lrange [lindex $sd_nets $index] [lindex $overs $index] end]
        set upper [lrange [lindex $sd_nets $index+1] [lindex $overs $index+1] end]
        set both [lmap net $lower {expr {$net in $upper ? $net : [continue]}}]
        if {![llength $both]} {
            lappend common {} {}
            continue
        }
        set net [lindex $both 0]
        foreach row [list $index [expr {$index + 1}]] {
            set nets [lindex $sd_nets $row]
            set over [lindex $overs $row]
            set kept [lrange $nets 0 [expr {$over - 1}]]
            set rest [lsearch -all -inline -not -exact [lrange $nets $over end] $net]
            lset sd_nets $row [concat $kept $rest [list $net]]
        }
        lappend common $net $net
    }
    set sd_reach [lmap extra $outside {
        expr {$extra ? $sd_first + ($extra - 1) * $rail_pitch + $via_half + $metal_overlap : 0}
    }]
    set gate_reach [lmap nets $gate_nets {expr {$gate_first + ([llength $nets] - 1) * $rail_pitch + $via_half + $metal_overlap}}]
    set dummy_reach [expr {$poly_space + $head}]

    # channel between row i and row i+1, diffusion edge to diffusion edge
    set channels {}
    set shared {}
    for {set index 0} {$index + 1 < $count} {incr index} {
        if {$index % 2 == 0} {
            set below [lindex $outside $index]
            set above [lindex $outside $index+1]
            set size [expr {2 * $dummy_reach + $metal_space}]
            if {[lindex $common $index] ne ""} {
                set size [expr {max($size, 2 * $sd_first + ($below + $above - 2) * $rail_pitch)}]
            } elseif {$below && $above} {
                set size [expr {max($size, 2 * ($sd_first + $rail_width / 2) + $rail_space + ($below + $above - 2) * $rail_pitch)}]
            } elseif {$below || $above} {
                set size [expr {max($size, $sd_first + $rail_width / 2 + $rail_space + $dummy_reach + ($below + $above - 1) * $rail_pitch)}]
            }
            lappend shared 0
        } else {
            set below [lindex $gate_nets $index]
            set above [lindex $gate_nets $index+1]
            if {[llength $below] == 1 && $below eq $above && $l >= $merged_length
                    && ![fillers [lindex $rows $index 0] $dummies] && ![fillers [lindex $rows $index+1 0] $dummies]} {
                set size $merged_channel
                lappend shared 2
            } elseif {[llength $below] == 1 && $below eq $above} {
                set size [expr {2 * ($poly_space + $head) + $metal_space}]
                lappend shared 1
            } else {
                set nets [expr {[llength $below] + [llength $above]}]
                set size [expr {2 * ($gate_first + $rail_width / 2) + $rail_space + ($nets - 2) * $rail_pitch}]
                lappend shared 0
            }
        }
        lappend channels $size
    }

    # a tall array gets a tap strip across its middle channel, because the
    # kit wants every device within 20 um of a tie (LU.a, LU.b)
    set span [expr {$ay1 - $ay0}]
    set height [expr {$count * $span + [tcl::mathop::+ 0 {*}$channels] + [lindex $gate_reach 0] + 2 * $tap_margin
        + ($spares ? 2 * ($span + $dummy_reach + $metal_space + $metal_overlap) : 0)
        + ($count % 2 ? max([lindex $sd_reach end], $dummy_reach) : [lindex $gate_reach end])}]
    set strip -1
    if {$height > 7600 && $width + 2 * $tap_margin > 7600 && $count > 1} {
        set strip [strip_channel $grid]
        if {$strip % 2 == 0} {
            set below [expr {max([lindex $sd_reach $strip], $dummy_reach)}]
            set above [expr {max([lindex $sd_reach $strip+1], $dummy_reach)}]

            # a rail shared across the strip would take Metal1 over it
            if {[lindex $common $strip] ne ""} {
                lset common $strip {}
                lset common $strip+1 {}
            }
        } else {
            set below [lindex $gate_reach $strip]
            set above [lindex $gate_reach $strip+1]
            lset shared $strip 0
        }
        lset channels $strip [expr {$below + $above + 2 * $tap_clearance + $ring_width}]
        set strip_offset [expr {$below + $tap_clearance + $ring_width / 2}]
    }

    # vertical placement: the lower diffusion edge of each row
    set bottom_reach [lindex $gate_reach 0]
    set last [expr {$count - 1}]
    set top_reach [expr {$last % 2 == 0 ? max([lindex $sd_reach $last], $dummy_reach) : [lindex $gate_reach $last]}]
    set span [expr {$ay1 - $ay0}]
    set lower 0
    set frames {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index % 2 == 0} {
            lappend frames [list [expr {$lower + $ay1}] -1]
        } else {
            lappend frames [list [expr {$lower - $ay0}] 1]
        }
        if {$index < $last} {
            if {$index == $strip} {
                set strip_y [expr {$lower + $span + $strip_offset}]
            }
            set lower [expr {$lower + $span + [lindex $channels $index]}]
        }
    }
    set top_edge [expr {$lower + $span}]
    set low_metal [expr {-$bottom_reach}]
    set high_metal [expr {$top_edge + $top_reach}]

    # full dummy rows beyond the outer rails
    set spare_frames {}
    if {$spares} {
        set clear [expr {$metal_space + $metal_overlap}]
        set edge [expr {$low_metal - $clear}]
        lappend spare_frames [list [expr {$edge + $ay0}] -1 [expr {$edge - $span - $poly_space - $head}]]
        set edge [expr {$high_metal + $clear}]
        lappend spare_frames [list [expr {$edge - $ay0}] 1 [expr {$edge + $span + $poly_space + $head}]]
        set low_metal [lindex $spare_frames 0 2]
        set high_metal [lindex $spare_frames 1 2]
    }

    # ring
    set ix0 [expr {-$tap_margin}]
    set ix1 [expr {$width + $tap_margin}]
    set iy0 [expr {$low_metal - $tap_clearance}]
    set iy1 [expr {$high_metal + $tap_clearance}]
    set ring [paint_ring $ringtype $ix0 $iy0 $ix1 $iy1 $ring_width]
    lassign $ring rx0 ry0 rx1 ry1
    if {$type eq "p"} {
        paint_box nwell [expr {$rx0 - $well_margin}] [expr {$ry0 - $well_margin}] \
            [expr {$rx1 + $well_margin}] [expr {$ry1 + $well_margin}]
    }
    if {$strip >= 0} {
        paint_strip $ringtype $ix0 $ix1 $strip_y $ring_width
    }
    set reach [expr {$strip >= 0 ? max($strip_y - $iy0, $iy1 - $strip_y) : $iy1 - $iy0}]
    if {$reach > 7600 && ($ix1 - $ix0) > 7600} {
        fail "the ties stand over 38 um apart both ways, and only one tap strip is drawn inside the ring"
    }

    # devices and their straps
    set rails [dict create]
    set middles [dict create]
    foreach row $rows frame $frames index [lsearch -all $rows *] {
        lassign $row gates strips source
        set channel [expr {$index % 2 ? $index : $index - 1}]
        set share [expr {$channel >= 0 && $channel < [llength $shared] ? [lindex $shared $channel] : 0}]
        set merge [expr {$share == 2 ? [lindex $channels $channel] : 0}]
        draw_row $frame $type $w $l $ay0 $ay1 $gates $strips $centres $pitch $outer $hx $merge
        set over [lindex $overs $index]
        foreach net [lindex $sd_nets $index] position [lsearch -all [lindex $sd_nets $index] *] {
            set middle [expr {$net eq [lindex $common $index] && [dict exists $middles $index/$net]}]
            if {$position < $over} {
                set local [expr {$ay0 + $via_half + $metal_overlap + 4 + $position * $rail_pitch}]
            } elseif {$middle} {
                lassign $frame base sign
                set local [expr {([dict get $middles $index/$net] - $base) * $sign}]
            } else {
                set local [expr {$ay0 - $sd_first - ($position - $over) * $rail_pitch}]
            }
            set level [row_y $frame $local]
            if {$net eq [lindex $common $index] && $index % 2 == 0} {
                dict set middles [expr {$index + 1}]/$net $level
            }
            set users {}
            foreach strip $strips centre $centres {
                if {$strip eq $net} {
                    lappend users $centre
                }
            }
            foreach centre $users {
                if {$position >= $over} {
                    row_box $frame metal1 [expr {$centre - $strip_metal}] [expr {$ay0 + 4}] \
                        [expr {$centre + $strip_metal}] [expr {$local - $via_half - $metal_overlap}]
                }
                paint_box via1 [expr {$centre - $via_half}] [expr {$level - $via_half}] \
                    [expr {$centre + $via_half}] [expr {$level + $via_half}]
            }
            # a rail over the row runs its whole length
            set reach [tcl::mathfunc::max {*}$users]
            if {$position < $over} {
                set reach [lindex $centres end]
            }
            if {$middle} {
                widen_rail rails $net $level $reach
            } else {
                dict lappend rails $net [list $level $reach]
            }
        }

        # gate rails, or one shared with the facing row
        set heads [unit_heads $gates $centres]
        set head_low [expr {$ay1 + $poly_space + $head_contact}]
        set head_metal $strip_metal
        if {$merge} {
            # a lone landing of 0.26 x 0.3 um is under the kit's smallest
            # Metal1 area (M1.d), so merged heads land 0.32 um wide
            set head_metal 32
            set heads [merged_heads $gates $outer $pitch $l]
            set head_low [expr {$ay1 + $merge / 2 - $half_contact - $metal_overlap - 4}]
        }
        set nets [lindex $gate_nets $index]
        foreach net $nets position [lsearch -all $nets *] {
            if {$share} {
                set local [expr {$ay1 + ([lindex $channels $channel]) / 2}]
            } else {
                set local [expr {$ay1 + $gate_first + $position * $rail_pitch}]
            }
            set level [row_y $frame $local]
            set users {}
            foreach entry $heads {
                lassign $entry gate centre
                if {$gate eq $net} {
                    lappend users $centre
                    row_box $frame metal1 [expr {$centre - $head_metal}] $head_low \
                        [expr {$centre + $head_metal}] [expr {$local + $via_half + $metal_overlap}]
                    paint_box via1 [expr {$centre - $via_half}] [expr {$level - $via_half}] \
                        [expr {$centre + $via_half}] [expr {$level + $via_half}]
                }
            }
            if {!$share || $index % 2 == 1} {
                dict lappend rails $net [list $level [tcl::mathfunc::max {*}$users]]
            } else {
                widen_rail rails $net $level [tcl::mathfunc::max {*}$users]
            }
        }
    }
    foreach frame $spare_frames {
        draw_spare_row [lrange $frame 0 1] $type $w $l $ay0 $ay1 $gates_per_row $centres $pitch $outer $ix0 $ix1
    }

    # rails on metal2 from outside the ring to their last user, and straps on
    # metal3 left of the ring for nets with more than one rail
    set half [expr {$rail_width / 2}]
    set multiple [lsearch -all -inline -not [lmap {net entries} $rails {
        expr {[llength $entries] > 1 ? $net : ""}
    }] {}]
    set strap_pitch [expr {$strap_width + $rail_space}]
    set label_x [expr {$rx0 - $metal_space - $rail_width}]
    set straps [dict create]
    foreach net $multiple position [lsearch -all $multiple *] {
        dict set straps $net [expr {$label_x - $rail_space - $strap_width / 2 - $position * $strap_pitch}]
    }
    dict for {net entries} $rails {
        set start [expr {[dict exists $straps $net] ? [dict get $straps $net] - $strap_width / 2 - $metal_overlap : $label_x}]
        foreach entry $entries {
            lassign $entry level reach
            paint_box metal2 $start [expr {$level - $half}] [expr {$reach + $via_half + $metal_overlap}] [expr {$level + $half}]
        }
        if {[dict exists $straps $net]} {
            set x [dict get $straps $net]
            set levels [lmap entry $entries {lindex $entry 0}]
            set low [tcl::mathfunc::min {*}$levels]
            set high [tcl::mathfunc::max {*}$levels]
            set sx0 [expr {$x - $strap_width / 2}]
            set sx1 [expr {$x + $strap_width / 2}]
            paint_box metal3 $sx0 [expr {$low - $via_half - $metal_overlap}] $sx1 [expr {$high + $via_half + $metal_overlap}]
            foreach level $levels {
                paint_box via2 [expr {$x - $via_half}] [expr {$level - $via_half}] [expr {$x + $via_half}] [expr {$level + $via_half}]
            }
            label_port $net $ports metal3 $sx0 [expr {$low - $half}] $sx1 [expr {$low + $half}]
        } else {
            set level [lindex $entries 0 0]
            label_port $net $ports metal2 $label_x [expr {$level - $half}] [expr {$label_x + $rail_width}] [expr {$level + $half}]
        }
    }
    label_port BULK $ports metal1 $rx0 $ry0 [expr {$rx0 + $ring_width}] [expr {$ry0 + $ring_width}]
    return $cell
}

# the channel of the tap strip: the middle one, or the nearest outside the
# stack of odd units in the centre column, so that the strip never stands
# between the input and a copy that is one row away
proc quasi_diff::strip_channel {grid} {
    set count [llength $grid]
    set middle [expr {($count - 1) / 2}]
    set columns [llength [lindex $grid 0]]
    if {$columns % 2 == 0} {
        return $middle
    }

    # a unit whose partner through the array centre belongs to another device
    # is an odd one
    set centre [expr {$columns / 2}]
    set stack {}
    foreach row $grid index [lsearch -all $grid *] {
        set unit [lindex $row $centre]
        set partner [lindex $grid [expr {$count - 1 - $index}] $centre]
        if {$index == $count - 1 - $index || [lindex $unit 1] ne [lindex $partner 1]} {
            lappend stack $index
        }
    }
    if {![llength $stack]} {
        return $middle
    }
    set low [tcl::mathfunc::min {*}$stack]
    set high [tcl::mathfunc::max {*}$stack]
    if {$middle < $low || $middle >= $high} {
        return $middle
    }
    set choices [lmap channel [list [expr {$low - 1}] $high] {
        expr {$channel >= 0 && $channel < $count - 1 ? $channel : [continue]}
    }]
    if {![llength $choices]} {
        fail "no channel outside the stack of odd units holds the tap strip"
    }
    set half [expr {($count - 1) / 2.0}]
    return [lindex [lsort -real -index 1 [lmap channel $choices {list $channel [expr {abs($channel - $half)}]}]] 0 0]
}

# gate contacts: one on each unit's bar, over its drain strip
proc quasi_diff::unit_heads {gates centres} {
    set heads {}
    for {set index 0} {$index + 1 < [llength $gates]} {incr index} {
        set gate [lindex $gates $index]
        if {$gate ne "dummy" && $gate eq [lindex $gates $index+1]} {
            lappend heads [list $gate [lindex $centres $index+1]]
            incr index
        }
    }
    return $heads
}

# the facing row below drew a shared rail; widen its reach
proc quasi_diff::widen_rail {name net level reach} {
    upvar 1 $name rails
    set updated {}
    foreach entry [dict get $rails $net] {
        lassign $entry at far
        if {$at == $level} {
            set far [expr {max($far, $reach)}]
        }
        lappend updated [list $at $far]
    }
    dict set rails $net $updated
}

# the row holds filler units of dummies between its end dummies
proc quasi_diff::fillers {gates dummies} {
    return [expr {"dummy" in [lrange $gates $dummies end-$dummies]}]
}

# gate contacts of a merged gate channel: one over the first gate of each unit
proc quasi_diff::merged_heads {gates outer pitch l} {
    set heads {}
    for {set index 0} {$index + 1 < [llength $gates]} {incr index} {
        set gate [lindex $gates $index]
        if {$gate ne "dummy" && $gate eq [lindex $gates $index+1]} {
            lappend heads [list $gate [expr {$outer + $index * $pitch + $l / 2}]]
            incr index
        }
    }
    return $heads
}

# the row's diffusion, widened at the strips when narrow, and a column of
# contacts in every strip
proc quasi_diff::paint_strips {frame type w l ay0 ay1 count centres pitch outer} {
    variable contact
    variable contact_enclosure
    lassign [diffusion_layers $type] diffusion gate_layer diffusion_contact
    set half_contact [expr {$contact / 2}]
    set width [expr {2 * $outer + $count * $l + ($count - 1) * ($pitch - $l)}]
    set gap [expr {($pitch - $l - $contact) / 2}]
    row_box $frame $diffusion 0 0 $width $w
    if {$ay0 < 0} {
        foreach centre $centres index [lsearch -all $centres *] {
            set x0 [expr {$index == 0 ? 0 : $centre - $half_contact - $gap + $contact_enclosure}]
            set x1 [expr {$index == $count ? $width : $centre + $half_contact + $gap - $contact_enclosure}]
            row_box $frame $diffusion $x0 $ay0 $x1 $ay1
        }
    }
    foreach centre $centres {
        row_box $frame $diffusion_contact [expr {$centre - $half_contact}] [expr {$ay0 + $contact_enclosure}] \
            [expr {$centre + $half_contact}] [expr {$ay1 - $contact_enclosure}]
    }
}

# merge is the size of a gate channel whose bars join the facing row's, or 0
proc quasi_diff::draw_row {frame type w l ay0 ay1 gates strips centres pitch outer hx merge} {
    variable contact
    variable contact_enclosure
    variable endcap
    variable poly_space
    variable head
    variable head_contact
    variable strip_metal
    variable metal_overlap
    lassign [diffusion_layers $type] diffusion gate_layer diffusion_contact
    set half_contact [expr {$contact / 2}]
    set count [llength $gates]
    paint_strips $frame $type $w $l $ay0 $ay1 $count $centres $pitch $outer
    foreach centre $centres {
        row_box $frame metal1 [expr {$centre - $strip_metal}] [expr {$ay0 + 4}] \
            [expr {$centre + $strip_metal}] [expr {$ay1 - 4}]
    }

    # gates, bars over each run of one net, and dummy heads tied to the
    # strips on either side
    set runs {}
    foreach gate $gates index [lsearch -all $gates *] {
        set x0 [expr {$outer + $index * $pitch}]
        set x1 [expr {$x0 + $l}]
        row_box $frame $gate_layer $x0 0 $x1 $w
        if {$gate eq "dummy"} {
            set centre [expr {($x0 + $x1) / 2}]
            row_box $frame poly $x0 $w $x1 [expr {$w + $endcap}]
            row_box $frame poly $x0 [expr {$ay0 - $poly_space}] $x1 0
            row_box $frame poly [expr {$centre - $hx}] [expr {$ay0 - $poly_space - $head}] \
                [expr {$centre + $hx}] [expr {$ay0 - $poly_space}]
            row_box $frame polycont [expr {$centre - $half_contact}] [expr {$ay0 - $poly_space - $head + $contact_enclosure}] \
                [expr {$centre + $half_contact}] [expr {$ay0 - $poly_space - $head_contact}]
            set left [lindex $centres $index]
            set right [lindex $centres $index+1]
            row_box $frame metal1 [expr {$left - $strip_metal}] [expr {$ay0 - $poly_space - $head + $contact_enclosure}] \
                [expr {$right + $strip_metal}] [expr {$ay0 - $poly_space - $head_contact}]
            row_box $frame metal1 [expr {$left - $strip_metal}] [expr {$ay0 - $poly_space - $head + $contact_enclosure}] \
                [expr {$left + $strip_metal}] [expr {$ay0 + 4}]
            row_box $frame metal1 [expr {$right - $strip_metal}] [expr {$ay0 - $poly_space - $head + $contact_enclosure}] \
                [expr {$right + $strip_metal}] [expr {$ay0 + 4}]
            continue
        }
        row_box $frame poly $x0 [expr {-$endcap}] $x1 0
        row_box $frame poly $x0 $w $x1 [expr {$ay1 + $poly_space}]
        if {[llength $runs] && [lindex $runs end 0] eq $gate && [lindex $runs end 2] == $index - 1} {
            lset runs end 2 $index
        } else {
            lappend runs [list $gate $index $index]
        }
    }
    set bar_top [expr {$merge ? $ay1 + $merge - $poly_space : $ay1 + $poly_space + $head}]
    foreach run $runs {
        lassign $run gate first final
        set x0 [expr {$outer + $first * $pitch}]
        set x1 [expr {$outer + $final * $pitch + $l}]
        row_box $frame poly $x0 [expr {$ay1 + $poly_space}] $x1 $bar_top
    }
    if {$merge} {
        foreach entry [merged_heads $gates $outer $pitch $l] {
            set centre [lindex $entry 1]
            set middle [expr {$ay1 + $merge / 2}]
            row_box $frame polycont [expr {$centre - $half_contact}] [expr {$middle - $half_contact}] \
                [expr {$centre + $half_contact}] [expr {$middle + $half_contact}]
        }
        return
    }
    foreach entry [unit_heads $gates $centres] {
        set centre [lindex $entry 1]
        row_box $frame polycont [expr {$centre - $half_contact}] [expr {$ay1 + $poly_space + $head_contact}] \
            [expr {$centre + $half_contact}] [expr {$ay1 + $poly_space + $head - $contact_enclosure}]
    }
}

# a full row of dummies tied to the ring: one bar over every gate, and metal1
# over the strips and the bar out to the ring on both sides
proc quasi_diff::draw_spare_row {frame type w l ay0 ay1 count centres pitch outer ix0 ix1} {
    variable contact
    variable contact_enclosure
    variable endcap
    variable poly_space
    variable head
    variable head_contact
    lassign [diffusion_layers $type] diffusion gate_layer diffusion_contact
    set half_contact [expr {$contact / 2}]
    set width [expr {2 * $outer + $count * $l + ($count - 1) * ($pitch - $l)}]
    paint_strips $frame $type $w $l $ay0 $ay1 $count $centres $pitch $outer
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$outer + $index * $pitch}]
        set x1 [expr {$x0 + $l}]
        row_box $frame $gate_layer $x0 0 $x1 $w
        row_box $frame poly $x0 [expr {-$endcap}] $x1 0
        row_box $frame poly $x0 $w $x1 [expr {$ay1 + $poly_space}]
    }
    row_box $frame poly $outer [expr {$ay1 + $poly_space}] [expr {$width - $outer}] [expr {$ay1 + $poly_space + $head}]
    for {set index 1} {$index < $count} {incr index} {
        set centre [lindex $centres $index]
        row_box $frame polycont [expr {$centre - $half_contact}] [expr {$ay1 + $poly_space + $head_contact}] \
            [expr {$centre + $half_contact}] [expr {$ay1 + $poly_space + $head - $contact_enclosure}]
    }
    foreach centre $centres {
        row_box $frame metal1 [expr {$centre - 26}] [expr {$ay0 + 4}] [expr {$centre + 26}] [expr {$ay1 + $poly_space + $head_contact}]
    }
    row_box $frame metal1 $ix0 [expr {$ay1 + $poly_space + $head_contact}] $ix1 [expr {$ay1 + $poly_space + $head - $contact_enclosure}]
}
