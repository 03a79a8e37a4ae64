# current mirror: the input unit and every output unit in a common-centroid
# array of one or more rows, each unit being `fingers` single-finger devices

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
    set grid {}
    foreach order [centroid_grid $counts $rows] {
        lappend grid [lmap device $order {list IN [lindex $nets $device] RAIL}]
    }
    return [draw_array $cell $type $w $l $dummies $grid [ports mirror $args]]
}
