#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::offset_hand {
    # share of an lsb by which each trim step between code 8 and the kept
    # code may differ from the lsb printed around the kept code; the step at
    # the MSB change carries the branches' mismatch, so a flat bound does not
    # hold
    variable tolerance 0.25
    variable least_steps 2
}

proc quasi_diff::offset_hand::fail {message} {
    return -code error -errorcode {QUASI_DIFF OFFSET_HAND} $message
}

# the four figures that the offset bench prints, from one run log
proc quasi_diff::offset_hand::figures {file} {
    if {![file isfile $file]} {
        fail "$file is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name {untrimmed_mv trimmed_mv code lsb_mv} {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            fail "$file: [expr {[llength $found] / 2}] lines of $name, expected one"
        }
        set value [lindex $found 1]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$file: $name = '$value' is not a number"
        }
        dict set figures $name $value
    }
    set code [dict get $figures code]
    if {$code != round($code) || $code < 0 || $code > 15} {
        fail "$file: code $code is not a trim code of 0 to 15"
    }
    if {[dict get $figures lsb_mv] <= 0} {
        fail "$file: lsb_mv [dict get $figures lsb_mv] is not positive"
    }
    return $figures
}

# the trimmed offset from the untrimmed one and the lsb: the search moves the
# offset toward zero by one lsb for each code away from 8
proc quasi_diff::offset_hand::hand {figures} {
    set steps [expr {abs(round([dict get $figures code]) - 8)}]
    return [expr {abs([dict get $figures untrimmed_mv] - $steps * [dict get $figures lsb_mv])}]
}

# the first sample log, in the order given, whose code lies at least two
# steps from 8, compared with the hand value
proc quasi_diff::offset_hand::check {files} {
    variable tolerance
    variable least_steps
    if {![llength $files]} {
        fail "no run logs given"
    }
    foreach file $files {
        set figures [figures $file]
        if {abs(round([dict get $figures code]) - 8) < $least_steps} {
            continue
        }
        set hand [hand $figures]
        set difference [expr {abs([dict get $figures trimmed_mv] - $hand)}]
        set steps [expr {abs(round([dict get $figures code]) - 8)}]
        set allowed [expr {$tolerance * $steps * [dict get $figures lsb_mv]}]
        set line [format "%s: code %d, untrimmed %.4f mV, lsb %.4f mV, trimmed %.4f mV, by hand %.4f mV" \
            $file [expr {round([dict get $figures code])}] [dict get $figures untrimmed_mv] \
            [dict get $figures lsb_mv] [dict get $figures trimmed_mv] $hand]
        if {$difference > $allowed} {
            fail "$line, apart by [format %.4f $difference] mV, more than [format %.4f $allowed] mV"
        }
        return $line
    }
    fail "no sample of [llength $files] has a code $least_steps or more steps from 8"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quasi_diff::offset_hand::check $argv} message]} {
        puts stderr "offset hand check: $message"
        exit 1
    }
    puts "offset hand check: ok, $message"
}
