# differential pair: device A (INP, DP) and device B (INN, DN) as two-finger
# units of shared-diffusion rows on one tail, in ABBA rows or alternating AB
# and BA rows

proc quasi_diff::pair {args} {
    set checked [params pair $args]
    set cell [cellname pair $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set grid [unit_grid pair $args]
    return [draw_dense $cell $type $w $l $dummies $dummyrows $grid [ports pair $args] 1]
}
