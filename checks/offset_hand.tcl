#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::offset_hand {
    # the trim search leaves the offset within about half an lsb of zero, and
    # the hand value misses it by the steps' mismatch, mostly that of the MSB
    # step, which carries the branches' mismatch (up to 0.50 lsb in the
    # committed tt samples). the bound does not grow with the steps, because a
    # code written one step too far would then widen its own bound.
    variable tolerance 0.55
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

proc quasi_diff::offset_hand::steps {figures} {
    return [expr {abs(round([dict get $figures code]) - 8)}]
}

# the trimmed offset from the untrimmed one and the lsb: the search moves the
# offset toward zero by one lsb for each code away from 8
proc quasi_diff::offset_hand::hand {figures} {
    return [expr {abs([dict get $figures untrimmed_mv] - [steps $figures] * [dict get $figures lsb_mv])}]
}

# every sample log whose code lies at least two steps from 8, compared with
# its hand value
proc quasi_diff::offset_hand::check {files} {
    variable tolerance
    variable least_steps
    if {![llength $files]} {
        fail "no run logs given"
    }

    set judged 0
    set past 0
    set worst {}
    foreach file $files {
        set figures [figures $file]
        if {[steps $figures] < $least_steps} {
            continue
        }
        incr judged
        set hand [hand $figures]
        set lsb [dict get $figures lsb_mv]
        set difference [expr {abs([dict get $figures trimmed_mv] - $hand)}]
        set share [expr {$difference / $lsb}]
        if {$share > $tolerance} {
            incr past
        }
        if {$worst eq {} || $share > [dict get $worst share]} {
            set line [format "%s: code %d, untrimmed %.4f mV, lsb %.4f mV, trimmed %.4f mV, by hand %.4f mV" \
                $file [expr {round([dict get $figures code])}] [dict get $figures untrimmed_mv] \
                $lsb [dict get $figures trimmed_mv] $hand]
            set worst [dict create share $share line $line difference $difference allowed [expr {$tolerance * $lsb}]]
        }
    }
    if {!$judged} {
        fail "no sample of [llength $files] has a code $least_steps or more steps from 8"
    }

    set summary [format "worst %s, apart by %.4f mV (%.3f lsb)" [dict get $worst line] \
        [dict get $worst difference] [dict get $worst share]]
    if {$past} {
        fail [format "%d of %d far samples more than %.2f lsb from the hand value, %s, more than %.4f mV" \
            $past $judged $tolerance $summary [dict get $worst allowed]]
    }
    return [format "%d of %d samples far from code 8, all within %.2f lsb of the hand value, %s" \
        $judged [llength $files] $tolerance $summary]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quasi_diff::offset_hand::check $argv} message]} {
        puts stderr "offset hand check: $message"
        exit 1
    }
    puts "offset hand check: ok, $message"
}
