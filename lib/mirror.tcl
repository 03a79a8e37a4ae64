# current mirror: the input unit and every output unit in one common-centroid
# row, each unit being `fingers` single-finger devices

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
    set row {}
    foreach device [centroid_row $counts] {
        lappend row [list IN [lindex $nets $device] RAIL]
    }
    return [draw_array $cell $type $w $l $dummies [list $row] [ports mirror $args]]
}
