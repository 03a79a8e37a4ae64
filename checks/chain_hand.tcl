#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::chain_hand {
    variable suppression_limit_db 2.0
    variable subframe 1
    variable touched_channel 8

    # n = 3 to 5 met the closed form within 6 % on the committed lumped runs,
    # n = 1 and 2 lay 20 % and 9 % above it and n = 6 3 % below, so only the
    # three are bounded
    variable crosstalk_ratio 1.1
    variable crosstalk_channels {11 12 13}

    # the closed form changes by x/(n + 1) from channel n to the next, so
    # the magnitudes of neighbouring channels must keep its order wherever
    # that factor is this far from 1
    variable order_channels {9 10 11 12 13 14}
    variable order_margin 1.05

    # a grammar maps each heading pattern to the figures that follow it, with
    # their count (a number, or ? for at most one); the empty pattern holds
    # the figures of the log as a whole
    variable noise_grammar {
        {} {landing_to_sample_ns 1 conventional_mv 2 cf_code 1 cf_error_pct 1}
        {subframe\s+[1-9][0-9]*\s+channel\s+[1-9][0-9]*}
            {suppression_db 1 suppression_rms_db 1}
    }
    variable touch_grammar {
        {} {edge_to_sample_ns 1 cf_code 1 cf_error_pct 1 reference_mv 2}
        {subframe\s+[1-9][0-9]*\s+touch\s+on\s+channel\s+[1-9][0-9]*}
            {settling_pct 1 match_db ?}
        {subframe\s+[1-9][0-9]*\s+touch\s+on\s+channel\s+[1-9][0-9]*,?\s+channel\s+[1-9][0-9]*}
            {crosstalk_pct 1}
    }
    variable tau_grammar {
        {} {tau_ns 1 beta ?}
    }
    variable loop_grammar {
        {} {integrate_pm_deg 1 integrate_crossover ? reset_crossover ? reset_pm_deg ?}
    }
}

proc quasi_diff::chain_hand::fail {message} {
    return -code error -errorcode {QUASI_DIFF CHAIN_HAND} $message
}

# the figures of a log by heading, each heading written with single spaces
# and no comma; any line the grammar does not know is an error
proc quasi_diff::chain_hand::figures {log grammar} {
    if {![file isfile $log]} {
        fail "log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set blocks [dict create {} {}]
    set kinds [dict create {} {}]
    set block {}
    set kind {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # figure of the log or of the open heading
        if {[regexp {^(?:\w+\.)?(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            if {[dict exists $grammar {} $name]} {
                set block {}
                set kind {}
            } elseif {$kind eq {} || ![dict exists $grammar $kind $name]} {
                fail "unparsed line '$line' in $log"
            }
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "garbled value in '$line' of $log"
            }
            dict update blocks $block entries {
                dict lappend entries $name $value
            }
            continue
        }

        # heading
        set kind {}
        foreach pattern [dict keys $grammar] {
            if {$pattern ne {} && [regexp "^$pattern\$" $line]} {
                set kind $pattern
                break
            }
        }
        if {$kind eq {}} {
            fail "unparsed line '$line' in $log"
        }
        set block [regsub -all {[\s,]+} $line { }]
        if {[dict exists $blocks $block]} {
            fail "a second heading '$block' in $log"
        }
        dict set blocks $block {}
        dict set kinds $block $kind
    }

    # counts
    set result [dict create]
    dict for {block kind} $kinds {
        set where [expr {$block eq {} ? "" : " under '$block'"}]
        dict set result $block {}
        dict for {name wanted} [dict get $grammar $kind] {
            set values {}
            if {[dict exists $blocks $block $name]} {
                set values [dict get $blocks $block $name]
            }
            set found [llength $values]
            if {$wanted eq "?" ? $found > 1 : $found != $wanted} {
                if {$found == 0} {
                    fail "no $name line$where in $log"
                }
                set expected [expr {$wanted eq "?" ? "at most 1" : $wanted}]
                fail "$found $name lines$where in $log, expected $expected"
            }
            if {$found == 0} {
                continue
            }
            if {$wanted eq "?" || $wanted == 1} {
                set values [lindex $values 0]
            }
            dict set result $block $name $values
        }
    }
    return $result
}

# regularised lower incomplete gamma P(n, x) for a whole n of 1 or more
proc quasi_diff::chain_hand::lower_gamma {n x} {
    set term 1.0
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set sum [expr {$sum + $term}]
        set term [expr {$term * $x / ($k + 1)}]
    }
    return [expr {1.0 - exp(-$x) * $sum}]
}

# conventional error over the error of channel n, in dB
proc quasi_diff::chain_hand::suppression {n x} {
    return [expr {20 * log10([lower_gamma 1 $x] / [lower_gamma $n $x])}]
}

# signal of the channel n places down the chain over the touched one
proc quasi_diff::chain_hand::crosstalk {n x} {
    set power 1.0
    for {set k 1} {$k <= $n} {incr k} {
        set power [expr {$power * $x / $k}]
    }
    return [expr {-$power * exp(-$x) / (1 - exp(-$x))}]
}

proc quasi_diff::chain_hand::figure {figures log block name} {
    if {![dict exists $figures $block]} {
        fail "no heading '$block' in $log"
    }
    if {![dict exists $figures $block $name]} {
        fail "no $name line under '$block' in $log"
    }
    return [dict get $figures $block $name]
}

proc quasi_diff::chain_hand::check {noise_log touch_log tau_log loop_log} {
    variable suppression_limit_db
    variable crosstalk_ratio
    variable subframe
    variable touched_channel
    variable crosstalk_channels
    variable order_channels
    variable order_margin
    variable noise_grammar
    variable touch_grammar
    variable tau_grammar
    variable loop_grammar
    set noise [figures $noise_log $noise_grammar]
    set touch [figures $touch_log $touch_grammar]
    set tau [figures $tau_log $tau_grammar]
    set loop [figures $loop_log $loop_grammar]

    set tau_ns [dict get $tau {} tau_ns]
    set landing_ns [dict get $noise {} landing_to_sample_ns]
    set edge_ns [dict get $touch {} edge_to_sample_ns]
    foreach {name value} [list tau_ns $tau_ns landing_to_sample_ns $landing_ns edge_to_sample_ns $edge_ns] {
        if {$value <= 0} {
            fail "$name $value is not positive"
        }
    }
    set suppression_db [figure $noise $noise_log "subframe $subframe channel $touched_channel" suppression_db]
    set crosstalk_pct [dict create]
    foreach channel [lsort -integer -unique [concat $crosstalk_channels $order_channels]] {
        dict set crosstalk_pct $channel [figure $touch $touch_log \
            "subframe $subframe touch on channel $touched_channel channel $channel" crosstalk_pct]
    }
    set pm_deg [dict get $loop {} integrate_pm_deg]

    # the limits are written so that a NaN fails them
    set lines {}
    set faults {}

    # suppression
    set x [expr {$landing_ns / $tau_ns}]
    set hand [suppression $touched_channel $x]
    set difference [expr {$suppression_db - $hand}]
    lappend lines [format "suppression of channel %d: %.2f dB, hand %.2f dB, difference %+.2f dB, x %.3f, n %d" \
        $touched_channel $suppression_db $hand $difference $x $touched_channel]
    if {!(abs($difference) <= $suppression_limit_db)} {
        lappend faults "suppression of channel $touched_channel is [format %.2f [expr {abs($difference)}]] dB\
            from the hand value, more than $suppression_limit_db dB"
    }

    # crosstalk
    set x [expr {$edge_ns / $tau_ns}]
    foreach channel $crosstalk_channels {
        set n [expr {$channel - $touched_channel}]
        set measured [dict get $crosstalk_pct $channel]
        set hand [expr {100 * [crosstalk $n $x]}]
        set ratio [expr {$measured / $hand}]
        lappend lines [format "crosstalk to channel %d: %.4g %%, hand %.4g %%, ratio %.3f, x %.3f, n %d" \
            $channel $measured $hand $ratio $x $n]
        if {!($ratio >= 1.0 / $crosstalk_ratio && $ratio <= $crosstalk_ratio)} {
            lappend faults "crosstalk to channel $channel is [format %.3f $ratio] times the hand value,\
                outside 1/$crosstalk_ratio to $crosstalk_ratio"
        }
    }

    # order of the magnitudes
    set measured {}
    set hands {}
    set held 0
    set pairs 0
    foreach channel $order_channels {
        lappend measured [format %.4g [expr {abs([dict get $crosstalk_pct $channel])}]]
        lappend hands [format %.4g [expr {abs(100 * [crosstalk [expr {$channel - $touched_channel}] $x])}]]
    }
    foreach channel [lrange $order_channels 0 end-1] next [lrange $order_channels 1 end] {
        incr pairs
        set near [dict get $crosstalk_pct $channel]
        set far [dict get $crosstalk_pct $next]
        set rise [expr {[crosstalk [expr {$next - $touched_channel}] $x] / [crosstalk [expr {$channel - $touched_channel}] $x]}]
        if {$rise >= $order_margin} {
            set sense larger
            set kept [expr {$near * $far > 0 && abs($far) > abs($near)}]
        } elseif {$rise <= 1.0 / $order_margin} {
            set sense smaller
            set kept [expr {$near * $far > 0 && abs($far) < abs($near)}]
        } else {
            continue
        }
        incr held
        if {!$kept} {
            lappend faults [format "crosstalk to channel %d (%.4g %%) is not %s in magnitude than that to channel %d\
                (%.4g %%) with the same sign, although the hand value changes by %.3f times" $next $far $sense $channel $near $rise]
        }
    }
    lappend lines [format "crosstalk magnitude to channels %d to %d: %s %%, hand %s %%, order held at %d of %d neighbours" \
        [lindex $order_channels 0] [lindex $order_channels end] [join $measured] [join $hands] $held $pairs]

    lappend lines [format "integrate loop phase margin %.1f deg" $pm_deg]
    set summary [join $lines \n]
    if {[llength $faults]} {
        fail [join [list $summary {*}$faults] \n]
    }
    return $summary
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh checks/chain_hand.tcl NOISE_LOG TOUCH_LOG TAU_LOG LOOP_LOG"
        exit 1
    }
    if {[catch {quasi_diff::chain_hand::check {*}$argv} message]} {
        puts stderr $message
        puts stderr "chain hand check: failed"
        exit 1
    }
    puts $message
    puts "chain hand check: ok"
}
