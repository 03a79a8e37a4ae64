# transmission gate: an NMOS on EN and a PMOS on ENB between A and B, each a
# row of single-finger devices in its own ring, side by side on one baseline

proc quasi_diff::tgate {args} {
    variable ring_margin
    variable well_margin
    variable bus_width
    set checked [params tgate $args]
    set cell [cellname tgate $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set ports [ports tgate $args]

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
