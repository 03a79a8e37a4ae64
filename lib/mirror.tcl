# current mirror: the input and every output as two-finger units of
# shared-diffusion rows in a common-centroid order

proc quasi_diff::mirror {args} {
    set checked [params mirror $args]
    set cell [cellname mirror $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set nets [list IN]
    for {set index 1} {$index <= [llength $ratios]} {incr index} {
        lappend nets OUT$index
    }
    set devices $counts
    if {$spare} {
        lappend devices $spare
    }
    set grid {}
    foreach order [centroid_grid $devices $rows] {
        lappend grid [lmap device $order {
            expr {$device < [llength $nets] ? [list IN [lindex $nets $device] RAIL] : "dummy"}
        }]
    }
    return [draw_dense $cell $type $w $l $dummies $dummyrows $grid [ports mirror $args]]
}
