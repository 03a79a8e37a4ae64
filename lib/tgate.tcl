# transmission gate: an NMOS on EN and a PMOS on ENB between A and B, each in
# a ring of its own, or without rings as two stacked shared-diffusion rows
# with body-tie strips

namespace eval quasi_diff {
    variable well_enclosure 62
    variable well_tap_enclosure 48
    variable tap_width 60
    variable gate_metal_top 78
    variable bar_space 92

    # port boxes of each ringless gate drawn in this session, for its fixture
    variable switch_ports
    array set switch_ports {}
}

proc quasi_diff::tgate {args} {
    set checked [params tgate $args]
    set cell [cellname tgate $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set ports [ports tgate $args]
    if {!$rings} {
        return [draw_switch $cell $wn $wp $l $fingers $ports]
    }
    return [draw_ringed_switch $cell $wn $wp $l $fingers $ports]
}

proc quasi_diff::draw_ringed_switch {cell wn wp l fingers ports} {
    variable ring_margin
    variable well_margin
    variable bus_width

    # units alternate between A and B on the drain, and the PMOS row starts
    # the other way round, so that A and B match with an odd count too
    set nmos_units {}
    set pmos_units {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend nmos_units [expr {$index % 2 ? {EN B A} : {EN A B}}]
        lappend pmos_units [expr {$index % 2 ? {ENB A B} : {ENB B A}}]
    }

    set nmos [draw_rows n [expr {$wn / $fingers}] $l 0 [list $nmos_units] $ports \
        -ring VSS -labels {A B EN}]
    lassign [dict get $nmos outer] nx0 ny0 nx1 ny1
    set shift [expr {$nx1 - $nx0 + $well_margin + $ring_margin}]
    set pmos [draw_rows p [expr {$wp / $fingers}] $l 0 [list $pmos_units] $ports \
        -origin [list $shift 0] -ring VDD -labels ENB]

    # both rows share a baseline, so the A and B buses below the rings lie
    # level and join straight across on metal3
    set half [expr {$bus_width / 2}]
    set from [lindex [dict get $nmos span] 1]
    set to [expr {[lindex [dict get $pmos span] 0] + $shift}]
    foreach net {A B} {
        set levels [dict get $nmos buses $net]
        if {$levels ne [dict get $pmos buses $net]} {
            fail "tgate: $net buses at {$levels} and {[dict get $pmos buses $net]} do not line up"
        }
        foreach level $levels {
            paint_box metal3 $from [expr {$level - $half}] $to [expr {$level + $half}]
        }
    }
    return $cell
}

# strip edges of a row across its width, as in draw_dense: strips narrower
# than a contact widen around it
proc quasi_diff::strip_span {w} {
    variable contact
    variable contact_enclosure
    if {$w < 2 * $contact_enclosure + $contact} {
        set low [expr {($w - 60) / 2}]
        return [list $low [expr {$low + 60}]]
    }
    return [list 0 $w]
}

# one row of the ringless gate in a draw_dense frame: gates on one net with a
# poly bar beyond the gate ends and a contact over every gate, so a single
# finger gets its contact too
proc quasi_diff::switch_row {frame type w l ay0 ay1 fingers centres pitch outer x0 x1} {
    variable contact
    variable contact_enclosure
    variable endcap
    variable poly_space
    variable head
    variable head_contact
    variable gate_metal_top
    lassign [diffusion_layers $type] diffusion gate_layer diffusion_contact
    set half_contact [expr {$contact / 2}]
    paint_strips $frame $type $w $l $ay0 $ay1 $fingers $centres $pitch $outer

    set bar_low [expr {$ay1 + $poly_space}]
    set bar_high [expr {$bar_low + $head}]
    set hx [expr {max($l / 2, $half_contact + $contact_enclosure)}]
    for {set index 0} {$index < $fingers} {incr index} {
        set g0 [expr {$outer + $index * $pitch}]
        set g1 [expr {$g0 + $l}]
        set centre [expr {$g0 + $l / 2}]
        row_box $frame $gate_layer $g0 0 $g1 $w
        row_box $frame poly $g0 [expr {-$endcap}] $g1 0
        row_box $frame poly $g0 $w $g1 $bar_low
        row_box $frame polycont [expr {$centre - $half_contact}] [expr {$bar_low + $head_contact}] \
            [expr {$centre + $half_contact}] [expr {$bar_high - $contact_enclosure}]
    }
    set first [expr {$outer + $l / 2}]
    set last [expr {$first + ($fingers - 1) * $pitch}]
    row_box $frame poly [expr {$first - $hx}] $bar_low [expr {$last + $hx}] $bar_high

    # the gate bus runs the cell's whole width with its contacts on its lower
    # edge, because its metal1 must keep 0.18 um from the strips' own
    row_box $frame metal1 $x0 [expr {$bar_low + $head_contact}] $x1 [expr {$ay1 + $gate_metal_top}]
}

proc quasi_diff::draw_switch {cell wn wp l fingers ports} {
    variable contact
    variable contact_enclosure
    variable gate_contact
    variable narrow_gate_contact
    variable strip_metal
    variable metal_space
    variable metal_overlap
    variable via_half
    variable rail_width
    variable gate_metal_top
    variable well_enclosure
    variable well_tap_enclosure
    variable tap_width
    variable bar_space
    variable switch_ports

    set wn [internal [expr {$wn / $fingers}]]
    set wp [internal [expr {$wp / $fingers}]]
    set l [internal $l]
    lassign [strip_span $wn] ny0 ny1
    lassign [strip_span $wp] py0 py1

    # both rows take one pitch, so the strips line up in columns
    set gap [expr {($wn < $ny1 - $ny0 || $wp < $py1 - $py0) ? $narrow_gate_contact : $gate_contact}]
    set half_contact [expr {$contact / 2}]
    set outer [expr {$gap + $contact + $contact_enclosure}]
    set pitch [expr {$l + 2 * $gap + $contact}]
    set width [expr {2 * $outer + $fingers * $l + ($fingers - 1) * ($pitch - $l)}]
    set centres [list [expr {$contact_enclosure + $half_contact}]]
    for {set strip 1} {$strip <= $fingers} {incr strip} {
        lappend centres [expr {$outer + $strip * $pitch - $gap - $half_contact}]
    }
    set x0 [expr {-$well_enclosure}]
    set x1 [expr {$width + $well_enclosure}]

    # heights from the bottom: VSS tie, EN bus, NMOS facing down, the well
    # edge, PMOS facing up, ENB bus, VDD tie
    set clear [expr {$gate_metal_top + $metal_space}]
    set nbase [expr {$tap_width + $clear + $ny1}]
    set ntop [expr {$nbase - $ny0}]
    set well [expr {$ntop + $well_enclosure}]
    set pbase [expr {$well + $well_enclosure - $py0}]
    set ptop [expr {$pbase + $py1}]
    set tap [expr {$ptop + $clear}]
    set top [expr {$tap + $tap_width + $well_tap_enclosure}]

    switch_row [list $nbase -1] n $wn $l $ny0 $ny1 $fingers $centres $pitch $outer $x0 $x1
    switch_row [list $pbase 1] p $wp $l $py0 $py1 $fingers $centres $pitch $outer $x0 $x1

    # body ties along the cell's lower and upper edges
    paint_box nwell $x0 $well $x1 $top
    paint_box psd $x0 0 $x1 $tap_width
    paint_box metal1 $x0 0 $x1 $tap_width
    paint_box psc [expr {$x0 + $contact_enclosure}] $contact_enclosure \
        [expr {$x1 - $contact_enclosure}] [expr {$tap_width - $contact_enclosure}]
    set tx0 [expr {$x0 + $well_tap_enclosure}]
    set tx1 [expr {$x1 - $well_tap_enclosure}]
    paint_box nsd $tx0 $tap $tx1 [expr {$tap + $tap_width}]
    paint_box metal1 $x0 $tap $x1 [expr {$tap + $tap_width}]
    paint_box nsc [expr {$tx0 + $contact_enclosure}] [expr {$tap + $contact_enclosure}] \
        [expr {$tx1 - $contact_enclosure}] [expr {$tap + $tap_width - $contact_enclosure}]

    # A and B strips run straight up from the NMOS to the PMOS on metal1
    set low [expr {$nbase - $ny1 + 4}]
    set high [expr {$pbase + $py1 - 4}]
    foreach centre $centres {
        paint_box metal1 [expr {$centre - $strip_metal}] $low [expr {$centre + $strip_metal}] $high
    }

    # A joins its strips on a metal2 bar out to the left edge, B on one out
    # to the right edge, both in the well gap
    set middle [expr {($ntop + $pbase + $py0) / 2}]
    set half [expr {$rail_width / 2}]
    set reach [expr {$via_half + $metal_overlap}]

    # a bar of a single strip still needs the kit's 0.144 um2 of Metal2 (M2.d)
    set least 116
    set boxes [dict create]
    foreach net {A B} parity {0 1} level [list [expr {$middle - $bar_space / 2}] [expr {$middle + $bar_space / 2}]] {
        set used {}
        foreach centre $centres strip [lsearch -all $centres *] {
            if {$strip % 2 == $parity} {
                lappend used $centre
                paint_box via1 [expr {$centre - $via_half}] [expr {$level - $via_half}] \
                    [expr {$centre + $via_half}] [expr {$level + $via_half}]
            }
        }
        if {$net eq "A"} {
            set bx0 $x0
            set bx1 [expr {max([tcl::mathfunc::max {*}$used] + $reach, $x0 + $least)}]
            set label [list $bx0 [expr {$level - $half}] [expr {$bx0 + $rail_width}] [expr {$level + $half}]]
        } else {
            set bx0 [expr {min([tcl::mathfunc::min {*}$used] - $reach, $x1 - $least)}]
            set bx1 $x1
            set label [list [expr {$bx1 - $rail_width}] [expr {$level - $half}] $bx1 [expr {$level + $half}]]
        }
        paint_box metal2 $bx0 [expr {$level - $half}] $bx1 [expr {$level + $half}]
        dict set boxes $net [list metal2 {*}$label]
    }

    # gate buses and ties are labelled at the left edge
    set labels [dict create \
        EN [list [expr {$nbase - $ny1 - $gate_metal_top}] [expr {$nbase - $ny1 - $gate_metal_top + $contact}]] \
        ENB [list [expr {$ptop + $gate_metal_top - $contact}] [expr {$ptop + $gate_metal_top}]] \
        VSS [list 0 $tap_width] \
        VDD [list $tap [expr {$tap + $tap_width}]]]
    dict for {net span} $labels {
        dict set boxes $net [list metal1 $x0 [lindex $span 0] [expr {$x0 + $rail_width}] [lindex $span 1]]
    }
    foreach net $ports {
        lassign [dict get $boxes $net] layer bx0 by0 bx1 by1
        label_port $net $ports $layer $bx0 $by0 $bx1 $by1
    }

    # the fixture straps the VSS rail to its ring
    dict set boxes rail [list metal1 $x0 0 $x1 $tap_width]
    set switch_ports($cell) $boxes
    return $cell
}

# a ringless gate inside a ptap guard ring tied to VSS, the smallest cell in
# which it is signed off
proc quasi_diff::switch_fixture {args} {
    variable switch_ports
    set fixture [tgate_fixture $args]
    if {$fixture eq ""} {
        fail "tgate: only a gate without rings (-rings 0) has a fixture"
    }
    set cell [tgate {*}$args]
    set ports [ports tgate $args]
    if {![info exists switch_ports($cell)]} {
        fail "tgate: $cell was not drawn in this session, so its ports are not known"
    }

    load $cell
    select top cell
    lassign [box values] cx0 cy0 cx1 cy1
    select clear

    # the ring stands 0.35 um off the gate's box, clear of the kit's 0.24 um
    # from NWell to a substrate tie (NW.f)
    set margin 70
    set width 60
    set strap 52
    set box [lmap value [list [expr {$cx0 - $margin}] [expr {$cy0 - $margin}] \
        [expr {$cx1 + $margin}] [expr {$cy1 + $margin}]] {um $value}]
    set ring [guardring -type ptap -box $box -width [um $width]]

    fresh_cell $fixture
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0

    # the ring is flattened into the fixture without its RING label, because
    # the kit's LVS deck joins that label to VSS and refuses the port name
    box 0 0 0 0
    flatten -doinplace [getcell $ring child 0 0 parent 0 0]
    box {*}[lmap value [list [expr {$cx0 - $margin - $width}] [expr {$cy0 - $margin - $width}] \
        [expr {$cx1 + $margin + $width}] [expr {$cy1 + $margin + $width}]] {string cat $value i}]
    erase labels
    select clear

    # the VSS rail reaches down to the ring at both ends. The straps stay
    # under 0.3 um wide, because a wider rail would need 0.22 um to the EN
    # bus above it (M1.e)
    lassign [dict get $switch_ports($cell) rail] layer vx0 vy0 vx1 vy1
    foreach sx [list $vx0 [expr {$vx1 - $strap}]] {
        paint_box metal1 $sx [expr {$cy0 - $margin}] [expr {$sx + $strap}] $vy1
    }

    # ports are labelled again in the fixture's own paint
    foreach net $ports {
        lassign [dict get $switch_ports($cell) $net] layer bx0 by0 bx1 by1
        paint_box $layer $bx0 $by0 $bx1 $by1
        label_port $net $ports $layer $bx0 $by0 $bx1 $by1
    }
    return $fixture
}
