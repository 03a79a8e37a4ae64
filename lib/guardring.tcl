# guard ring: a closed tap loop around an inner box, labelled RING

proc quasi_diff::guardring {args} {
    set checked [params guardring $args]
    set cell [cellname guardring $args]
    if {![fresh_cell $cell]} {
        return $cell
    }
    dict with checked {}
    lassign [lmap value $box {internal $value}] x0 y0 x1 y1
    set wide [internal $width]
    lassign [paint_ring $type $x0 $y0 $x1 $y1 $wide] ox0 oy0 ox1 oy1
    label_port RING RING metal1 $ox0 $oy0 [expr {$ox0 + $wide}] [expr {$oy0 + $wide}]
    return $cell
}
