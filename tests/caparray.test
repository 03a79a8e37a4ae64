package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib params.tcl]
source [file join $root lib caparray.tcl]

proc rejects {arguments} {
    if {![catch {quasi_diff::params caparray $arguments} message]} {
        return "accepted"
    }
    return $message
}

# spares numbered out of the way, so that centroids of groups can be read
proc numbered {grid} {
    lmap row $grid {lmap cell $row {expr {$cell eq "spare" ? 99 : $cell}}}
}

proc centre {grid} {
    list [expr {([llength [lindex $grid 0]] - 1) / 2.0}] [expr {([llength $grid] - 1) / 2.0}]
}

# largest distance of a group's centroid from the array centre, in pitches
proc worst_offset {grid} {
    lassign [centre $grid] cx cy
    set worst 0.0
    dict for {group point} [quasi_diff::centroids [numbered $grid]] {
        lassign $point x y
        set worst [expr {max($worst, hypot($x - $cx, $y - $cy))}]
    }
    return $worst
}

proc units {grid group} {
    llength [lsearch -all -exact [concat {*}$grid] $group]
}

set lists {{1} {2} {28} {36 2 4 8 10} {8 1 2 4 2} {12 1 2 4 6} {1 2 4 8} {10 1 2 4 8} {3} {64 1 2} {6 6 6 6}}

# placement

test cap-centroids {every group's centroid lies within half a pitch of the array centre} -body {
    lmap weights $lists {expr {[worst_offset [quasi_diff::cap_grid $weights]] <= 0.5}}
} -result [lrepeat [llength $lists] 1]

test cap-point-symmetry {every cell faces a cell of its own group or a spare through the centre} -body {
    set broken 0
    foreach weights $lists {
        set cells [concat {*}[quasi_diff::cap_grid $weights]]
        incr broken [expr {$cells ne [lreverse $cells]}]
    }
    set broken
} -result 0

test cap-counts {each group holds exactly its weight in units} -body {
    set grid [quasi_diff::cap_grid {36 2 4 8 10}]
    lmap group {0 1 2 3 4} {units $grid $group}
} -result {36 2 4 8 10}

test cap-shape {no more than two to one, fewest spares first} -body {
    lmap weights {{36 2 4 8 10} {28} {8 1 2 4 2} {12 1 2 4 6} {2} {3}} {
        set grid [quasi_diff::cap_grid $weights]
        list [llength [lindex $grid 0]] [llength $grid] [units $grid spare]
    }
} -result {{10 6 0} {7 4 0} {5 5 8} {5 5 0} {2 1 0} {3 3 6}}

test cap-odd-centre {the one odd group takes the centre cell} -body {
    set grid [quasi_diff::cap_grid {12 1 2 4 6}]
    lindex $grid 2 2
} -result 1

test cap-spares-edge {spares stand only where a chain of spares reaches the ring} -body {
    set grid [quasi_diff::cap_grid {8 1 2 4 2}]
    list [lindex $grid 0 0] [lindex $grid 1 0] [lindex $grid 2 0] [lindex $grid 4 4]
} -result {spare spare 0 spare}

test cap-spares-refused {a spare behind an active unit fails} -body {
    list [catch {quasi_diff::check_spares {{0 0 0} {0 spare 0} {0 0 0}}} message] $message \
        [catch {quasi_diff::check_spares {{spare 0} {0 0} {0 spare}}}]
} -result {1 {caparray: the spare unit at column 1, row 1 has no way out to the dummy ring} 0}

test cap-orders {unequal weights in both orders give one pattern with the groups exchanged, both centred} -body {
    set forward [quasi_diff::cap_grid {4 2 8}]
    set backward [quasi_diff::cap_grid {8 2 4}]
    set exchanged [lmap row $backward {lmap cell $row {expr {$cell == 0 ? 2 : ($cell == 2 ? 0 : $cell)}}}]
    list [expr {$forward eq $exchanged}] [worst_offset $forward] [worst_offset $backward]
} -result {1 0.0 0.0}

test cap-orders-counts {both orders keep each weight with its own group} -body {
    set forward [quasi_diff::cap_grid {1 2 4 8}]
    set backward [quasi_diff::cap_grid {8 4 2 1}]
    list [lmap group {0 1 2 3} {units $forward $group}] [lmap group {0 1 2 3} {units $backward $group}]
} -result {{1 2 4 8} {8 4 2 1}}

test cap-columns-runs {a column holds one run a group except beside the split pair or in an odd middle column, and the grid stays point-symmetric} -body {
    set result {}
    foreach weights {{36 2 4 8 10} {18 1 2 4 5} {17 1 2 4} {12 1 2 4 6}} {
        set grid [quasi_diff::cap_columns [quasi_diff::cap_grid $weights]]
        set columns [llength [lindex $grid 0]]
        set split 0
        set cells [concat {*}$grid]
        foreach cell $cells facing [lreverse $cells] {
            incr split [expr {$cell ne $facing}]
        }
        set runs 0
        set groups 0
        for {set x 0} {$x < $columns} {incr x} {
            set column [lmap row $grid {lindex $row $x}]
            set previous {}
            foreach cell $column {
                incr runs [expr {$cell ne $previous}]
                set previous $cell
            }
            incr groups [llength [lsort -unique $column]]
        }
        lappend result [expr {$runs - $groups}] $split
    }
    set result
} -result {0 0 2 2 1 2 1 0}

test cap-columns-centroids {sorting keeps every even group's centroid on the centre and the split pair in place} -body {
    set grid [quasi_diff::cap_columns [quasi_diff::cap_grid {18 1 2 4 5}]]
    list [worst_offset [lmap row $grid {lmap cell $row {expr {$cell in {1 4} ? 0 : $cell}}}]] \
        [lindex $grid 2 2] [lindex $grid 2 3] [lmap group {0 1 2 3 4} {units $grid $group}]
} -result {0.0 4 1 {18 1 2 4 5}}

test cap-two-odd {two odd groups share the innermost pair, so each centroid misses the centre by that cell over its count} -body {
    set grid [quasi_diff::cap_grid {17 1 2 4}]
    set points [quasi_diff::centroids $grid]
    lassign [centre $grid] cx cy
    lmap group {0 1} {
        lassign [dict get $points $group] x y
        format %.3f [expr {hypot($x - $cx, $y - $cy)}]
    }
} -result {0.042 0.707}

# parameters

test cap-name {the name holds unit size, weights, ring and the sides the plates leave by} -body {
    list [quasi_diff::cellname caparray {-w 6.3 -l 6.3 -weights {36 2 4 8 10}}] \
        [quasi_diff::cellname caparray {-w 4 -l 4.5 -weights 1 -ring 0 -top west -bottom east}] \
        [quasi_diff::ports caparray {-w 4 -l 4 -weights {4 2}}] \
        [quasi_diff::ports caparray {-w 4 -l 4 -weights {4 2} -ring 0}]
} -result {qd_caparray_w6p3_l6p3_k36x2x4x8x10_ring1_tn_bw qd_caparray_w4_l4p5_k1_ring0_tw_be {TOP BOT0 BOT1 VSS} {TOP BOT0 BOT1}}

test cap-sides {the top plate leaves north, east or west, the bottom plates west or east, anything else fails} -body {
    list [rejects {-w 4 -l 4 -weights 1 -top east}] [rejects {-w 4 -l 4 -weights 1 -top south}] \
        [rejects {-w 4 -l 4 -weights 1 -bottom east}] [rejects {-w 4 -l 4 -weights 1 -bottom north}] \
        [rejects {-w 4 -l 4 -weights 1 -top {}}]
} -result {accepted {caparray: top must be north, east or west, got 'south'} accepted {caparray: bottom must be west or east, got 'north'} {caparray: option -top is missing}}

test cap-limit-kit-width {a unit one grid step under the kit's minimum MIM width fails} -body {
    list [rejects {-w 1.135 -l 4 -weights 1}] [rejects {-w 4 -l 1.135 -weights 1}]
} -result {{caparray: w 1.135 um is below the kit's minimum MIM width of 1.14 um} {caparray: l 1.135 um is below the kit's minimum MIM width of 1.14 um}}

test cap-limit-kit-area {a unit of the kit's minimum width but under its minimum area fails} -body {
    rejects {-w 1.14 -l 1.14 -weights 1}
} -result {caparray: a unit of 1.2996 um2 is below the kit's minimum MIM area of 1.3 um2}

test cap-limit-drawn {units outside the kit's magic generator's range fail, its ends pass that check} -body {
    list [rejects {-w 1.995 -l 4 -weights 1}] [rejects {-w 30.005 -l 4 -weights 1}] [rejects {-w 30 -l 30 -weights 1}]
} -result {{caparray: w 1.995 um is below the 2 um that the kit's magic generator draws} {caparray: w 30.005 um is above the 30 um that the kit's magic generator draws} accepted}

test cap-limit-smallest {a unit one grid step under the generator's smallest fails, the smallest passes} -body {
    list [rejects {-w 3.995 -l 4 -weights 1}] [rejects {-w 4 -l 3.995 -weights 1}] [rejects {-w 4 -l 4 -weights 1}]
} -result {{caparray: w 3.995 um is below the generator's smallest unit of 4 um, the smallest for which cap_ratio holds} {caparray: l 3.995 um is below the generator's smallest unit of 4 um, the smallest for which cap_ratio holds} accepted}

test cap-limit-units {the unit limit passes and one more fails} -body {
    list [rejects {-w 4 -l 4 -weights {128 128}}] [rejects {-w 4 -l 4 -weights {128 129}}]
} -result {accepted {caparray: 257 units exceed the generator's limit of 256}}

test cap-limit-ring {a ring of 0 or 1 passes, -1 and 2 fail} -body {
    list [rejects {-w 4 -l 4 -weights 1 -ring 0}] [rejects {-w 4 -l 4 -weights 1 -ring 1}] \
        [rejects {-w 4 -l 4 -weights 1 -ring -1}] [rejects {-w 4 -l 4 -weights 1 -ring 2}] \
        [rejects {-w 4 -l 4 -weights 1 -ring yes}]
} -result {accepted accepted {ring must be at least 0, got -1} {caparray: ring must be 0 or 1, got 2} {ring must be a whole number, got 'yes'}}

test cap-odd-refused {two odd weights pass and three fail, in both orders} -body {
    list [rejects {-w 4 -l 4 -weights {1 3}}] [rejects {-w 4 -l 4 -weights {3 1}}] \
        [rejects {-w 4 -l 4 -weights {1 3 5}}] [rejects {-w 4 -l 4 -weights {5 3 1}}]
} -result {accepted accepted {caparray: weights {1 3 5} do not fit a common-centroid array, at most two may be odd} {caparray: weights {5 3 1} do not fit a common-centroid array, at most two may be odd}}

test cap-weights-garbled {an empty, missing or garbled weight list fails} -body {
    list [rejects {-w 4 -l 4 -weights {}}] [rejects {-w 4 -l 4}] [rejects {-w 4 -l 4 -weights {4 x}}] \
        [rejects {-w 4 -l 4 -weights {4 0}}] [rejects {-w 4 -l 4 -weights 2.5}] [rejects {-w 4 -l 4 -weights "\{4"}]
} -result [list \
    "caparray: option -weights is missing" \
    "caparray: option -weights is missing" \
    "weight must be a whole number, got 'x'" \
    "weight must be at least 1, got 0" \
    "weight must be a whole number, got '2.5'" \
    "caparray: weights must be a list of one or more whole numbers, got '\{4'"]

test cap-kit {a kit other than ihp-sg13g2 fails} -body {
    rejects {-w 4 -l 4 -weights 1 -kit nokit}
} -result {kit 'nokit' is not supported, only ihp-sg13g2}

test cap-garbled-size {a size off the grid or not a number fails} -body {
    list [rejects {-w 4.001 -l 4 -weights 1}] [rejects {-w three -l 4 -weights 1}]
} -result {{w 4.001 um is off the kit's 0.005 um grid} {w must be a number in um, got 'three'}}

# internal units of 5 nm; the plate is the unit and 0.6 um on each side
test cap-plate-space-narrow {a plate 9.99 um wide keeps 0.24 um beside it however long it is, in both orders} -body {
    list [quasi_diff::plate_space 1758 1832] [quasi_diff::plate_space 1832 1758] [quasi_diff::plate_space 1758 5000]
} -result {48 48 48}

test cap-plate-space-limit {a 10 um square plate keeps 0.24 um and one 5 nm wider both ways 0.6 um} -body {
    list [quasi_diff::plate_space 1760 1760] [quasi_diff::plate_space 1761 1761] [quasi_diff::plate_space 1760 5000] [quasi_diff::plate_space 5000 1761]
} -result {48 120 48 120}

cleanupTests
