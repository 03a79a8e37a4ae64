package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib params.tcl]

proc rejects {generator arguments} {
    if {![catch {quasi_diff::params $generator $arguments} message]} {
        return "accepted"
    }
    return $message
}

proc centres {rows} {
    lsort -unique [dict values [quasi_diff::centroids $rows]]
}

test fingers-even {two fingers share each drain, so an odd finger count fails} -body {
    list [rejects mirror {-type n -w 1 -l 1 -fingers 3 -ratios {1 2}}] \
        [rejects mirror {-type n -w 1 -l 1 -fingers 2 -ratios {1 2} -rows 4}] \
        [rejects pair {-type n -w 1 -l 1 -fingers 5}] \
        [rejects pair {-type n -w 1 -l 1 -fingers 4}]
} -result [list \
    "mirror: 3 fingers, expected an even number, because two fingers share each drain" accepted \
    "pair: 5 fingers, expected an even number, because two fingers share each drain" accepted]

test centroid-pair {both pair patterns put A and B on one centre} -body {
    set spread {}
    foreach {pattern rows units} {ABBA 1 2 ABBA 1 4 ABBA 2 4 ABBA 4 8 ABAB 2 2 ABAB 2 6 ABAB 4 4 ABAB 6 12} {
        lappend spread [llength [centres [quasi_diff::pair_rows $pattern $units $rows]]]
    }
    set spread
} -result {1 1 1 1 1 1 1 1}

test centroid-pair-rows {ABAB puts each device in every row, ABBA repeats its row} -body {
    list [quasi_diff::pair_rows ABAB 4 2] [quasi_diff::pair_rows ABAB 4 4] [quasi_diff::pair_rows ABBA 4 2]
} -result {{{0 1 0 1} {1 0 1 0}} {{0 1} {1 0} {0 1} {1 0}} {{0 1 1 0} {0 1 1 0}}}

test pair-odd-fingers {a finger count that does not fill the pattern's rows fails} -body {
    list [rejects pair {-type n -w 1 -l 1 -fingers 2 -pattern ABBA}] \
        [rejects pair {-type n -w 1 -l 1 -fingers 4 -pattern ABBA}] \
        [rejects pair {-type n -w 1 -l 1 -fingers 4 -pattern ABBA -rows 2}] \
        [rejects pair {-type n -w 1 -l 1 -fingers 8 -pattern ABBA -rows 2}] \
        [rejects pair {-type n -w 1 -l 1 -fingers 4 -pattern ABAB -rows 4}] \
        [rejects pair {-type n -w 1 -l 1 -fingers 8 -pattern ABAB -rows 4}]
} -result [list \
    "pair: 2 fingers per side do not fill 1 rows of the ABBA pattern" accepted \
    "pair: 4 fingers per side do not fill 2 rows of the ABBA pattern" accepted \
    "pair: 4 fingers per side do not fill 4 rows of the ABAB pattern" accepted]

test pair-abab-rows {ABAB needs an even number of rows} -body {
    list [rejects pair {-type n -w 1 -l 1 -fingers 4 -pattern ABAB}] \
        [rejects pair {-type n -w 1 -l 1 -fingers 4 -pattern ABAB -rows 2}]
} -result {{pair: the ABAB pattern needs an even number of rows, got 1} accepted}

# two-dimensional patterns, with the filler units as the last device, as the
# generator draws them

proc mirror_grid {fingers ratios rows} {
    set checked [quasi_diff::params mirror [list -type n -w 1 -l 1 -fingers $fingers -ratios $ratios -rows $rows]]
    set devices [dict get $checked counts]
    set filler -1
    if {[dict get $checked spare]} {
        set filler [llength $devices]
        lappend devices [dict get $checked spare]
    }
    quasi_diff::centroid_grid $devices $rows $filler
}

# where each device's units stand: {column row} of every unit
proc places {grid device} {
    set found {}
    foreach row $grid y [lsearch -all $grid *] {
        foreach cell $row x [lsearch -all $row *] {
            if {$cell == $device} {
                lappend found [list $x $y]
            }
        }
    }
    return $found
}

test grid-centres {even devices sit on the array centre, odd ones in the centre column, the input in the middle} -body {
    set result {}
    set built 0
    foreach {fingers ratios} {4 {1 2} 2 {2 4} 2 {1 2 4 8 8} 4 {8 4 2 1 1} 4 {1 3} 4 {3 1} 2 {2 4 6} 2 {9 22 1} 2 {1 34}} {
        foreach rows {1 2 3 4 5 6 8 11 12} {
            if {[catch {mirror_grid $fingers $ratios $rows} grid]} {
                continue
            }
            incr built
            set columns [llength [lindex $grid 0]]
            set cx [expr {($columns - 1) / 2.0}]
            set cy [expr {($rows - 1) / 2.0}]
            set counts [lmap device [lsort -integer -unique [concat {*}$grid]] {llength [places $grid $device]}]
            dict for {device point} [quasi_diff::centroids $grid] {
                lassign $point x y
                set odd [expr {[lindex $counts $device] % 2}]
                if {$x != $cx || (!$odd && $y != $cy) || ($device == 0 && abs($y - $cy) > 0.5)} {
                    lappend result "$fingers {$ratios} $rows: device $device at $point"
                }
            }
        }
    }
    list $built $result
} -result {44 {}}

test grid-odd-stack {odd units stack in the centre column one row apart, fewest units nearest the input} -body {
    set bias [mirror_grid 2 {9 22 1} 11]
    set turned [mirror_grid 2 {1 22 9} 11]
    set column {}
    foreach grid [list $bias $turned] {
        lappend column [lmap row [lrange $grid 3 7] {lindex $row 1}]
    }
    set column
} -result {{2 1 0 3 2} {2 3 0 1 2}}

test grid-odd-near {the first neighbour of the middle row stands across the gate channel} -body {
    list [lmap row [lrange [mirror_grid 2 {9 22 1} 11] 4 6] {lindex $row 1}] \
        [lmap row [lrange [mirror_grid 2 {9 22 1} 5] 1 3] {lindex $row 3}]
} -result {{1 0 3} {3 0 1}}

test grid-odd-even-rows {with an even row count the input takes the upper middle row} -body {
    lmap row [lrange [mirror_grid 2 {1 2 4 8 8} 8] 3 4] {lindex $row 1}
} -result {1 0}

test grid-input-inner {an input of even unit count takes the cells nearest the centre} -body {
    list [mirror_grid 4 {1 2} 4] [mirror_grid 4 1 1]
} -result {{{2 1} {0 2} {2 0} {1 2}} {{1 0 0 1}}}

test grid-shape {rows of equal length holding every unit once} -body {
    set grid [mirror_grid 4 {1 2 4 8 8} 6]
    set flat [concat {*}$grid]
    list [llength $grid] [lsort -unique [lmap row $grid {llength $row}]] \
        [lmap device {0 1 2 3 4 5} {llength [lsearch -all $flat $device]}]
} -result {6 8 {2 2 4 8 16 16}}

test grid-fill {filler units fill rows that the units alone cannot, fewer than a row of them} -body {
    set divider [quasi_diff::params mirror {-w 1 -l 1 -fingers 2 -ratios {1 34} -rows 8}]
    set bias [quasi_diff::params mirror {-w 1 -l 1 -fingers 2 -ratios {9 22 1} -rows 11}]
    set odd [quasi_diff::params mirror {-w 1 -l 1 -fingers 2 -ratios {9 22 1} -rows 5}]
    set trim [quasi_diff::params mirror {-w 1 -l 1 -fingers 2 -ratios {1 2 4 8 8} -rows 5}]
    set grid [mirror_grid 2 {1 34} 8]
    list [dict get $divider spare] [dict get $bias spare] [dict get $odd spare] [dict get $trim spare] \
        [llength [lsearch -all [concat {*}$grid] 3]] \
        [rejects mirror {-w 1 -l 1 -fingers 2 -ratios {1 2 4 8 8} -rows 7}]
} -result [list 4 0 2 1 4 "mirror: 24 units fill 7 rows only with 4 dummy units, a row or more of them"]

test grid-filler-last {an odd filler count stands in the centre column beyond the odd devices} -body {
    lmap row [lrange [mirror_grid 2 {1 2 4 8 8} 5] 1 3] {lindex $row 2}
} -result {1 0 6}

test grid-point-symmetry {each unit of an even device faces one of its own through the array centre} -body {
    set grid [mirror_grid 4 {1 2 4 8 8} 4]
    set turned [lreverse [lmap row $grid {lreverse $row}]]
    set odd [mirror_grid 2 {9 22 1} 11]
    set other [lreverse [lmap row $odd {lreverse $row}]]
    set faced 1
    foreach row $odd back $other {
        foreach cell $row partner $back {
            if {$cell != $partner && $cell ni {0 1 3}} {
                set faced 0
            }
        }
    }
    list [expr {$grid eq $turned}] $faced
} -result {1 1}

test grid-unequal-orders {unequal ratios in both orders give one centre in both axes} -body {
    list [centres [mirror_grid 4 {1 3} 2]] [centres [mirror_grid 4 {3 1} 2]] \
        [centres [mirror_grid 4 {1 2 4} 2]] [centres [mirror_grid 4 {4 2 1} 2]]
} -result {{{2.0 0.5}} {{2.0 0.5}} {{3.5 0.5}} {{3.5 0.5}}}

test grid-unequal-mirrored {swapping two outputs of unequal counts swaps their places} -body {
    set forward [concat {*}[mirror_grid 8 {1 3} 4]]
    set backward [concat {*}[mirror_grid 8 {3 1} 4]]
    set swapped [lmap device $backward {expr {$device == 1 ? 2 : ($device == 2 ? 1 : $device)}}]
    expr {$forward eq $swapped}
} -result 1

test grid-rows-refused {row counts that leave no centre column or need a row of fillers are refused} -body {
    list [rejects mirror {-w 1 -l 1 -fingers 2 -ratios {9 22 1} -rows 11}] \
        [rejects mirror {-w 1 -l 1 -fingers 2 -ratios {9 22 1} -rows 2}] \
        [rejects mirror {-w 1 -l 1 -fingers 2 -ratios {9 22 1} -rows 16}] \
        [rejects mirror {-w 1 -l 1 -fingers 2 -ratios {1 2 4 8 8} -rows 8}] \
        [rejects mirror {-w 1 -l 1 -fingers 2 -ratios {1 2 4 8 8} -rows 12}] \
        [rejects mirror {-w 1 -l 1 -fingers 2 -ratios {1 2} -rows 1}]
} -result [list accepted \
    "mirror: unit counts {1 9 22 1} in 2 rows leave no centre column for the odd counts, which need an odd number of columns and a row each" \
    "mirror: 33 units fill 16 rows only with 15 dummy units, a row or more of them" accepted \
    "mirror: unit counts {1 1 2 4 8 8} in 12 rows leave no centre column for the odd counts, which need an odd number of columns and a row each" \
    "mirror: unit counts {1 1 2} in 1 rows leave no centre column for the odd counts, which need an odd number of columns and a row each"]

test grid-rows-limits {no row fails; one unit count in odd columns passes, and a row of fillers fails} -body {
    lmap rows {0 1 2 3 4 5} {rejects mirror [list -w 1 -l 1 -fingers 2 -ratios {2 4} -rows $rows]}
} -result [list "rows must be at least 1, got 0" accepted accepted accepted \
    "mirror: unit counts {1 2 4} in 4 rows leave no centre column for the odd counts, which need an odd number of columns and a row each" \
    "mirror: 7 units fill 5 rows only with 3 dummy units, a row or more of them"]

test grid-centre-refused {the pattern itself refuses an even column count for odd counts and too short a centre column} -body {
    list [catch {quasi_diff::centroid_grid {1 1 2} 1} message] $message \
        [catch {quasi_diff::centroid_grid {1 1 1} 1} message] $message
} -result [list 1 "units {1 1 2} in 1 rows give 4 columns, and odd unit counts need a centre column" \
    1 "units {1 1 1} have 3 odd counts for a centre column of 1 rows"]

test grid-rows-garbled {garbled or missing row counts fail} -body {
    list [rejects mirror {-w 1 -l 1 -ratios 2 -rows x}] [rejects mirror {-w 1 -l 1 -ratios 2 -rows 1.5}] \
        [rejects mirror {-w 1 -l 1 -ratios 2 -rows {}}] [rejects pair {-w 1 -l 1 -rows -2}] \
        [catch {quasi_diff::centroid_grid {2 2} 3} message] $message
} -result [list "rows must be a whole number, got 'x'" "rows must be a whole number, got '1.5'" \
    "mirror: option -rows is missing" "rows must be at least 1, got -2" \
    1 "4 units do not fill 3 rows of equal length"]

test dummy-rows {full dummy rows follow the length unless given, and only 0 or 1 is taken} -body {
    list [dict get [quasi_diff::params mirror {-w 1 -l 0.995 -ratios 1 -rows 2}] dummyrows] \
        [dict get [quasi_diff::params mirror {-w 1 -l 1 -ratios 1 -rows 2}] dummyrows] \
        [dict get [quasi_diff::params pair {-w 1 -l 0.13 -dummyrows 0}] dummyrows] \
        [dict get [quasi_diff::params pair {-w 1 -l 10 -dummyrows 1}] dummyrows] \
        [rejects pair {-w 1 -l 10 -dummyrows 2}] [rejects mirror {-w 1 -l 10 -ratios 1 -dummyrows yes}]
} -result [list 1 0 0 1 "pair: dummyrows must be auto, 0 or 1, got '2'" \
    "mirror: dummyrows must be auto, 0 or 1, got 'yes'"]

test name-rows {the row count and the dummy rows are part of every mirror and pair name} -body {
    list [quasi_diff::cellname mirror {-w 1 -l 10 -fingers 2 -ratios {1 2 4 8 8} -rows 8}] \
        [quasi_diff::cellname pair {-w 2 -l 10 -fingers 8 -pattern ABAB -rows 4 -dummyrows 1}]
} -result {qd_mirror_n_w1_l10_f2_r1x2x4x8x8_rows8_d1_dr0 qd_pair_n_w2_l10_f8_abab_rows4_d1_dr1}

test dummies-row-ends {dummies stand at both ends of every active row and fill the outer rows} -body {
    set all [quasi_diff::array_rows [list {a b b a} {b a a b}] 2]
    list [llength $all] \
        [lmap row $all {list [lrange $row 0 1] [lrange $row end-1 end]}] \
        [lsort -unique [concat [lindex $all 0] [lindex $all end]]] \
        [lrange [lindex $all 1] 2 end-2]
} -result {4 {{{dummy dummy} {dummy dummy}} {{dummy dummy} {dummy dummy}} {{dummy dummy} {dummy dummy}} {{dummy dummy} {dummy dummy}}} dummy {a b b a}}

test dummies-unequal-rows {rows of unequal length are refused} -body {
    rejects_rows [list {a b} {a b a}]
} -setup {
    proc rejects_rows {rows} {
        catch {quasi_diff::array_rows $rows 1} message
        return $message
    }
} -result {rows of unequal length}

# cell names

test name-equal {equal parameters written differently give one name} -body {
    list [quasi_diff::cellname mirror {-type n -w 0.15 -l 0.13 -fingers 2 -ratios {1 2} -rows 4}] \
        [quasi_diff::cellname mirror {-ratios {1 2} -l 0.130 -w 1.5e-1 -fingers 02 -type n -rows 04 -dummies 1}]
} -result {qd_mirror_n_w0p15_l0p13_f2_r1x2_rows4_d1_dr1 qd_mirror_n_w0p15_l0p13_f2_r1x2_rows4_d1_dr1}

test name-distinct {different parameters never share a name} -body {
    set seen [dict create]
    set clashes {}
    foreach type {n p} {
        foreach w {0.15 1.5 15 1.05 10.5} {
            foreach l {0.13 1.3 13} {
                foreach ratios {{1 12} {11 2} {1 1 2} {11 12} {1 2}} {
                    foreach fingers {4 12} {
                        set options [list -type $type -w $w -l $l -fingers $fingers -ratios $ratios]
                        set name [quasi_diff::cellname mirror $options]
                        if {[dict exists $seen $name]} {
                            lappend clashes $name
                        }
                        dict set seen $name $options
                    }
                }
            }
        }
    }
    foreach {pattern rows} {ABBA 1 ABAB 2} {
        foreach fingers {4 8} {
            set name [quasi_diff::cellname pair [list -w 2 -l 10 -fingers $fingers -pattern $pattern -rows $rows]]
            if {[dict exists $seen $name]} {
                lappend clashes $name
            }
            dict set seen $name pair
        }
    }
    foreach box {{0 0 1 10} {0 0 11 0.5} {-1 0 1 1} {1 0 2 1.5} {0 0 1 1}} {
        foreach width {0.3 3} {
            set name [quasi_diff::cellname guardring [list -box $box -width $width]]
            if {[dict exists $seen $name]} {
                lappend clashes $name
            }
            dict set seen $name ring
        }
    }
    list [dict size $seen] $clashes
} -result {314 {}}

test name-token {lengths are written in um with p for the point and m for minus} -body {
    lmap value {0 5 150 1000 10500 -1000 -150} {quasi_diff::token $value}
} -result {0 0p005 0p15 1 10p5 m1 m0p15}

# parameter limits

test limit-width {a width one grid step under the kit's minimum fails, the minimum passes} -body {
    list [rejects mirror {-w 0.145 -l 1 -fingers 2 -ratios 1 -rows 2}] [rejects mirror {-w 0.15 -l 1 -fingers 2 -ratios 1 -rows 2}]
} -result {{mirror: w 0.145 um is below the kit's minimum of 0.15 um} accepted}

test limit-length {a length one grid step under the kit's minimum fails, the minimum passes} -body {
    list [rejects pair {-w 1 -l 0.125 -fingers 4}] [rejects pair {-w 1 -l 0.13 -fingers 4}]
} -result {{pair: l 0.125 um is below the kit's minimum of 0.13 um} accepted}

test limit-ring {a ring one grid step narrower than its minimum fails, the minimum passes} -body {
    list [rejects guardring {-box {0 0 1 1} -width 0.295}] [rejects guardring {-box {0 0 1 1} -width 0.3}]
} -result {{guardring: width 0.295 um is below the ring's minimum of 0.3 um} accepted}

test limit-fingers {a finger count below two fails, two passes} -body {
    list [rejects mirror {-w 1 -l 1 -fingers 1 -ratios 2}] [rejects mirror {-w 1 -l 1 -fingers 2 -ratios 2}]
} -result {{fingers must be at least 2, got 1} accepted}

test limit-dummies {a dummy count below one fails, one passes} -body {
    list [rejects pair {-w 1 -l 1 -dummies 0}] [rejects pair {-w 1 -l 1 -dummies 1}]
} -result {{dummies must be at least 1, got 0} accepted}

test limit-units {the generator's unit limit passes and one more fails} -body {
    list [rejects mirror {-w 1 -l 1 -fingers 2 -ratios 199 -rows 2}] [rejects mirror {-w 1 -l 1 -fingers 2 -ratios {100 100}}]
} -result {accepted {mirror: 402 fingers exceed the generator's limit of 400}}

test limit-kit {a kit other than ihp-sg13g2 stops every generator} -body {
    list [rejects mirror {-w 1 -l 1 -ratios 1 -kit nokit}] [rejects pair {-w 1 -l 1 -kit nokit}] \
        [rejects guardring {-box {0 0 1 1} -width 1 -kit nokit}]
} -result [lrepeat 3 {kit 'nokit' is not supported, only ihp-sg13g2}]

test garbled-type {an unknown device or ring type fails} -body {
    list [rejects mirror {-type x -w 1 -l 1 -ratios 1}] [rejects guardring {-type nwell -box {0 0 1 1} -width 1}]
} -result {{mirror: unknown device type 'x', expected n or p} {guardring: unknown type 'nwell', expected ptap or ntap}}

test garbled-pattern {an unknown pair pattern fails} -body {
    rejects pair {-w 1 -l 1 -pattern AABB}
} -result {pair: unknown pattern 'AABB', expected ABBA or ABAB}

test missing-option {a missing width or ratio list fails} -body {
    list [rejects mirror {-l 1 -ratios 1}] [rejects mirror {-w 1 -l 1}] [rejects guardring {-width 1}]
} -result {{mirror: option -w is missing} {mirror: option -ratios is missing} {guardring: option -box is missing}}

test garbled-values {garbled values fail} -body {
    list [rejects mirror {-w abc -l 1 -ratios 1}] [rejects mirror {-w 1 -l 1 -ratios {1 x}}] \
        [rejects mirror {-w 0.1501 -l 1 -ratios 1}] [rejects pair {-w 1 -l 1 -fingers 2.5}] \
        [rejects guardring {-box {0 0 1} -width 1}] [rejects guardring {-box {1 1 0 0} -width 1}]
} -result [list \
    "w must be a number in um, got 'abc'" \
    "ratio must be a whole number, got 'x'" \
    "w 0.1501 um is off the kit's 0.005 um grid" \
    "fingers must be a whole number, got '2.5'" \
    "guardring: box must be four numbers x0 y0 x1 y1 in um, got '0 0 1'" \
    "guardring: box '1 1 0 0' is empty"]

test garbled-options {unknown options, a lone option and an unknown generator fail} -body {
    list [rejects mirror {-w 1 -l 1 -ratios 1 -size 3}] [rejects mirror {-w 1 -l 1 -ratios}] \
        [rejects cascode {-w 1}] [rejects mirror {w 1 -l 1 -ratios 1}]
} -result [list \
    "mirror: unknown option '-size'" \
    "mirror: options come in -name value pairs, got '-w 1 -l 1 -ratios'" \
    "unknown generator 'cascode'" \
    "mirror: unknown option 'w'"]

# transmission gate

test tgate-name {a transmission gate is named by both widths, the length and the finger count} -body {
    list [quasi_diff::cellname tgate {-wn 4 -wp 8 -l 0.13 -fingers 2}] \
        [quasi_diff::cellname tgate {-fingers 01 -l 0.130 -wp 8.0 -wn 4}] \
        [quasi_diff::ports tgate {-wn 4 -wp 8 -l 0.13}]
} -result {qd_tgate_wn4_wp8_l0p13_f2 qd_tgate_wn4_wp8_l0p13_f1 {A B EN ENB VDD VSS}}

test tgate-checked {widths and length come back in nm} -body {
    quasi_diff::params tgate {-wn 8 -wp 16 -l 0.13 -fingers 4}
} -result {fingers 4 wn 8000 wp 16000 l 130 rings 1}

test tgate-rings-name {only a gate without rings gains a suffix, and only it has a fixture} -body {
    set ringed {-wn 4 -wp 8 -l 0.13 -fingers 2}
    set bare {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}
    list [quasi_diff::cellname tgate $ringed] [quasi_diff::cellname tgate [concat $ringed -rings 1]] \
        [quasi_diff::cellname tgate $bare] [quasi_diff::tgate_fixture $ringed] \
        [quasi_diff::tgate_fixture $bare] [quasi_diff::ports tgate $bare]
} -result {qd_tgate_wn4_wp8_l0p13_f2 qd_tgate_wn4_wp8_l0p13_f2 qd_tgate_wn4_wp8_l0p13_f2_rings0 {} qd_tgate_wn4_wp8_l0p13_f2_rings0_fixture {A B EN ENB VDD VSS}}

test tgate-rings-limits {rings past 0 and 1 fail, garbled or empty values fail} -body {
    lmap value {-1 2 01 yes 0.5 {}} {rejects tgate [list -wn 4 -wp 8 -l 0.13 -rings $value]}
} -result [list \
    "tgate: rings must be 0 or 1, got '-1'" "tgate: rings must be 0 or 1, got '2'" \
    "tgate: rings must be 0 or 1, got '01'" "tgate: rings must be 0 or 1, got 'yes'" \
    "tgate: rings must be 0 or 1, got '0.5'" "tgate: option -rings is missing"]

test tgate-fixture-garbled {the fixture name of a garbled gate fails like its parameters} -body {
    list [catch {quasi_diff::tgate_fixture {-wn 4 -l 0.13 -rings 0}} message] $message
} -result {1 {tgate: option -wp is missing}}

test tgate-finger-width {a finger one grid step narrower than the kit's minimum fails, the minimum passes} -body {
    list [rejects tgate {-wn 0.29 -wp 1 -l 0.13 -fingers 2}] [rejects tgate {-wn 0.3 -wp 1 -l 0.13 -fingers 2}] \
        [rejects tgate {-wn 1 -wp 0.145 -l 0.13}] [rejects tgate {-wn 0.15 -wp 0.15 -l 0.13}]
} -result [list \
    "tgate: wn 0.29 um gives fingers of 0.145 um, below the kit's minimum of 0.15 um" accepted \
    "tgate: wp 0.145 um gives fingers of 0.145 um, below the kit's minimum of 0.15 um" accepted]

test tgate-length {a length one grid step under the kit's minimum fails, the minimum passes} -body {
    list [rejects tgate {-wn 1 -wp 2 -l 0.125}] [rejects tgate {-wn 1 -wp 2 -l 0.13}]
} -result {{tgate: l 0.125 um is below the kit's minimum of 0.13 um} accepted}

test tgate-split {a width that does not split into the fingers on the 5 nm grid fails} -body {
    list [rejects tgate {-wn 1.005 -wp 2 -l 0.13 -fingers 2}] [rejects tgate {-wn 1 -wp 2.01 -l 0.13 -fingers 4}] \
        [rejects tgate {-wn 1.01 -wp 2.02 -l 0.13 -fingers 2}]
} -result [list \
    "tgate: wn 1.005 um does not split into 2 fingers on the 5 nm grid" \
    "tgate: wp 2.01 um does not split into 4 fingers on the 5 nm grid" accepted]

test tgate-fingers {no fingers, a fraction of one or past the unit limit fails, one passes} -body {
    list [rejects tgate {-wn 1 -wp 2 -l 0.13 -fingers 0}] [rejects tgate {-wn 1 -wp 2 -l 0.13 -fingers 1.5}] \
        [rejects tgate {-wn 60.3 -wp 60.3 -l 0.13 -fingers 201}] [rejects tgate {-wn 60 -wp 60 -l 0.13 -fingers 200}] \
        [rejects tgate {-wn 1 -wp 2 -l 0.13 -fingers 1}]
} -result [list "fingers must be at least 1, got 0" "fingers must be a whole number, got '1.5'" \
    "tgate: 402 devices exceed the generator's limit of 400" accepted accepted]

test tgate-kit {a kit other than ihp-sg13g2 fails} -body {
    rejects tgate {-wn 1 -wp 2 -l 0.13 -kit nokit}
} -result {kit 'nokit' is not supported, only ihp-sg13g2}

test tgate-garbled {garbled, missing and unknown options fail} -body {
    list [rejects tgate {-wn abc -wp 2 -l 0.13}] [rejects tgate {-wn 1 -wp 2 -l 0.1301}] \
        [rejects tgate {-wn 1 -l 0.13}] [rejects tgate {-wn 1 -wp 2 -l 0.13 -type n}] \
        [rejects tgate {-wn 1 -wp 2 -l}] [rejects tgate {-wn -1 -wp 2 -l 0.13}]
} -result [list \
    "wn must be a number in um, got 'abc'" \
    "l 0.1301 um is off the kit's 0.005 um grid" \
    "tgate: option -wp is missing" \
    "tgate: unknown option '-type'" \
    "tgate: options come in -name value pairs, got '-wn 1 -wp 2 -l'" \
    "tgate: wn -1 um gives fingers of -1 um, below the kit's minimum of 0.15 um"]

# size cases

test cases-signoff {the sign-off configuration lists exactly one cell for each size case, the fixture for a ringless gate} -body {
    source [file join $::root tests cases primitives.tcl]
    set wanted [lsort [lmap case $cases {
        set generator [dict get $case generator]
        set options [dict get $case options]
        if {$generator eq "tgate" && [quasi_diff::tgate_fixture $options] ne ""} {
            quasi_diff::tgate_fixture $options
        } else {
            quasi_diff::cellname $generator $options
        }
    }]]
    set channel [open [file join $::root signoff primitives.toml]]
    set text [read $channel]
    close $channel
    regexp {cells = \[([^\]]*)\]} $text -> listed
    set listed [lsort [regexp -all -inline {qd_\w+} $listed]]
    list [llength $wanted] [llength [lsort -unique $wanted]] [expr {$wanted eq $listed}]
} -result {52 52 1}

test cases-ringless {the ringless gates are the smallest, the large one and the slice's two sizes} -body {
    source [file join $::root tests cases primitives.tcl]
    lmap case $cases {
        if {[dict get $case generator] ne "tgate" || [quasi_diff::tgate_fixture [dict get $case options]] eq ""} continue
        quasi_diff::cellname tgate [dict get $case options]
    }
} -result {qd_tgate_wn0p15_wp0p15_l0p13_f1_rings0 qd_tgate_wn4_wp8_l0p13_f2_rings0 qd_tgate_wn8_wp16_l0p13_f4_rings0 qd_tgate_wn40_wp80_l0p13_f8_rings0}


test unit-grid {the units as placed: nets of each unit, fillers as dummy, other generators refused} -body {
    set mirror [quasi_diff::unit_grid mirror {-w 1 -l 1 -fingers 2 -ratios {1 34} -rows 8}]
    set pair [quasi_diff::unit_grid pair {-w 1 -l 1 -fingers 4 -pattern ABAB -rows 2}]
    set flat [concat {*}$mirror]
    list [llength $mirror] [llength [lsearch -all -exact $flat dummy]] \
        [llength [lsearch -all -exact $flat {IN OUT2 RAIL}]] [lindex $flat 0] $pair \
        [catch {quasi_diff::unit_grid caparray {-w 4 -l 4 -weights 1}} message] $message
} -result [list 8 4 34 {IN OUT2 RAIL} {{{INP DP TAIL} {INN DN TAIL}} {{INN DN TAIL} {INP DP TAIL}}} \
    1 "caparray: no unit grid, only mirrors and pairs have one"]

test strip-channel {the tap strip takes the middle channel, or the nearest outside the stack of odd units} -setup {
    source [file join $::root lib rows.tcl]
} -body {
    list [quasi_diff::strip_channel [quasi_diff::unit_grid mirror {-w 4 -l 20 -fingers 2 -ratios {1 2 4 8 8} -rows 8}]] \
        [quasi_diff::strip_channel [quasi_diff::unit_grid mirror {-w 1 -l 20 -fingers 2 -ratios {9 22 1} -rows 11}]] \
        [quasi_diff::strip_channel [quasi_diff::unit_grid mirror {-w 1 -l 20 -fingers 4 -ratios {1 2} -rows 4}]] \
        [quasi_diff::strip_channel [quasi_diff::unit_grid pair {-w 1 -l 20 -fingers 8 -pattern ABAB -rows 4}]] \
        [catch {quasi_diff::strip_channel [quasi_diff::unit_grid mirror {-w 1 -l 20 -fingers 2 -ratios 1 -rows 2}]} message] $message
} -result {4 6 1 1 1 {no channel outside the stack of odd units holds the tap strip}}

cleanupTests
