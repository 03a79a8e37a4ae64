#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::tau_hand {
    variable ratio_low 0.67
    variable ratio_high 1.5
    variable names {tau_ns ugf_mhz beta tau_estimate_ns}
}

proc quasi_diff::tau_hand::fail {message} {
    return -code error -errorcode {QUASI_DIFF TAU_HAND} $message
}

# the figures that tau.sp prints, each once and as a number; any other
# line of the log is an error
proc quasi_diff::tau_hand::figures {log} {
    variable names
    if {![file isfile $log]} {
        fail "tau log $log is missing"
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
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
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
    if {[dict get $found tau_estimate_ns] <= 0 || [dict get $found tau_ns] <= 0} {
        fail "tau_ns and tau_estimate_ns must be positive in $log"
    }
    return $found
}

proc quasi_diff::tau_hand::ratio {log} {
    set found [figures $log]
    return [expr {[dict get $found tau_ns] / [dict get $found tau_estimate_ns]}]
}

proc quasi_diff::tau_hand::check {log} {
    variable ratio_low
    variable ratio_high
    set value [ratio $log]
    if {$value < $ratio_low || $value > $ratio_high} {
        fail "tau_ns/tau_estimate_ns is [format %.3f $value], outside $ratio_low to $ratio_high"
    }
    return $value
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh checks/tau_hand.tcl LOG"
        exit 1
    }
    if {[catch {quasi_diff::tau_hand::check [lindex $argv 0]} value]} {
        puts stderr "tau-hand FAIL: $value"
        exit 1
    }
    puts "tau-hand ok: tau_ns/tau_estimate_ns is [format %.3f $value]"
}
