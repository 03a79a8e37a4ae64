# differential pair: device A (INP, DP) and device B (INN, DN) on one tail,
# in ABBA rows or alternating AB and BA rows

proc quasi_diff::pair {args} {
    set checked [params pair $args]
    set cell [cellname pair $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set sides {{INP DP TAIL} {INN DN TAIL}}
    set grid {}
    foreach order [pair_rows $pattern $fingers $rows] {
        lappend grid [lmap device $order {lindex $sides $device}]
    }
    return [draw_array $cell $type $w $l $dummies $grid [ports pair $args]]
}
