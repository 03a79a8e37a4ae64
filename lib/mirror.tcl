# current mirror: the input and every output as two-finger units of
# shared-diffusion rows in a common-centroid order

proc quasi_diff::mirror {args} {
    set checked [params mirror $args]
    set cell [cellname mirror $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    set grid [unit_grid mirror $args]
    return [draw_dense $cell $type $w $l $dummies $dummyrows $grid [ports mirror $args]]
}
