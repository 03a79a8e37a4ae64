# drawing shared by the generators; runs inside magic with the kit's magicrc
# loaded, and works in magic's internal units of 5 nm

namespace eval quasi_diff {
    variable probes
    array set probes {}
    variable serial 0
    variable origin {0 0}
    variable scratch [file join [pwd] build tmp magic]

    # spacing and widths in internal units
    variable unit_gap 100
    variable row_gap 180
    variable landing 60
    variable reach 70
    variable endcap 10
    variable gate_shift 60
    variable strap_width 40
    variable bus_width 60
    variable bus_pitch 130
    variable via_size 40
    variable side_pitch 110
    variable ring_margin 100
    variable edge_margin 150
    variable well_margin 80
}

proc quasi_diff::internal {nanometres} {
    if {$nanometres % 5} {
        fail "length $nanometres nm is off the 5 nm grid"
    }
    return [expr {$nanometres / 5}]
}

proc quasi_diff::um {internal} {
    return [format %.3f [expr {$internal * 0.005}]]
}

# every shape is drawn shifted by the origin that draw_rows sets
proc quasi_diff::shifted {x0 y0 x1 y1} {
    variable origin
    lassign $origin dx dy
    return [list [expr {$x0 + $dx}]i [expr {$y0 + $dy}]i [expr {$x1 + $dx}]i [expr {$y1 + $dy}]i]
}

proc quasi_diff::paint_box {layer x0 y0 x1 y1} {
    box {*}[shifted $x0 $y0 $x1 $y1]
    paint $layer
}

proc quasi_diff::label_box {name layer x0 y0 x1 y1} {
    box {*}[shifted $x0 $y0 $x1 $y1]
    label $name c $layer
}

# rectangles of one layer and the labels of a saved magic cell
proc quasi_diff::read_mag {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set layer {}
    set rects [dict create]
    set labels [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> on x0 y0 x1 y1 name]} {
            dict set labels $name [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        }
    }
    return [list $rects $labels]
}

# outline of the shapes of some layers that touch, one another in turn, the
# shape under a point
proc quasi_diff::connected {rects layers x y} {
    set pool {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend pool {*}[dict get $rects $layer]
        }
    }
    set reached {}
    set rest {}
    foreach rect $pool {
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            lappend reached $rect
        } else {
            lappend rest $rect
        }
    }
    if {$reached eq {}} {
        fail "probe: nothing of $layers under the point $x $y of the kit device"
    }
    set grown 1
    while {$grown} {
        set grown 0
        set left {}
        foreach rect $rest {
            lassign $rect x0 y0 x1 y1
            set touches 0
            foreach have $reached {
                lassign $have h0 h1 h2 h3
                if {$x0 <= $h2 && $x1 >= $h0 && $y0 <= $h3 && $y1 >= $h1} {
                    set touches 1
                    break
                }
            }
            if {$touches} {
                lappend reached $rect
                set grown 1
            } else {
                lappend left $rect
            }
        }
        set rest $left
    }
    return [extent [dict create all $reached] all]
}

# extent of all rectangles of the listed layers
proc quasi_diff::extent {rects layers} {
    set bounds {}
    foreach layer $layers {
        if {![dict exists $rects $layer]} {
            continue
        }
        foreach rect [dict get $rects $layer] {
            lassign $rect x0 y0 x1 y1
            if {$bounds eq {}} {
                set bounds $rect
                continue
            }
            lassign $bounds bx0 by0 bx1 by1
            set bounds [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
        }
    }
    return $bounds
}

proc quasi_diff::model {type} {
    return [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
}

# one kit device of a single finger, drawn once and read back: its outline
# and terminals in its own coordinates
proc quasi_diff::probe {type w l} {
    variable probes
    variable scratch
    set key $type/$w/$l
    if {[info exists probes($key)]} {
        return $probes($key)
    }
    set here [magic::cellname list self]
    load qd_probe -silent
    box 0 0 0 0
    magic::gencell sg13g2::[model $type] qd_probe_device {*}[device_parameters $w $l 1]
    set def [instance list celldef qd_probe_device]
    select cell qd_probe_device
    delete
    file mkdir $scratch
    load $def
    save [file join $scratch $def]
    if {$here ne "" && $here ne "(UNNAMED)"} {
        load $here
    }
    lassign [read_mag [file join $scratch $def.mag]] rects labels

    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set gate [expr {$type eq "n" ? "nmos" : "pmos"}]
    set first {metal1 ndiffc pdiffc polycont via1}
    set outline [extent $rects [list $diffusion $contact $gate poly polycont metal1 metal2 via1]]
    set layers [lsearch -all -inline -not -exact [dict keys $rects] checkpaint]
    set bounds [extent $rects $layers]
    set result [dict create def $def outline $outline bounds $bounds]
    foreach terminal {D S G} {
        if {![dict exists $labels $terminal]} {
            fail "probe: the kit device has no $terminal label"
        }
        lassign [dict get $labels $terminal] x y
        dict set result $terminal [list $x $y]
        dict set result ${terminal}m1 [connected $rects $first $x $y]
    }
    set probes($key) $result
    return $result
}

# the kit draws the gate contact on top and no vias; the wiring adds vias
# away from the device, because the kit's own via pads break metal spacing
# at the smallest sizes. Only the probe keeps the kit's D, S and G labels:
# in a placed device they would become extra pins of the flattened cell.
proc quasi_diff::device_parameters {w l {labels 0}} {
    return [list w [um [internal $w]] l [um [internal $l]] nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports $labels]
}

# place a device with its outline's lower left at x y, upside down when
# flipped; magic puts the cell's bounds at the box and flips in place
proc quasi_diff::place {probe name type w l x y flip} {
    variable origin
    lassign [dict get $probe outline] ox0 oy0 ox1 oy1
    lassign [dict get $probe bounds] cx0 cy0 cx1 cy1
    lassign $origin dx dy
    set bx [expr {$x + $dx - ($ox0 - $cx0)}]
    if {$flip} {
        set by [expr {$y + $dy - ($cy1 - $oy1)}]
    } else {
        set by [expr {$y + $dy - ($oy0 - $cy0)}]
    }
    box ${bx}i ${by}i ${bx}i ${by}i
    magic::gencell sg13g2::[model $type] $name {*}[device_parameters $w $l]
    select cell $name
    lassign [box values] sx0 sy0 sx1 sy1
    if {$sx0 != $bx || $sy0 != $by} {
        fail "device $name landed at $sx0 $sy0 instead of $bx $by"
    }
    if {$flip} {
        upsidedown
        lassign [box values] sx0 sy0 sx1 sy1
        if {$sx0 != $bx || $sy0 != $by} {
            fail "device $name moved to $sx0 $sy0 when flipped"
        }
    }
    select clear
    return $name
}

# a point of the probe in the parent, for a device placed at x y
proc quasi_diff::at {probe x y flip point} {
    lassign [dict get $probe outline] ox0 oy0 ox1 oy1
    lassign $point px py
    set tx [expr {$x + $px - $ox0}]
    if {$flip} {
        set ty [expr {$y + $oy1 - $py}]
    } else {
        set ty [expr {$y + $py - $oy0}]
    }
    return [list $tx $ty]
}

proc quasi_diff::rect_in {probe x y flip rect} {
    lassign $rect x0 y0 x1 y1
    lassign [at $probe $x $y $flip [list $x0 $y0]] ax ay
    lassign [at $probe $x $y $flip [list $x1 $y1]] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# tap loop around an inner box, diffusion with contacts and metal1 over its
# whole length
proc quasi_diff::paint_ring {type x0 y0 x1 y1 width} {
    variable well_margin
    set diffusion [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
    set inset 14
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    if {$type eq "ntap"} {
        paint_box nwell [expr {$ox0 - $well_margin}] [expr {$oy0 - $well_margin}] \
            [expr {$ox1 + $well_margin}] [expr {$oy1 + $well_margin}]
    }
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    foreach side $sides {
        paint_box $diffusion {*}$side
        paint_box metal1 {*}$side
    }
    set cx0 [expr {$ox0 + $inset}]
    set cy0 [expr {$oy0 + $inset}]
    set cx1 [expr {$ox1 - $inset}]
    set cy1 [expr {$oy1 - $inset}]
    set ix0 [expr {$x0 - $inset}]
    set iy0 [expr {$y0 - $inset}]
    set ix1 [expr {$x1 + $inset}]
    set iy1 [expr {$y1 + $inset}]
    foreach side [list \
        [list $cx0 $cy0 $cx1 $iy0] [list $cx0 $iy1 $cx1 $cy1] \
        [list $cx0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $cx1 $iy1]] {
        paint_box $contact {*}$side
    }
    return [list $ox0 $oy0 $ox1 $oy1]
}

# tap strip across the inside of a ring, joined to it at both ends
proc quasi_diff::paint_strip {type x0 x1 y width} {
    set diffusion [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
    set inset 14
    set y0 [expr {$y - $width / 2}]
    set y1 [expr {$y0 + $width}]
    paint_box $diffusion $x0 $y0 $x1 $y1
    paint_box metal1 $x0 $y0 $x1 $y1

    # contacts stop short of the ring's own, whose cuts magic places apart
    set end [expr {$inset + 40}]
    paint_box $contact [expr {$x0 + $end}] [expr {$y0 + $inset}] [expr {$x1 - $end}] [expr {$y1 - $inset}]
}

# instance names stay unique over a whole magic session, because gencell
# finds an instance by name in any loaded cell
proc quasi_diff::instance_name {} {
    variable serial
    incr serial
    return qd_device_$serial
}

proc quasi_diff::fresh_cell {name} {
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        return 0
    }
    load $name -silent
    units internal
    box 0 0 0 0
    return 1
}

# a label that is also a port, numbered by its place in the port list
proc quasi_diff::label_port {name ports layer x0 y0 x1 y1} {
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        fail "net $name is not a port of the cell"
    }
    label_box $name $layer $x0 $y0 $x1 $y1
    port make [expr {$index + 1}]
}

# a row-based array of single-finger devices inside a tap ring
#
# rows are listed from the bottom; each is a list of units, a unit being
# {gate drain source} nets or the word dummy. Rows alternate up (gates on
# top) and down, so each pair of rows has its gates in one channel and
# pairs meet at their drains and sources
proc quasi_diff::draw_array {cell type w l dummies rows ports} {
    draw_rows $type $w $l $dummies $rows $ports
    return $cell
}

# the array of draw_array, shifted by -origin {x y}, with the ring labelled
# -ring (BULK) and only the -labels bus nets labelled (all). No dummies
# leaves out the spare rows too. Returns the ring's outer box, the bus span
# and each net's bus levels, all unshifted.
proc quasi_diff::draw_rows {type w l dummies rows ports args} {
    variable origin
    set options [dict create -origin {0 0} -ring BULK -labels {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            fail "draw_rows: unknown option '$key'"
        }
        dict set options $key $value
    }
    set origin [dict get $options -origin]
    try {
        return [draw_shifted $type $w $l $dummies $rows $ports \
            [dict get $options -ring] [dict get $options -labels]]
    } finally {
        set origin {0 0}
    }
}

proc quasi_diff::draw_shifted {type w l dummies rows ports ring labels} {
    variable unit_gap
    variable row_gap
    variable strap_width
    variable bus_width
    variable bus_pitch
    variable via_size
    variable side_pitch
    variable ring_margin
    variable edge_margin
    variable well_margin
    variable endcap

    set device [probe $type $w $l]
    lassign [dict get $device outline] ox0 oy0 ox1 oy1
    set width [expr {$ox1 - $ox0}]
    set height [expr {$oy1 - $oy0}]
    set pitch [expr {$width + $unit_gap}]

    if {$dummies} {
        set all [array_rows $rows $dummies]
        set first 1
    } else {
        set all $rows
        set first 0
    }
    set columns [llength [lindex $all 0]]
    set count [llength $rows]

    # active row i faces up when i is even, so rows pair off with their
    # gates facing; the spare rows face as their neighbours
    set facing [expr {$first ? "up" : ""}]
    for {set index 0} {$index < $count} {incr index} {
        lappend facing [expr {$index % 2 ? "down" : "up"}]
    }
    if {$first} {
        lappend facing [lindex $facing end]
    }

    # nets of each bus group. Gap k lies above active row k: a gate gap
    # (k even) holds the gates of both rows, a drain gap (k odd) holds row
    # k's drains and sources low and row k+1's high, so that the straps of
    # the two rows never share a height
    set groups [dict create below {} above {}]
    foreach row $rows index [lsearch -all $rows *] {
        set up [expr {$index % 2 == 0}]
        if {$up} {
            set gates [expr {$index + 1 < $count ? "gap$index" : "above"}]
            set sides [expr {$index == 0 ? "below" : "gap[expr {$index - 1}]high"}]
        } else {
            set gates gap[expr {$index - 1}]
            set sides [expr {$index + 1 < $count ? "gap${index}low" : "above"}]
        }
        foreach unit $row {
            lassign $unit gate drain source
            dict lappend groups $gates $gate
            dict lappend groups $sides $drain $source
        }
    }
    dict for {group nets} $groups {
        dict set groups $group [lsort -unique $nets]
    }

    # gaps between active rows, the same for every gap of a kind so that
    # the rows stand symmetrically about the array centre
    set gate_gap $row_gap
    set drain_gap $row_gap
    for {set gap 0} {$gap + 1 < $count} {incr gap} {
        if {$gap % 2 == 0} {
            set nets [llength [dict get $groups gap$gap]]
            set gate_gap [expr {max($gate_gap, $nets * $bus_pitch + 2 * $row_gap)}]
        } else {
            set nets [expr {[llength [dict get $groups gap${gap}low]] + [llength [dict get $groups gap${gap}high]]}]
            set drain_gap [expr {max($drain_gap, $nets * $bus_pitch + 2 * $row_gap)}]
        }
    }

    # vertical placement of the rows
    set shared 0
    set every {}
    dict for {group nets} $groups {
        lappend every {*}$nets
    }
    foreach net [lsort -unique $every] {
        incr shared [expr {[llength [lsearch -all -exact $every $net]] > 1}]
    }
    set left [expr {$shared * $side_pitch + $ring_margin}]
    set y 0
    set origins {}
    foreach row $all index [lsearch -all $all *] {
        lappend origins $y
        set gap $row_gap
        set active [expr {$index - $first}]
        if {$active >= 0 && $active + 1 < $count} {
            set gap [expr {$active % 2 ? $drain_gap : $gate_gap}]
        }
        set y [expr {$y + $height + $gap}]
    }
    set top [expr {$y - $row_gap}]

    # devices
    set units {}
    set last [expr {[llength $all] - 1}]
    foreach row $all y $origins face $facing index [lsearch -all $all *] {
        set flip [expr {$face eq "down"}]
        set spare [expr {$first && ($index == 0 || $index == $last)}]
        set x $left
        foreach unit $row {
            place $device [instance_name] $type $w $l $x $y $flip
            lappend units [list $unit $device $x $y $flip $spare]
            set x [expr {$x + $pitch}]
        }
    }
    set right [expr {$left + $columns * $pitch - $unit_gap}]

    # ring around the rows and the side channel. Without spare rows the
    # landings of the outer rows face the ring, so it stands further off to
    # keep their metal1 clear of its own
    set margin [expr {$first ? $ring_margin : $edge_margin}]
    set inner [list 0 [expr {-$margin}] [expr {$right + $ring_margin}] [expr {$top + $margin}]]
    set ringtype [expr {$type eq "n" ? "ptap" : "ntap"}]
    set ringwidth 60
    set outer [paint_ring $ringtype {*}$inner $ringwidth]
    lassign $inner ix0 iy0 ix1 iy1
    if {$type eq "p"} {
        lassign $outer ox0 oy0 ox1 oy1
        paint_box nwell [expr {$ox0 - $well_margin}] [expr {$oy0 - $well_margin}] \
            [expr {$ox1 + $well_margin}] [expr {$oy1 + $well_margin}]
    }

    # a tap strip halfway up every gap between active rows keeps each
    # device within the kit's latch-up distance of a tie (LU.a, LU.b) in a
    # tall array; only straps and buses cross it, on metal2 and metal3
    for {set gap 0} {$gap + 1 < $count} {incr gap} {
        set low [expr {[lindex $origins [expr {$gap + $first}]] + $height}]
        set high [lindex $origins [expr {$gap + $first + 1}]]
        paint_strip $ringtype $ix0 $ix1 [expr {($low + $high) / 2}] $ringwidth
    }

    # buses on metal3: outside the ring below and above, and in each gap
    # from the lower row up
    set buses [dict create]
    set bx0 $ix0
    set bx1 $ix1
    set y [expr {[lindex $outer 1] - $bus_pitch}]
    foreach net [dict get $groups below] {
        dict lappend buses $net $y
        set y [expr {$y - $bus_pitch}]
    }
    set y [expr {[lindex $outer 3] + $bus_pitch}]
    foreach net [dict get $groups above] {
        dict lappend buses $net $y
        set y [expr {$y + $bus_pitch}]
    }
    for {set gap 0} {$gap + 1 < $count} {incr gap} {
        set y [expr {[lindex $origins [expr {$gap + $first}]] + $height + $row_gap + $bus_pitch / 2}]
        set order [expr {$gap % 2 ? [list gap${gap}low gap${gap}high] : [list gap$gap]}]
        foreach group $order {
            foreach net [dict get $groups $group] {
                dict lappend buses $net $y
                set y [expr {$y + $bus_pitch}]
            }
        }
    }
    set half [expr {$bus_width / 2}]
    dict for {net levels} $buses {
        foreach level $levels {
            paint_box metal3 $bx0 [expr {$level - $half}] $bx1 [expr {$level + $half}]
        }
    }

    # straps from each terminal to its bus
    set wide [expr {$strap_width / 2}]
    set cut [expr {$via_size / 2}]
    foreach entry $units {
        lassign $entry unit probe x y flip
        if {$unit eq "dummy"} {
            tie_dummy $probe $x $y $flip
            continue
        }
        lassign $unit gate drain source
        foreach terminal {G D S} net [list $gate $drain $source] {
            lassign [land $probe $x $y $flip $terminal] tx ty
            set level [nearest [dict get $buses $net] $ty $terminal $flip]
            set reach [expr {$cut + $endcap}]
            paint_box metal2 [expr {$tx - $wide}] [expr {min($ty, $level) - $reach}] \
                [expr {$tx + $wide}] [expr {max($ty, $level) + $reach}]
            paint_box via2 [expr {$tx - $cut}] [expr {$level - $cut}] [expr {$tx + $cut}] [expr {$level + $cut}]
        }
    }

    # side straps join the buses of one net
    set x [expr {$ring_margin / 2 + $wide}]
    dict for {net levels} $buses {
        if {[llength $levels] < 2} {
            continue
        }
        set low [expr {[tcl::mathfunc::min {*}$levels] - $cut - $endcap}]
        set high [expr {[tcl::mathfunc::max {*}$levels] + $cut + $endcap}]
        paint_box metal2 [expr {$x - $wide}] $low [expr {$x + $wide}] $high
        foreach level $levels {
            paint_box via2 [expr {$x - $cut}] [expr {$level - $cut}] [expr {$x + $cut}] [expr {$level + $cut}]
        }
        set x [expr {$x + $side_pitch}]
    }

    # dummies tie to the ring through metal1 bands
    foreach entry $units {
        lassign $entry unit probe x y flip spare
        if {$unit ne "dummy"} {
            continue
        }
        set band [dummy_band $probe $x $y $flip]
        lassign $band b0 b1
        if {$spare} {
            paint_box metal1 $ix0 $b0 $ix1 $b1
            continue
        }
        if {$x < $left + $dummies * $pitch} {
            paint_box metal1 $ix0 $b0 [expr {$x + $width}] $b1
        }
        if {$x >= $right - $dummies * $pitch} {
            paint_box metal1 $x $b0 $ix1 $b1
        }
    }

    # labels on metal in the top cell
    dict for {net levels} $buses {
        if {[llength $labels] && $net ni $labels} {
            continue
        }
        set level [lindex $levels 0]
        label_port $net $ports metal3 $bx0 [expr {$level - $half}] [expr {$bx0 + $bus_width}] [expr {$level + $half}]
    }
    lassign $outer ox0 oy0 ox1 oy1
    label_port $ring $ports metal1 $ox0 $oy0 [expr {$ox0 + $ringwidth}] [expr {$oy0 + $ringwidth}]
    return [dict create outer $outer span [list $bx0 $bx1] buses $buses]
}

# metal1 from a terminal to a via1 landing just outside the device: gates
# beyond the gate contact, drains and sources on the other side; returns
# the landing's centre. gate landings sit off the gate's centre line, left
# in a row facing up and right in one facing down, so the gate straps of
# two rows that face each other never share a column
proc quasi_diff::land {probe x y flip terminal} {
    variable landing
    variable reach
    variable gate_shift
    lassign [rect_in $probe $x $y $flip [dict get $probe ${terminal}m1]] m0 m1 m2 m3
    lassign [rect_in $probe $x $y $flip [dict get $probe outline]] o0 o1 o2 o3
    set mx [expr {($m0 + $m2) / 2}]
    set cx $mx
    if {$terminal eq "G"} {
        set cx [expr {$flip ? $mx + $gate_shift : $mx - $gate_shift}]
    }
    set half [expr {$landing / 2}]
    set x0 [expr {min($mx, $cx) - $half}]
    set x1 [expr {max($mx, $cx) + $half}]
    set upward [expr {($terminal eq "G") != $flip}]
    if {$upward} {
        set cy [expr {$o3 + $reach}]
        paint_box metal1 $x0 [expr {$m3 - $half}] $x1 [expr {$cy + $half}]
    } else {
        set cy [expr {$o1 - $reach}]
        paint_box metal1 $x0 [expr {$cy - $half}] $x1 [expr {$m1 + $half}]
    }
    set cut 20
    paint_box via1 [expr {$cx - $cut}] [expr {$cy - $cut}] [expr {$cx + $cut}] [expr {$cy + $cut}]
    return [list $cx $cy]
}

# the bus of a net nearest to a terminal on its own side: gates reach
# away from the diffusion, drains and sources the other way
proc quasi_diff::nearest {levels ty terminal flip} {
    set upward [expr {($terminal eq "G") != $flip}]
    set best {}
    foreach level $levels {
        if {($upward && $level < $ty) || (!$upward && $level > $ty)} {
            continue
        }
        if {$best eq {} || abs($level - $ty) < abs($best - $ty)} {
            set best $level
        }
    }
    if {$best eq {}} {
        fail "no bus on the $terminal side of a device"
    }
    return $best
}

# metal1 over a dummy's gate contact and the tops of its source and drain
proc quasi_diff::dummy_band {probe x y flip} {
    lassign [rect_in $probe $x $y $flip [dict get $probe Gm1]] g0 g1 g2 g3
    lassign [rect_in $probe $x $y $flip [dict get $probe Dm1]] d0 d1 d2 d3
    if {$flip} {
        return [list $g1 [expr {$d1 + 20}]]
    }
    return [list [expr {$d3 - 20}] $g3]
}

proc quasi_diff::tie_dummy {probe x y flip} {
    lassign [rect_in $probe $x $y $flip [dict get $probe Dm1]] d0 d1 d2 d3
    lassign [rect_in $probe $x $y $flip [dict get $probe Sm1]] s0 s1 s2 s3
    lassign [dummy_band $probe $x $y $flip] b0 b1
    paint_box metal1 [expr {min($d0, $s0)}] $b0 [expr {max($d2, $s2)}] $b1
}
