#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::offset_hand {
    # the hand value misses by the steps' mismatch against the printed lsb,
    # which is the mean of the two steps around the bisection's code. far from
    # 8 the steps always take in the MSB step, which carries the mismatch of
    # every branch (up to 0.50 lsb in the committed tt samples). the bound does
    # not grow with the steps, because a code written one step too far would
    # then widen its own bound.
    variable far_tolerance 0.55

    # one code from 8 the bound follows the steps that meet in the sample:
    # 8 to 9 is the LSB branch alone and 8 to 7 switches every bit. the sign
    # of the trimmed offset tells the bisection's code (the code itself at or
    # above zero, one below it otherwise), and so which steps make the lsb.
    # the figures are in tests/cases/offset_hand/README.
    variable near_tolerance {
        9 {above 0.20 below 0.40}
        7 {above 0.40 below 0.55}
    }

    # the signed figures are printed with one digit less than the magnitudes
    variable sign_match 1e-6

    variable names {untrimmed_mv trimmed_mv code lsb_mv untrimmed_signed_mv trimmed_signed_mv}
}

proc quasi_diff::offset_hand::fail {message} {
    return -code error -errorcode {QUASI_DIFF OFFSET_HAND} $message
}

# the six figures that the offset bench prints, from one run log
proc quasi_diff::offset_hand::figures {file} {
    variable names
    variable sign_match
    if {![file isfile $file]} {
        fail "$file is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $names {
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
    foreach name {untrimmed trimmed} {
        set magnitude [dict get $figures ${name}_mv]
        set signed [dict get $figures ${name}_signed_mv]
        if {!(abs(abs($signed) - $magnitude) <= $sign_match * $magnitude)} {
            fail "$file: ${name}_signed_mv $signed does not match ${name}_mv $magnitude"
        }
    }
    return $figures
}

# signed steps from code 8; a step up pulls the offset down by one lsb
proc quasi_diff::offset_hand::steps {figures} {
    return [expr {round([dict get $figures code]) - 8}]
}

proc quasi_diff::offset_hand::hand {figures} {
    return [expr {[dict get $figures untrimmed_signed_mv] - [steps $figures] * [dict get $figures lsb_mv]}]
}

proc quasi_diff::offset_hand::side {figures} {
    return [expr {[dict get $figures trimmed_signed_mv] >= 0 ? "above" : "below"}]
}

proc quasi_diff::offset_hand::bound {figures} {
    variable far_tolerance
    variable near_tolerance
    set steps [steps $figures]
    if {abs($steps) >= 2} {
        return $far_tolerance
    }
    return [dict get $near_tolerance [expr {8 + $steps}] [side $figures]]
}

# every sample log off code 8, compared with its hand value
proc quasi_diff::offset_hand::check {files} {
    if {![llength $files]} {
        fail "no run logs given"
    }

    set far 0
    set near 0
    set past 0
    set worst {}
    foreach file $files {
        set figures [figures $file]
        set steps [steps $figures]
        if {$steps == 0} {
            continue
        }
        if {abs($steps) >= 2} {
            incr far
        } else {
            incr near
        }
        set hand [hand $figures]
        set bound [bound $figures]
        set lsb [dict get $figures lsb_mv]
        set trimmed [dict get $figures trimmed_signed_mv]
        set difference [expr {$trimmed - $hand}]
        set share [expr {abs($difference) / $lsb}]
        if {!($share <= $bound)} {
            incr past
        }
        set rank [expr {$share / $bound}]
        if {$worst eq {} || $rank > [dict get $worst rank]} {
            set line [format "%s: code %d, trimmed %s zero, untrimmed %.4f mV, lsb %.4f mV, trimmed %.4f mV, by hand %.4f mV, apart by %.4f mV (%.3f lsb, bound %.2f lsb)" \
                $file [expr {8 + $steps}] [side $figures] [dict get $figures untrimmed_signed_mv] \
                $lsb $trimmed $hand [expr {abs($difference)}] $share $bound]
            set worst [dict create rank $rank line $line]
        }
    }
    set judged [expr {$far + $near}]
    if {!$judged} {
        fail "no sample of [llength $files] has a code other than 8"
    }

    set counts "$far two or more codes from 8, $near one code from 8"
    if {$past} {
        fail "$past of $judged samples ($counts) past their bounds, worst [dict get $worst line]"
    }
    return "$judged of [llength $files] samples ($counts) within their bounds, worst [dict get $worst line]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quasi_diff::offset_hand::check $argv} message]} {
        puts stderr "offset hand check: $message"
        exit 1
    }
    puts "offset hand check: ok, $message"
}
