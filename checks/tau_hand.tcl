#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::tau_hand {
    variable ratio_low 0.67
    variable ratio_high 1.5
    variable tau_names {tau_ns beta}
    variable ac_names {gain_db ugf_mhz pm_deg gbw_mhz}
}

proc quasi_diff::tau_hand::fail {message} {
    return -code error -errorcode {QUASI_DIFF TAU_HAND} $message
}

# the named figures of a log, each once and as a number; any other line of
# the log is an error
proc quasi_diff::tau_hand::figures {log names} {
    if {![file isfile $log]} {
        fail "log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(?:\w+\.)?(\w+)\s*=\s*(\S+)$} $line -> name value] || $name ni $names} {
            fail "unparsed line '$line' in $log"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "garbled value in '$line' of $log"
        }
        if {[dict exists $found $name]} {
            fail "a second $name line in $log"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "no $name line in $log"
        }
    }
    return $found
}

# tau of one slice on the lumped panel against 1/(2 pi gbw beta), with the
# gain-bandwidth of the ac bench; the ratio to the estimate from ugf is
# returned too, for the report
proc quasi_diff::tau_hand::check {tau_log ac_log} {
    variable ratio_low
    variable ratio_high
    variable tau_names
    variable ac_names
    set tau [figures $tau_log $tau_names]
    set ac [figures $ac_log $ac_names]
    foreach {name value} [list tau_ns [dict get $tau tau_ns] beta [dict get $tau beta] \
            gbw_mhz [dict get $ac gbw_mhz] ugf_mhz [dict get $ac ugf_mhz]] {
        if {$value <= 0} {
            fail "$name $value is not positive"
        }
    }
    set pi [expr {acos(-1)}]
    set estimate [expr {1e3 / (2 * $pi * [dict get $ac gbw_mhz] * [dict get $tau beta])}]
    set ratio [expr {[dict get $tau tau_ns] / $estimate}]
    set ugf_estimate [expr {1e3 / (2 * $pi * [dict get $ac ugf_mhz] * [dict get $tau beta])}]
    set summary [format "tau %.1f ns, 1/(2 pi gbw beta) %.1f ns, ratio %.3f; 1/(2 pi ugf beta) %.1f ns, ratio %.3f" \
        [dict get $tau tau_ns] $estimate $ratio $ugf_estimate [expr {[dict get $tau tau_ns] / $ugf_estimate}]]
    if {$ratio < $ratio_low || $ratio > $ratio_high} {
        fail "$summary: the first ratio is outside $ratio_low to $ratio_high"
    }
    return $summary
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/tau_hand.tcl TAU_LOG AC_LOG"
        exit 1
    }
    if {[catch {quasi_diff::tau_hand::check {*}$argv} message]} {
        puts stderr "tau hand check: $message"
        exit 1
    }
    puts "tau hand check: ok, $message"
}
