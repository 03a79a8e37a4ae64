package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks chain_hand.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-chain-hand-[pid]]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc figure {name value} {
    format "%s = %e" $name $value
}

# logs of a chain that follows the single-pole closed form exactly, with tau
# 400 ns and x 8 for both the landing and the tx edge
set tau_ns 400.0
set x 8.0

proc noise_text {{suppression_db {}}} {
    if {$suppression_db eq {}} {
        set suppression_db [quasi_diff::chain_hand::suppression 8 $::x]
    }
    set lines [list [figure cf_code 4] [figure cf_error_pct -0.19] \
        [figure landing_to_sample_ns [expr {$::x * $::tau_ns}]]]
    foreach subframe {1 2} {
        lappend lines [figure conventional_mv 180]
        set first [expr {8 - 7 * ($subframe - 1)}]
        for {set channel $first} {$channel < $first + 7} {incr channel} {
            set n [expr {$subframe == 1 ? $channel : 15 - $channel}]
            set value [quasi_diff::chain_hand::suppression $n $::x]
            if {$subframe == 1 && $channel == 8} {
                set value $suppression_db
            }
            lappend lines "subframe $subframe channel $channel" [figure suppression_db $value] \
                [figure suppression_rms_db [expr {$value + 3}]]
        }
    }
    return [join $lines \n]\n
}

# ratios holds multiples of the hand crosstalk for the touch on channel 8
proc touch_text {{ratios {}} {x {}}} {
    if {$x eq {}} {
        set x $::x
    }
    set lines [list [figure edge_to_sample_ns [expr {$x * $::tau_ns}]] [figure cf_code 4] \
        [figure cf_error_pct -0.19]]
    foreach subframe {1 2} victims {{1 8 14} {14 7 1}} {
        lappend lines [figure reference_mv 27]
        set first [expr {8 - 7 * ($subframe - 1)}]
        foreach victim $victims {
            lappend lines "subframe $subframe touch on channel $victim" [figure settling_pct 0.1]
            if {$victim != [lindex $victims 0]} {
                lappend lines [figure match_db 0.05]
            }
            for {set channel $first} {$channel < $first + 7} {incr channel} {
                if {$channel == $victim} {
                    continue
                }
                set ratio 1.0
                if {$subframe == 1 && $victim == 8 && [dict exists $ratios $channel]} {
                    set ratio [dict get $ratios $channel]
                }
                set n [expr {abs($channel - $victim)}]
                lappend lines "subframe $subframe touch on channel $victim channel $channel" \
                    [figure crosstalk_pct [expr {100 * $ratio * [quasi_diff::chain_hand::crosstalk $n $x]}]]
            }
        }
    }
    return [join $lines \n]\n
}

proc tau_of {name tau} {
    write $name.log "[figure tran1.tau_ns $tau]\n[figure const.beta 0.086]\n"
}

set noise [write noise.log [noise_text]]
set touch [write touch.log [touch_text]]
set tau [tau_of tau $tau_ns]
set loop [write loop.log "integrate_crossover = 2.1e+06\nintegrate_pm_deg = 1.02e+02\nreset_crossover = 9.0e+06\nreset_pm_deg = 6.1e+01\n"]

proc verdict {noise touch tau loop} {
    if {[catch {quasi_diff::chain_hand::check $noise $touch $tau $loop} message]} {
        return "fail: $message"
    }
    return "ok: $message"
}

proc noise_verdict {suppression_db} {
    verdict [write suppression.log [noise_text $suppression_db]] $::touch $::tau $::loop
}

proc touch_verdict {ratios {x {}}} {
    verdict $::noise [write touch_ratios.log [touch_text $ratios $x]] $::tau $::loop
}

proc noise_edited {expression replacement} {
    set text [noise_text]
    if {![regsub -- $expression $text $replacement text]} {
        error "no match of $expression"
    }
    verdict [write noise_edited.log $text] $::touch $::tau $::loop
}

proc touch_edited {expression replacement} {
    set text [touch_text]
    if {![regsub -- $expression $text $replacement text]} {
        error "no match of $expression"
    }
    verdict $::noise [write touch_edited.log $text] $::tau $::loop
}

set hand_db [quasi_diff::chain_hand::suppression 8 $x]


# committed runs of the lumped panel at tt, tests/cases/chain_hand/README
set fixtures [file join $root tests cases chain_hand]
test chain-hand-0.1 {the committed tt runs of the lumped panel are within the hand check's limits} -body {
    set summary [quasi_diff::chain_hand::check {*}[lmap name {noise touch tau loop} {file join $fixtures ${name}_tt_lumped.txt}]]
    llength [split $summary \n]
} -result 6

test chain-hand-1.1 {a chain on the closed form passes} -body {
    string range [verdict $noise $touch $tau $loop] 0 1
} -result ok

test chain-hand-1.2 {the summary has the four comparisons, the order and the phase margin} -body {
    set lines [split [quasi_diff::chain_hand::check $noise $touch $tau $loop] \n]
    list [llength $lines] [string match {suppression of channel 8:*n 8} [lindex $lines 0]] \
        [string match {crosstalk to channel 13:*n 5} [lindex $lines 3]] \
        [string match {crosstalk magnitude to channels 9 to 14: *order held at 5 of 5 neighbours} [lindex $lines 4]] \
        [lindex $lines 5]
} -result {6 1 1 1 {integrate loop phase margin 102.0 deg}}

test chain-hand-1.3 {plot prefixes, a comma in the heading and spacing around = are accepted} -body {
    set prefixed [write prefixed.log [string map {"suppression_db =" "lin1.suppression_db="} [noise_text]]]
    set comma [write comma.log [string map {"channel 8 channel" "channel 8, channel" "crosstalk_pct = " \
        "tran2.crosstalk_pct   =  "} [touch_text]]]
    string range [verdict $prefixed $comma $tau $loop] 0 1
} -result ok

test chain-hand-1.4 {the command line prints ok last and exits with 0} -body {
    set output [exec [info nameofexecutable] [file join $root checks chain_hand.tcl] $noise $touch $tau $loop]
    lindex [split $output \n] end
} -result {chain hand check: ok}

test chain-hand-1.5 {a failed check exits with 1 and says so last on stderr} -body {
    set script [file join $root checks chain_hand.tcl]
    set status [catch {exec [info nameofexecutable] $script $noise $touch [tau_of slow 800] $loop} output options]
    list $status [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [lindex [split $output \n] end]
} -result {1 CHILDSTATUS 1 {chain hand check: failed}}

test chain-hand-2.1 {a suppression just inside 2 dB on either side passes} -body {
    list [string range [noise_verdict [expr {$hand_db + 1.99}]] 0 1] \
        [string range [noise_verdict [expr {$hand_db - 1.99}]] 0 1]
} -result {ok ok}

test chain-hand-2.2 {a suppression just past 2 dB on either side fails} -body {
    list [string range [noise_verdict [expr {$hand_db + 2.01}]] 0 3] \
        [string range [noise_verdict [expr {$hand_db - 2.01}]] 0 3]
} -result {fail fail}

test chain-hand-2.3 {the failure names the suppression and keeps the summary} -body {
    noise_verdict [expr {$hand_db + 2.5}]
} -match glob -result "fail: suppression of channel 8:*crosstalk to channel 13:*phase margin*\nsuppression of channel 8 is 2.50 dB from the hand value, more than 2.0 dB"

test chain-hand-3.1 {a crosstalk ratio just inside 1.1 and 1/1.1 passes} -body {
    list [string range [touch_verdict {12 1.099}] 0 1] [string range [touch_verdict {12 0.9092}] 0 1]
} -result {ok ok}

test chain-hand-3.2 {a crosstalk ratio just past 1.1 and 1/1.1 fails} -body {
    list [string range [touch_verdict {12 1.101}] 0 3] [string range [touch_verdict {12 0.9090}] 0 3]
} -result {fail fail}

test chain-hand-3.3 {a failing channel ahead of two passing ones fails} -body {
    touch_verdict {11 1.2}
} -match glob -result "fail: *\ncrosstalk to channel 11 is 1.200 times the hand value, outside 1/1.1 to 1.1"

test chain-hand-3.4 {a failing channel after two passing ones fails} -body {
    touch_verdict {13 0.85}
} -match glob -result "fail: *\ncrosstalk to channel 13 is 0.850 times the hand value, outside 1/1.1 to 1.1"

test chain-hand-3.5 {a crosstalk of the wrong sign fails} -body {
    touch_verdict {11 -1.0}
} -match glob -result "fail: *\ncrosstalk to channel 11 is -1.000 times*"

test chain-hand-3.6 {a tau twice too long is caught} -body {
    string range [verdict $noise $touch [tau_of slow 800] $loop] 0 3
} -result fail

test chain-hand-3.7 {a lower magnitude after a rising hand value fails, a higher one passes} -body {
    list [touch_verdict {14 0.70}] [string range [touch_verdict {14 0.76}] 0 1] \
        [string range [touch_verdict {9 4.1}] 0 3] [string range [touch_verdict {9 3.9}] 0 1]
} -match glob -result "{fail: *\ncrosstalk to channel 14 (-* %) is not larger in magnitude than that to channel 13 (-* %)\
    with the same sign, although the hand value changes by 1.333 times} ok fail ok"

test chain-hand-3.8 {the order is held where the hand value rises by 1.05 times or more} -body {
    list [string range [touch_verdict {14 0.9} 6.31] 0 3] [touch_verdict {14 0.9} 6.29]
} -match glob -result {fail {ok: *order held at 4 of 5 neighbours*}}

test chain-hand-3.9 {the order is held where the hand value falls by 1.05 times or more} -body {
    list [touch_verdict {14 1.1} 5.70] [touch_verdict {14 1.1} 5.73] [touch_verdict {} 5.70]
} -match glob -result "{fail: *\ncrosstalk to channel 14 (-* %) is not smaller in magnitude than that to channel 13*changes by 0.950 times}\
    {ok: *order held at 4 of 5 neighbours*} {ok: *order held at 5 of 5 neighbours*}"

test chain-hand-3.10 {a crosstalk of the wrong sign on an unbounded channel fails the order} -body {
    touch_verdict {10 -1.0}
} -match glob -result "fail: *\ncrosstalk to channel 10 (* %) is not larger*\ncrosstalk to channel 11 (* %) is not larger*"

# deliberate test bug: the committed touch run with the crosstalk of channels
# 12 and 13 swapped. the copy carries no marker line, because the parser
# rejects any line it does not know.
test chain-hand-3.11 {the committed runs with channels 12 and 13 swapped fail} -body {
    set channel [open [file join $fixtures touch_tt_lumped.txt] r]
    set text [read $channel]
    close $channel
    set pattern {(subframe 1 touch on channel 8 channel 12\ncrosstalk_pct = )(\S+)(\nsubframe 1 touch on channel 8 channel 13\ncrosstalk_pct = )(\S+)}
    if {![regsub -- $pattern $text {\1\4\3\2} text]} {
        error "no crosstalk of channels 12 and 13 in the committed touch run"
    }
    set swapped [write touch_deliberate_bug_swapped.txt $text]
    set logs [lmap name {noise touch tau loop} {file join $fixtures ${name}_tt_lumped.txt}]
    verdict [lindex $logs 0] $swapped [lindex $logs 2] [lindex $logs 3]
} -match glob -result [join {
    {fail: *}
    {crosstalk to channel 12 is 1.317 times the hand value, outside 1/1.1 to 1.1}
    {crosstalk to channel 13 is 0.784 times the hand value, outside 1/1.1 to 1.1}
    {crosstalk to channel 13 (-11.26 %) is not larger in magnitude than that to channel 12 (-14.42 %)*}
} \n]

test chain-hand-4.1 {a missing log fails in each of the four places} -body {
    set absent [file join $scratch absent.log]
    lmap logs [list [list $absent $touch $tau $loop] [list $noise $absent $tau $loop] \
            [list $noise $touch $absent $loop] [list $noise $touch $tau $absent]] {
        string match {fail: log *absent.log is missing} [verdict {*}$logs]
    }
} -result {1 1 1 1}

test chain-hand-4.2 {a garbled value fails} -body {
    noise_edited {(channel 8\nsuppression_db =)\s*\S+} {\1 1.2e+0x1}
} -match glob -result {fail: garbled value in 'suppression_db = 1.2e+0x1'*}

test chain-hand-4.3 {an unknown line fails} -body {
    touch_edited {\nreference_mv} "\nTimestep too small\nreference_mv"
} -match glob -result {fail: unparsed line 'Timestep too small'*}

test chain-hand-4.4 {a figure given twice under one heading fails} -body {
    noise_edited {(channel 9\n)(suppression_db = \S+\n)} {\1\2\2}
} -match glob -result {fail: 2 suppression_db lines under 'subframe 1 channel 9' in *, expected 1}

test chain-hand-4.5 {a figure of the log given twice fails} -body {
    noise_edited {(landing_to_sample_ns = \S+\n)} {\1\1}
} -match glob -result {fail: 2 landing_to_sample_ns lines in *, expected 1}

test chain-hand-4.6 {a heading given twice fails} -body {
    touch_edited {(subframe 1 touch on channel 8 channel 9\ncrosstalk_pct = \S+\n)} {\1\1}
} -match glob -result {fail: a second heading 'subframe 1 touch on channel 8 channel 9'*}

test chain-hand-4.7 {a figure outside its heading fails} -body {
    touch_edited {(subframe 1 touch on channel 8\n)} "\\1crosstalk_pct = 1.0e-03\n"
} -match glob -result {fail: unparsed line 'crosstalk_pct = 1.0e-03'*}

test chain-hand-4.8 {a missing channel 8 suppression fails} -body {
    noise_edited {(channel 8\n)suppression_db = \S+\n} {\1}
} -match glob -result {fail: no suppression_db line under 'subframe 1 channel 8'*}

test chain-hand-4.9 {a missing channel 11 crosstalk fails} -body {
    touch_edited {subframe 1 touch on channel 8 channel 11\ncrosstalk_pct = \S+\n} {}
} -match glob -result {fail: no heading 'subframe 1 touch on channel 8 channel 11'*}

test chain-hand-4.9a {a missing channel 9 or 14 crosstalk fails} -body {
    list [touch_edited {subframe 1 touch on channel 8 channel 9\ncrosstalk_pct = \S+\n} {}] \
        [touch_edited {subframe 1 touch on channel 8 channel 14\ncrosstalk_pct = \S+\n} {}]
} -match glob -result {{fail: no heading 'subframe 1 touch on channel 8 channel 9'*} {fail: no heading 'subframe 1 touch on channel 8 channel 14'*}}

test chain-hand-4.10 {a tau of zero or below fails} -body {
    list [verdict $noise $touch [tau_of zero 0] $loop] [verdict $noise $touch [tau_of negative -400] $loop]
} -match glob -result {{fail: tau_ns 0* is not positive} {fail: tau_ns -4* is not positive}}

test chain-hand-4.10a {a landing or edge time of zero fails} -body {
    list [noise_edited {landing_to_sample_ns = \S+} {landing_to_sample_ns = 0}] \
        [touch_edited {edge_to_sample_ns = \S+} {edge_to_sample_ns = 0}]
} -match glob -result {{fail: landing_to_sample_ns 0 is not positive} {fail: edge_to_sample_ns 0 is not positive}}

test chain-hand-4.11 {a loop log without the integrate phase margin fails} -body {
    verdict $noise $touch $tau [write nopm.log "integrate_crossover = 2.1e+06\n"]
} -match glob -result {fail: no integrate_pm_deg line in *}

test chain-hand-4.12 {an unknown loop figure fails} -body {
    verdict $noise $touch $tau [write loopgain.log "integrate_pm_deg = 1.02e+02\nintegrate_gain_db = 80\n"]
} -match glob -result {fail: unparsed line 'integrate_gain_db = 80'*}

test chain-hand-5.1 {P(1, x) is 1 - exp(-x)} -body {
    lmap x {0.3 2.5 9.0} {
        expr {abs([quasi_diff::chain_hand::lower_gamma 1 $x] - (1 - exp(-$x))) < 1e-15}
    }
} -result {1 1 1}

test chain-hand-5.2 {P(2, x) is 1 - exp(-x) (1 + x)} -body {
    lmap x {0.3 2.5 9.0} {
        expr {abs([quasi_diff::chain_hand::lower_gamma 2 $x] - (1 - exp(-$x) * (1 + $x))) < 1e-15}
    }
} -result {1 1 1}

test chain-hand-5.3 {P(8, x) matches the upper tail of the Poisson sum} -body {
    set x 6.5
    set term [expr {exp(-$x)}]
    set tail 0.0
    for {set k 0} {$k <= 200} {incr k} {
        if {$k >= 8} {
            set tail [expr {$tail + $term}]
        }
        set term [expr {$term * $x / ($k + 1)}]
    }
    expr {abs([quasi_diff::chain_hand::lower_gamma 8 $x] - $tail) < 1e-12}
} -result 1

file delete -force $scratch
cleanupTests
