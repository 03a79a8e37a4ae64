# parameter checks, cell names, ports and common-centroid patterns of the
# generators; pure tcl, so tclsh and magic share it

namespace eval quasi_diff {
    variable kit ihp-sg13g2
    variable grid 0.005
    variable wmin 0.15
    variable lmin 0.13
    variable ringmin 0.3
    variable maxunits 400

    # cap_cmim: the kit's MIM rules (MIM.a, MIM.f), the range that the kit's
    # magic generator draws, and the generator's own smallest unit
    variable mimwidth 1.14
    variable mimarea 1.3
    variable mimdrawn {2 30}
    variable capmin 4
    variable maxcaps 256

    variable defaults
    array set defaults {
        mirror {type n w {} l {} fingers 2 ratios {} rows 1 dummies 1 dummyrows auto kit ihp-sg13g2}
        pair {type n w {} l {} fingers 4 pattern ABBA rows 1 dummies 1 dummyrows auto kit ihp-sg13g2}
        guardring {type ptap box {} width {} kit ihp-sg13g2}
        tgate {wn {} wp {} l {} fingers 1 rings 1 kit ihp-sg13g2}
        caparray {w {} l {} weights {} ring 1 top north bottom west kit ihp-sg13g2}
    }
}

proc quasi_diff::fail {message} {
    return -code error -errorcode {QUASI_DIFF PARAM} $message
}

# a length in um on the kit's 5 nm grid, returned in nm
proc quasi_diff::nm {name value} {
    variable grid
    if {![string is double -strict $value]} {
        fail "$name must be a number in um, got '$value'"
    }
    set steps [expr {$value / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        fail "$name $value um is off the kit's $grid um grid"
    }
    return [expr {$whole * 5}]
}

proc quasi_diff::count {name value least} {
    if {![string is integer -strict $value]} {
        fail "$name must be a whole number, got '$value'"
    }
    if {$value < $least} {
        fail "$name must be at least $least, got $value"
    }
    return [expr {int($value)}]
}

# options given as -name value pairs, completed with the generator's defaults
proc quasi_diff::options {generator arguments} {
    variable defaults
    if {![info exists defaults($generator)]} {
        fail "unknown generator '$generator'"
    }
    if {[llength $arguments] % 2} {
        fail "$generator: options come in -name value pairs, got '$arguments'"
    }
    set given [dict create {*}$defaults($generator)]
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {$key eq $name || ![dict exists $given $name]} {
            fail "$generator: unknown option '$key'"
        }
        dict set given $name $value
    }
    dict for {name value} $given {
        if {$value eq {}} {
            fail "$generator: option -$name is missing"
        }
    }
    return $given
}

proc quasi_diff::check_kit {given} {
    variable kit
    if {[dict get $given kit] ne $kit} {
        fail "kit '[dict get $given kit]' is not supported, only $kit"
    }
}

proc quasi_diff::check_mos {generator given} {
    variable wmin
    variable lmin
    check_kit $given
    set type [dict get $given type]
    if {$type ni {n p}} {
        fail "$generator: unknown device type '$type', expected n or p"
    }
    set w [nm w [dict get $given w]]
    set l [nm l [dict get $given l]]
    if {$w < [nm wmin $wmin]} {
        fail "$generator: w [dict get $given w] um is below the kit's minimum of $wmin um"
    }
    if {$l < [nm lmin $lmin]} {
        fail "$generator: l [dict get $given l] um is below the kit's minimum of $lmin um"
    }
    set fingers [count fingers [dict get $given fingers] 2]
    if {$fingers % 2} {
        fail "$generator: $fingers fingers, expected an even number, because two fingers share each drain"
    }
    set rows [count rows [dict get $given rows] 1]
    set dummies [count dummies [dict get $given dummies] 1]

    # full dummy rows by default only for short channels
    set spares [dict get $given dummyrows]
    if {$spares eq "auto"} {
        set spares [expr {$l < 1000}]
    } elseif {$spares ni {0 1}} {
        fail "$generator: dummyrows must be auto, 0 or 1, got '$spares'"
    }
    return [dict create type $type w $w l $l fingers $fingers rows $rows dummies $dummies dummyrows $spares]
}

# checked parameters of a mirror: lengths in nm, unit counts of IN and each output
proc quasi_diff::mirror_params {arguments} {
    variable maxunits
    set given [options mirror $arguments]
    set checked [check_mos mirror $given]
    set ratios [dict get $given ratios]
    if {[catch {llength $ratios}] || [llength $ratios] < 1} {
        fail "mirror: ratios must be a list of one or more whole numbers, got '$ratios'"
    }
    set ratios [lmap ratio $ratios {count ratio $ratio 1}]
    set units [expr {[dict get $checked fingers] / 2}]
    set counts [list $units]
    foreach ratio $ratios {
        lappend counts [expr {$ratio * $units}]
    }
    set total [tcl::mathop::+ {*}$counts]
    if {2 * $total > $maxunits} {
        fail "mirror: [expr {2 * $total}] fingers exceed the generator's limit of $maxunits"
    }

    # filler units complete the rows, fewer than a row of them; a device of
    # odd unit count stands in the centre column, so such a cell needs an odd
    # column count and a row for each odd device
    set rows [dict get $checked rows]
    set odd [llength [lsearch -all -exact [lmap count $counts {expr {$count % 2}}] 1]]
    set spare {}
    set plain {}
    for {set extra 0} {$extra <= $total + 2 * $rows} {incr extra} {
        if {($total + $extra) % $rows} {
            continue
        }
        set columns [expr {($total + $extra) / $rows}]
        if {$extra && $extra >= $columns} {
            break
        }
        if {$plain eq {}} {
            set plain $extra
        }
        set items [expr {$odd + $extra % 2}]
        if {$items && ($columns % 2 == 0 || $items > $rows)} {
            continue
        }
        set spare $extra
        break
    }
    if {$plain eq {}} {
        fail "mirror: $total units fill $rows rows only with $extra dummy units, a row or more of them"
    }
    if {$spare eq {}} {
        fail "mirror: unit counts {$counts} in $rows rows leave no centre column for the odd counts, which need an odd number of columns and a row each"
    }
    dict set checked ratios $ratios
    dict set checked counts $counts
    dict set checked spare $spare
    return $checked
}

proc quasi_diff::pair_params {arguments} {
    set given [options pair $arguments]
    set checked [check_mos pair $given]
    set pattern [string toupper [dict get $given pattern]]
    if {$pattern ni {ABBA ABAB}} {
        fail "pair: unknown pattern '[dict get $given pattern]', expected ABBA or ABAB"
    }
    set fingers [dict get $checked fingers]
    set units [expr {$fingers / 2}]
    set rows [dict get $checked rows]
    if {$pattern eq "ABAB" && $rows % 2} {
        fail "pair: the ABAB pattern needs an even number of rows, got $rows"
    }
    if {$units % $rows || ($pattern eq "ABBA" && ($units / $rows) % 2)} {
        fail "pair: $fingers fingers per side do not fill $rows rows of the $pattern pattern"
    }
    check_counts pair [list $fingers $fingers]
    dict set checked pattern $pattern
    dict set checked counts [list $units $units]
    return $checked
}

proc quasi_diff::guardring_params {arguments} {
    variable ringmin
    set given [options guardring $arguments]
    check_kit $given
    set type [dict get $given type]
    if {$type ni {ptap ntap}} {
        fail "guardring: unknown type '$type', expected ptap or ntap"
    }
    set box [dict get $given box]
    if {[catch {llength $box} size] || $size != 4} {
        fail "guardring: box must be four numbers x0 y0 x1 y1 in um, got '$box'"
    }
    lassign [lmap value $box {nm box $value}] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "guardring: box '$box' is empty"
    }
    set width [nm width [dict get $given width]]
    if {$width < [nm ringmin $ringmin]} {
        fail "guardring: width [dict get $given width] um is below the ring's minimum of $ringmin um"
    }
    return [dict create type $type box [list $x0 $y0 $x1 $y1] width $width]
}

# a pattern holds every device's units symmetrically about the row centre
# (the array centre for capacitors), so at most one device may have an odd
# count, and it takes the centre
proc quasi_diff::check_counts {generator counts {what "unit counts"} {pattern row} {limit {}} {odd_allowed 1}} {
    variable maxunits
    if {$limit eq {}} {
        set limit $maxunits
    }
    set odd [llength [lsearch -all -exact [lmap count $counts {expr {$count % 2}}] 1]]
    if {$odd > $odd_allowed} {
        set most [lindex {none one two} $odd_allowed]
        fail "$generator: $what {$counts} do not fit a common-centroid $pattern, at most $most may be odd"
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $limit} {
        fail "$generator: $total units exceed the generator's limit of $limit"
    }
}

# a transmission gate: both devices split into the same number of fingers
proc quasi_diff::tgate_params {arguments} {
    variable wmin
    variable lmin
    variable maxunits
    set given [options tgate $arguments]
    check_kit $given
    set fingers [count fingers [dict get $given fingers] 1]
    set checked [dict create fingers $fingers]
    foreach key {wn wp} {
        set width [nm $key [dict get $given $key]]
        if {$width % ($fingers * 5)} {
            fail "tgate: $key [dict get $given $key] um does not split into $fingers fingers on the 5 nm grid"
        }
        set finger [expr {$width / $fingers}]
        if {$finger < [nm wmin $wmin]} {
            fail "tgate: $key [dict get $given $key] um gives fingers of [format %g [expr {$finger / 1000.0}]] um, below the kit's minimum of $wmin um"
        }
        dict set checked $key $width
    }
    set l [nm l [dict get $given l]]
    if {$l < [nm lmin $lmin]} {
        fail "tgate: l [dict get $given l] um is below the kit's minimum of $lmin um"
    }
    if {2 * $fingers > $maxunits} {
        fail "tgate: [expr {2 * $fingers}] devices exceed the generator's limit of $maxunits"
    }
    dict set checked l $l

    # rings 0 leaves out the gate's own rings, for a switch placed inside a
    # larger ring
    set rings [dict get $given rings]
    if {$rings ni {0 1}} {
        fail "tgate: rings must be 0 or 1, got '$rings'"
    }
    dict set checked rings $rings
    return $checked
}

# a ringless gate is signed off inside a ring of its own fixture cell; a
# ringed gate has no fixture
proc quasi_diff::tgate_fixture {arguments} {
    if {[dict get [tgate_params $arguments] rings]} {
        return {}
    }
    return [cellname tgate $arguments]_fixture
}

# a cap_cmim array: unit size in nm, one count of units for each weight group
proc quasi_diff::caparray_params {arguments} {
    variable mimwidth
    variable mimarea
    variable mimdrawn
    variable capmin
    variable maxcaps
    set given [options caparray $arguments]
    check_kit $given
    set w [nm w [dict get $given w]]
    set l [nm l [dict get $given l]]
    foreach key {w l} {
        if {[set $key] < [nm mimwidth $mimwidth]} {
            fail "caparray: $key [dict get $given $key] um is below the kit's minimum MIM width of $mimwidth um"
        }
    }
    set area [expr {$w * $l / 1e6}]
    if {$area < $mimarea - 1e-9} {
        fail "caparray: a unit of [format %g $area] um2 is below the kit's minimum MIM area of $mimarea um2"
    }
    lassign $mimdrawn least most
    foreach key {w l} {
        if {[set $key] < [nm least $least]} {
            fail "caparray: $key [dict get $given $key] um is below the $least um that the kit's magic generator draws"
        }
        if {[set $key] > [nm most $most]} {
            fail "caparray: $key [dict get $given $key] um is above the $most um that the kit's magic generator draws"
        }
    }
    foreach key {w l} {
        if {[set $key] < [nm capmin $capmin]} {
            fail "caparray: $key [dict get $given $key] um is below the generator's smallest unit of $capmin um, the smallest for which cap_ratio holds"
        }
    }

    set weights [dict get $given weights]
    if {[catch {llength $weights}] || [llength $weights] < 1} {
        fail "caparray: weights must be a list of one or more whole numbers, got '$weights'"
    }
    set weights [lmap weight $weights {count weight $weight 1}]
    check_counts caparray $weights weights array $maxcaps 2
    set ring [count ring [dict get $given ring] 0]
    if {$ring > 1} {
        fail "caparray: ring must be 0 or 1, got $ring"
    }

    # the bottom-plate buses run along the south side, so the top plate
    # leaves at one of the other three
    set top [dict get $given top]
    if {$top ni {north east west}} {
        fail "caparray: top must be north, east or west, got '$top'"
    }
    set bottom [dict get $given bottom]
    if {$bottom ni {west east}} {
        fail "caparray: bottom must be west or east, got '$bottom'"
    }
    return [dict create w $w l $l weights $weights ring $ring top $top bottom $bottom]
}

proc quasi_diff::params {generator arguments} {
    switch -- $generator {
        mirror {return [mirror_params $arguments]}
        pair {return [pair_params $arguments]}
        guardring {return [guardring_params $arguments]}
        tgate {return [tgate_params $arguments]}
        caparray {return [caparray_params $arguments]}
        default {fail "unknown generator '$generator'"}
    }
}

# a length in nm written as um with p for the point (or the given mark) and
# m for a minus sign
proc quasi_diff::token {nanometres {point p}} {
    set sign [expr {$nanometres < 0 ? "m" : ""}]
    set size [expr {abs($nanometres)}]
    set whole [expr {$size / 1000}]
    set fraction [string trimright [format %03d [expr {$size % 1000}]] 0]
    if {$fraction eq ""} {
        return $sign$whole
    }
    return ${sign}${whole}${point}$fraction
}

proc quasi_diff::cellname {generator arguments} {
    set checked [params $generator $arguments]
    dict with checked {}
    switch -- $generator {
        mirror {
            return "qd_mirror_${type}_w[token $w]_l[token $l]_f${fingers}_r[join $ratios x]_rows${rows}_d${dummies}_dr${dummyrows}"
        }
        pair {
            return "qd_pair_${type}_w[token $w]_l[token $l]_f${fingers}_[string tolower $pattern]_rows${rows}_d${dummies}_dr${dummyrows}"
        }
        guardring {
            lassign $box x0 y0 x1 y1
            return "qd_ring_${type}_[token $x0]_[token $y0]_[token $x1]_[token $y1]_w[token $width]"
        }
        tgate {
            return "qd_tgate_wn[token $wn]_wp[token $wp]_l[token $l]_f${fingers}[expr {$rings ? "" : "_rings0"}]"
        }
        caparray {
            return "qd_caparray_w[token $w]_l[token $l]_k[join $weights x]_ring${ring}_t[string index $top 0]_b[string index $bottom 0]"
        }
    }
}

proc quasi_diff::ports {generator arguments} {
    set checked [params $generator $arguments]
    switch -- $generator {
        mirror {
            set ports IN
            for {set index 1} {$index <= [llength [dict get $checked ratios]]} {incr index} {
                lappend ports OUT$index
            }
            return [concat $ports RAIL BULK]
        }
        pair {return {INP INN DP DN TAIL BULK}}
        guardring {return RING}
        tgate {return {A B EN ENB VDD VSS}}
        caparray {
            set ports TOP
            for {set index 0} {$index < [llength [dict get $checked weights]]} {incr index} {
                lappend ports BOT$index
            }
            if {[dict get $checked ring]} {
                lappend ports VSS
            }
            return $ports
        }
    }
}

# the units of a mirror or pair as the generator places them, rows listed
# from the bottom: each unit {gate drain source}, or dummy for a filler unit
proc quasi_diff::unit_grid {generator arguments} {
    set checked [params $generator $arguments]
    dict with checked {}
    switch -- $generator {
        mirror {
            set nets [list IN]
            for {set index 1} {$index <= [llength $ratios]} {incr index} {
                lappend nets OUT$index
            }
            set devices $counts
            if {$spare} {
                lappend devices $spare
            }
            set grid {}
            foreach order [centroid_grid $devices $rows [expr {$spare ? [llength $counts] : -1}]] {
                lappend grid [lmap device $order {
                    expr {$device < [llength $nets] ? [list IN [lindex $nets $device] RAIL] : "dummy"}
                }]
            }
            return $grid
        }
        pair {
            set sides {{INP DP TAIL} {INN DN TAIL}}
            set grid {}
            foreach order [pair_rows $pattern [lindex $counts 0] $rows] {
                lappend grid [lmap device $order {lindex $sides $device}]
            }
            return $grid
        }
    }
    fail "$generator: no unit grid, only mirrors and pairs have one"
}

# units of a mirror, rows listed from the bottom, each cell a device index.
# Every cell faces a cell of its own device through the array centre, so each
# device's centroid is the centre, except for devices of odd unit count: one
# unit of each stands in the centre column, the input (device 0) in the middle
# row and the others one row apart around it, fewest units nearest, the filler
# device last. The input's other units take the cells nearest the centre, and
# the rest are spread over the lower half in reading order, the next pair of
# cells going to the device furthest behind its even share, the larger count
# and then the lower index first on a tie.
proc quasi_diff::centroid_grid {counts rows {filler -1}} {
    set total [tcl::mathop::+ {*}$counts]
    set columns [expr {$total / $rows}]
    if {$columns * $rows != $total} {
        fail "$total units do not fill $rows rows of equal length"
    }
    set cells [expr {$rows * $columns}]
    set grid [lrepeat $cells {}]
    set left [lmap count $counts {expr {$count / 2}}]

    # odd units, stacked in the centre column
    set odd {}
    foreach count $counts device [lsearch -all $counts *] {
        if {$count % 2 && $device != 0 && $device != $filler} {
            lappend odd [list $device $count]
        }
    }
    set odd [lmap entry [lsort -integer -index 1 [lsort -integer -index 0 $odd]] {lindex $entry 0}]
    if {[lindex $counts 0] % 2} {
        set odd [linsert $odd 0 0]
    }
    if {$filler >= 0 && [lindex $counts $filler] % 2} {
        lappend odd $filler
    }
    if {[llength $odd]} {
        if {$columns % 2 == 0} {
            fail "units {$counts} in $rows rows give $columns columns, and odd unit counts need a centre column"
        }
        if {[llength $odd] > $rows} {
            fail "units {$counts} have [llength $odd] odd counts for a centre column of $rows rows"
        }

        # rows alternate facing, and the channel above an odd row holds the
        # shared gate rail, which is narrower than a drain channel, so the
        # first neighbour of the middle row goes across it
        set centre [expr {($columns - 1) / 2}]
        if {$rows % 2} {
            set middle [expr {($rows - 1) / 2}]
            set near [expr {$middle % 2 ? 1 : -1}]
            set slots [list $middle]
            for {set step 1} {[llength $slots] < [llength $odd]} {incr step} {
                lappend slots [expr {$middle + $near * $step}] [expr {$middle - $near * $step}]
            }
        } else {
            set middle [expr {$rows / 2}]
            set slots {}
            for {set step 0} {[llength $slots] < [llength $odd]} {incr step} {
                lappend slots [expr {$middle + $step}] [expr {$middle - 1 - $step}]
            }
        }
        foreach device $odd row $slots {
            lset grid [expr {$row * $columns + $centre}] $device
        }
    }

    # free cells of the lower half, each standing for itself and its partner
    set free {}
    for {set cell 0} {$cell < $cells / 2} {incr cell} {
        if {[lindex $grid $cell] eq {} && [lindex $grid [expr {$cells - 1 - $cell}]] eq {}} {
            lappend free $cell
        }
    }

    # the input nearest the centre, in the centre column first
    set cx [expr {($columns - 1) / 2.0}]
    set cy [expr {($rows - 1) / 2.0}]
    set inner [lsort -real -index 1 [lsort -real -index 2 [lmap cell $free {
        list $cell [expr {abs($cell % $columns - $cx)}] [expr {abs($cell / $columns - $cy)}]
    }]]]
    set taken {}
    foreach entry [lrange $inner 0 [expr {[lindex $left 0] - 1}]] {
        set cell [lindex $entry 0]
        lset grid $cell 0
        lset grid [expr {$cells - 1 - $cell}] 0
        lappend taken $cell
    }
    lset left 0 0
    set free [lmap cell $free {expr {$cell in $taken ? [continue] : $cell}}]

    set total [tcl::mathop::+ {*}$left]
    set placed [lrepeat [llength $counts] 0]
    foreach cell $free slot [lsearch -all $free *] {
        set best -1
        set lag 0
        foreach want $left have $placed device [lsearch -all $left *] {
            if {$have >= $want} {
                continue
            }
            set behind [expr {double($slot + 1) * $want / $total - $have}]
            if {$best < 0 || $behind > $lag + 1e-9
                    || ($behind > $lag - 1e-9 && $want > [lindex $left $best])} {
                set best $device
                set lag $behind
            }
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lset grid $cell $best
        lset grid [expr {$cells - 1 - $cell}] $best
    }

    return [fold $grid $columns]
}

# a flat list of cells cut into rows of the given length
proc quasi_diff::fold {cells columns} {
    set rows {}
    for {set start 0} {$start < [llength $cells]} {incr start $columns} {
        lappend rows [lrange $cells $start [expr {$start + $columns - 1}]]
    }
    return $rows
}

# rows of the pair, A is 0 and B is 1, listed from the bottom: ABBA repeats
# one row, ABAB alternates AB and BA rows
proc quasi_diff::pair_rows {pattern fingers rows} {
    set each [expr {$fingers / $rows}]
    switch -- $pattern {
        ABBA {
            return [lrepeat $rows [concat {*}[lrepeat [expr {$each / 2}] {0 1 1 0}]]]
        }
        ABAB {
            set result {}
            for {set index 0} {$index < $rows} {incr index} {
                set unit [expr {$index % 2 ? {1 0} : {0 1}}]
                lappend result [concat {*}[lrepeat $each $unit]]
            }
            return $result
        }
    }
    fail "pair: unknown pattern '$pattern'"
}

# the active rows with dummies at both ends, between a dummy row below and
# one above
proc quasi_diff::array_rows {rows dummies} {
    if {[llength $rows] == 0} {
        fail "an array needs at least one row"
    }
    set columns [expr {[llength [lindex $rows 0]] + 2 * $dummies}]
    set ends [lrepeat $dummies dummy]
    set padded {}
    foreach row $rows {
        if {[llength $row] + 2 * $dummies != $columns} {
            fail "rows of unequal length"
        }
        lappend padded [concat $ends $row $ends]
    }
    set spare [lrepeat $columns dummy]
    return [concat [list $spare] $padded [list $spare]]
}

# mean position of each device over rows of indices, as {x y} in slots
proc quasi_diff::centroids {rows} {
    set sums [dict create]
    set y 0
    foreach row $rows {
        set x 0
        foreach device $row {
            dict lappend sums $device [list $x $y]
            incr x
        }
        incr y
    }
    set result [dict create]
    foreach device [lsort -integer [dict keys $sums]] {
        set points [dict get $sums $device]
        set sx 0.0
        set sy 0.0
        foreach point $points {
            lassign $point px py
            set sx [expr {$sx + $px}]
            set sy [expr {$sy + $py}]
        }
        dict set result $device [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
    }
    return $result
}


# shape of a common-centroid capacitor array: columns and rows of the active
# units with the fewest spare cells. One odd group takes the centre cell, so
# an odd total needs odd columns and rows; two odd groups share the innermost
# pair of cells.
# Spares come in pairs at the edge. Shapes longer than twice their width are
# not used.
proc quasi_diff::cap_shape {weights} {
    set total [tcl::mathop::+ {*}$weights]
    set odd [llength [lsearch -all -exact [lmap weight $weights {expr {$weight % 2}}] 1]]
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        set columns [expr {($total + $rows - 1) / $rows}]
        for {} {$columns <= 2 * $rows && $columns * $rows <= 3 * $total + 6} {incr columns} {
            if {2 * $columns < $rows} {
                continue
            }
            set spare [expr {$columns * $rows - $total}]
            if {$odd > 2 || $spare % 2} {
                continue
            }
            set score [list $spare [expr {abs($columns - $rows)}] [expr {-$columns}]]
            if {$best eq {} || [compare_scores $score [lindex $best 0]] < 0} {
                set best [list $score $columns $rows]
            }
        }
    }
    if {$best eq {}} {
        fail "caparray: no array shape holds weights {$weights}"
    }
    return [lrange $best 1 2]
}

proc quasi_diff::compare_scores {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# active cells of a capacitor array, rows listed from the bottom, each cell
# a group index or the word spare. Every cell faces a cell of its own item
# through the array centre. Spares take the cells furthest out; the groups
# share the rest from the centre outwards, the next pair of cells going to
# the group furthest behind its even share, the larger weight first on a tie.
proc quasi_diff::cap_grid {weights} {
    lassign [cap_shape $weights] columns rows
    set cells [expr {$columns * $rows}]
    set spare [expr {$cells - [tcl::mathop::+ {*}$weights]}]

    set items {}
    set index 0
    foreach weight $weights {
        lappend items [list $index $weight]
        incr index
    }
    set items [lsort -integer -decreasing -index 1 $items]
    set grid [lrepeat $cells {}]

    # the odd item takes the centre
    set counts [dict create]
    foreach item $items {
        dict set counts [lindex $item 0] [lindex $item 1]
    }
    dict set counts spare $spare
    if {$cells % 2} {
        set centre [expr {$cells / 2}]
        dict for {item count} $counts {
            if {$count % 2} {
                lset grid $centre $item
                dict incr counts $item -1
            }
        }
    }

    # one cell of each pair, nearest the centre first
    set half {}
    set cx [expr {($columns - 1) / 2.0}]
    set cy [expr {($rows - 1) / 2.0}]
    for {set cell 0} {$cell < $cells / 2} {incr cell} {
        set x [expr {$cell % $columns}]
        set y [expr {$cell / $columns}]
        lappend half [list $cell [expr {($x - $cx) ** 2 + ($y - $cy) ** 2}]]
    }
    set half [lmap entry [lsort -real -index 1 $half] {lindex $entry 0}]

    set pairs [expr {[dict get $counts spare] / 2}]
    set outer [lrange $half end-[expr {$pairs - 1}] end]
    set half [lrange $half 0 end-$pairs]
    foreach cell $outer {
        lset grid $cell spare
        lset grid [expr {$cells - 1 - $cell}] spare
    }

    # two odd items split the innermost pair, so each centroid misses the
    # centre by that cell's distance over its count
    set odd {}
    foreach item $items {
        if {[dict get $counts [lindex $item 0]] % 2} {
            lappend odd [lindex $item 0]
        }
    }
    if {[llength $odd] == 2} {
        set cell [lindex $half 0]
        set half [lrange $half 1 end]
        lset grid $cell [lindex $odd 0]
        lset grid [expr {$cells - 1 - $cell}] [lindex $odd 1]
        foreach item $odd {
            dict incr counts $item -1
        }
    }

    set order [lmap item $items {lindex $item 0}]
    set want [lmap group $order {expr {[dict get $counts $group] / 2}}]
    set placed [lrepeat [llength $order] 0]
    set slots [llength $half]
    foreach cell $half slot [lsearch -all $half *] {
        set best -1
        set lag 0
        foreach group $order need $want have $placed position [lsearch -all $order *] {
            if {$have >= $need} {
                continue
            }
            set behind [expr {double($slot + 1) * $need / $slots - $have}]
            if {$best < 0 || $behind > $lag + 1e-9} {
                set best $position
                set lag $behind
            }
        }
        set group [lindex $order $best]
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lset grid $cell $group
        lset grid [expr {$cells - 1 - $cell}] $group
    }

    set result [fold $grid $columns]
    check_spares $result
    return $result
}

# a spare is tied through the spares below it, or above it in the upper
# half, to the dummy ring, so none may stand behind an active unit
proc quasi_diff::check_spares {grid} {
    set rows [llength $grid]
    set middle [expr {($rows - 1) / 2.0}]
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < [llength [lindex $grid $y]]} {incr x} {
            if {[lindex $grid $y $x] ne "spare"} {
                continue
            }
            set way [expr {$y < $middle ? -1 : 1}]
            for {set next [expr {$y + $way}]} {$next >= 0 && $next < $rows} {incr next $way} {
                if {[lindex $grid $next $x] ne "spare"} {
                    fail "caparray: the spare unit at column $x, row $y has no way out to the dummy ring"
                }
            }
        }
    }
}

# the active cells inside a ring of dummy units, `ring` units deep
proc quasi_diff::cap_rows {active ring} {
    set columns [expr {[llength [lindex $active 0]] + 2 * $ring}]
    set ends [lrepeat $ring dummy]
    set full [lrepeat $columns dummy]
    set rows [lrepeat $ring $full]
    foreach row $active {
        lappend rows [concat $ends $row $ends]
    }
    return [concat $rows [lrepeat $ring $full]]
}

# each column of the left half sorted so that every group stands in one run,
# which its bottom-plate track then serves; the facing column on the right
# takes the same order reversed, so the grid stays point-symmetric. Spares
# keep their place at the column ends, and so does the innermost pair that
# two odd groups share
proc quasi_diff::cap_columns {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    for {set column 0} {$column < $columns - 1 - $column} {incr column} {
        set mirror [expr {$columns - 1 - $column}]
        set cells {}
        for {set row 0} {$row < $rows} {incr row} {
            set own [lindex $grid $row $column]
            set facing [lindex $grid [expr {$rows - 1 - $row}] $mirror]
            lappend cells [list $own $facing]
        }
        set low 0
        while {$low < $rows && [lindex $cells $low 0] eq "spare"} {
            incr low
        }
        set high [expr {$rows - 1}]
        while {$high >= $low && [lindex $cells $high 0] eq "spare"} {
            incr high -1
        }
        set split {}
        for {set row $low} {$row <= $high} {incr row} {
            lassign [lindex $cells $row] own facing
            if {$own ne $facing} {
                set split $row
            }
        }
        set middle [lrange $cells $low $high]
        if {$split ne {}} {
            set middle [lreplace $middle [expr {$split - $low}] [expr {$split - $low}]]
        }
        set middle [lsort -integer -index 0 $middle]
        if {$split ne {}} {
            set middle [linsert $middle [expr {$split - $low}] [lindex $cells $split]]
        }
        set cells [lreplace $cells $low $high {*}$middle]
        for {set row 0} {$row < $rows} {incr row} {
            lassign [lindex $cells $row] own facing
            lset grid $row $column $own
            lset grid [expr {$rows - 1 - $row}] $mirror $facing
        }
    }
    return $grid
}
