#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::cap_hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the kit's cap_cmim model: area and edge capacitance
    variable area_ff 1.5
    variable edge_ff 0.04

    # the routing that the bench measures along with the units stays well
    # inside this, while a missing group or a factor of two does not
    variable tolerance_pct 3.0
}

source [file join $quasi_diff::cap_hand::root lib params.tcl]

proc quasi_diff::cap_hand::fail {message} {
    return -code error -errorcode {QUASI_DIFF CAP_HAND} $message
}

# cap_ff of each group of one case in a caparray bench log
proc quasi_diff::cap_hand::measured {log name} {
    if {![file isfile $log]} {
        fail "bench log $log is missing"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel

    set found [dict create]
    set label {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^case\s+(\S+)\s+(BOT\d+)$} $line -> case group]} {
            set label [expr {$case eq $name ? $group : ""}]
            continue
        }
        if {![regexp {^cap_ff\M} $line] || $label eq ""} {
            continue
        }
        if {![regexp {^cap_ff = (\S+)$} $line -> value] || ![string is double -strict $value]
                || $value != $value} {
            fail "$log: garbled line '$line' for $name $label"
        }
        if {[dict exists $found $label]} {
            fail "$log: a second cap_ff for $name $label"
        }
        dict set found $label $value
        set label {}
    }
    if {![dict size $found]} {
        fail "$log: no cap_ff of case $name"
    }
    return $found
}

# unit count times the model's area and edge terms, for each group
proc quasi_diff::cap_hand::expected {options} {
    variable area_ff
    variable edge_ff
    set checked [quasi_diff::params caparray $options]
    set w [expr {[dict get $checked w] / 1000.0}]
    set l [expr {[dict get $checked l] / 1000.0}]
    set unit [expr {$area_ff * $w * $l + $edge_ff * 2 * ($w + $l)}]
    set result [dict create]
    set group 0
    foreach weight [dict get $checked weights] {
        dict set result BOT$group [expr {$weight * $unit}]
        incr group
    }
    return $result
}

# the report lines and the worst deviation; a group that is missing or extra
# fails
proc quasi_diff::cap_hand::compare {measured expected} {
    set lines {}
    set worst {}
    dict for {group hand} $expected {
        if {![dict exists $measured $group]} {
            fail "no cap_ff printed for $group"
        }
        set value [dict get $measured $group]
        set deviation [expr {100.0 * ($value / $hand - 1)}]
        lappend lines [format "%-5s %10.2f fF measured %10.2f fF by hand %+7.2f %%" $group $value $hand $deviation]
        if {$worst eq {} || abs($deviation) > abs([lindex $worst 1])} {
            set worst [list $group $deviation]
        }
    }
    foreach group [dict keys $measured] {
        if {![dict exists $expected $group]} {
            fail "cap_ff printed for $group, which the case does not have"
        }
    }
    return [list $lines $worst]
}

proc quasi_diff::cap_hand::main {arguments} {
    variable root
    variable tolerance_pct
    if {[llength $arguments] != 2} {
        fail "usage: cap_hand.tcl BENCH_LOG CASE"
    }
    lassign $arguments log name
    set cases [apply {{path} {source $path; return $cases}} [file join $root tests cases primitives.tcl]]
    set options {}
    foreach case $cases {
        if {[dict get $case name] eq $name && [dict get $case generator] eq "caparray"} {
            set options [dict get $case options]
        }
    }
    if {$options eq {}} {
        fail "no capacitor array case named '$name'"
    }
    lassign [compare [measured $log $name] [expected $options]] lines worst
    foreach line $lines {
        puts "cap-hand $name $line"
    }
    lassign $worst group deviation
    if {abs($deviation) > $tolerance_pct} {
        puts "cap-hand FAIL $name: $group is [format %+.2f $deviation] % off the hand calculation, more than $tolerance_pct %"
        return 1
    }
    puts "cap-hand ok $name: worst $group [format %+.2f $deviation] %, within $tolerance_pct %"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quasi_diff::cap_hand::main $argv} status]} {
        puts stderr "cap-hand FAIL: $status"
        exit 1
    }
    exit $status
}
