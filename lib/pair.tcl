# differential pair: device A (INP, DP) and device B (INN, DN) on one tail,
# in an ABBA row or two ABAB rows

proc quasi_diff::pair {args} {
    set checked [params pair $args]
    set cell [cellname pair $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set sides {{INP DP TAIL} {INN DN TAIL}}
    set rows {}
    foreach order [pair_rows $pattern $fingers] {
        lappend rows [lmap device $order {lindex $sides $device}]
    }
    return [draw_array $cell $type $w $l $dummies $rows [ports pair $args]]
}
