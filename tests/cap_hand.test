package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root checks cap_hand.tcl]
source $script

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-cap-hand-[pid]]
file mkdir $scratch

# the CF case by hand: a 6.3 um unit is 59.535 fF of area and 1.008 fF of
# edge, 60.543 fF. BOT5 is no group of the case and feeds the extra-group
# test only.
set hand {BOT0 2179.548 BOT1 121.086 BOT2 242.172 BOT3 484.344 BOT4 605.430 BOT5 100.0}

# a bench log of cap5_cf with each group off the hand value by the given
# percentage, in the order given
proc log_of {name offsets} {
    set lines {"Circuit: quasi-diff caparray bench" "case cap1_min BOT0" "cap_ff = 2.0e+01"}
    foreach {group offset} $offsets {
        set value [expr {[dict get $::hand $group] * (1 + $offset / 100.0)}]
        lappend lines "case cap5_cf $group" "cap_ff = [format %.10e $value]"
        if {$group ne "BOT1"} {
            lappend lines "ratio_err_pct = 1.0e-01"
        }
    }
    set path [file join $::scratch $name.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# exit status and the last line the check printed
proc run {log {name cap5_cf}} {
    set failed [catch {exec [info nameofexecutable] $::script $log $name 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $failed [lindex $lines end]]
}

set even {BOT0 1.5 BOT1 1.5 BOT2 1.5 BOT3 1.5 BOT4 1.5}

test cap-hand-1.1 {hand values of the CF case} -body {
    dict map {group value} [quasi_diff::cap_hand::expected {-w 6.3 -l 6.3 -weights {36 2 4 8 10}}] {
        format %.3f $value
    }
} -result {BOT0 2179.548 BOT1 121.086 BOT2 242.172 BOT3 484.344 BOT4 605.430}

test cap-hand-1.2 {routing of 1.5 % passes} -body {
    run [log_of even $even]
} -result {0 {cap-hand ok cap5_cf: worst BOT0 +1.50 %, within 3.0 %}}

test cap-hand-1.3 {2.99 % high passes, 3.01 % high fails} -body {
    list [run [log_of under [dict replace $even BOT3 2.99]]] [run [log_of over [dict replace $even BOT3 3.01]]]
} -result {{0 {cap-hand ok cap5_cf: worst BOT3 +2.99 %, within 3.0 %}} {1 {cap-hand FAIL cap5_cf: BOT3 is +3.01 % off the hand calculation, more than 3.0 %}}}

test cap-hand-1.4 {3.01 % low fails} -body {
    run [log_of low [dict replace $even BOT2 -3.01]]
} -result {1 {cap-hand FAIL cap5_cf: BOT2 is -3.01 % off the hand calculation, more than 3.0 %}}

test cap-hand-1.5 {the worst group is found in both orders} -body {
    list [run [log_of first [dict replace $even BOT0 2.5 BOT1 -2.8]]] \
        [run [log_of second [dict replace $even BOT0 -2.8 BOT1 2.5]]]
} -result {{0 {cap-hand ok cap5_cf: worst BOT1 -2.80 %, within 3.0 %}} {0 {cap-hand ok cap5_cf: worst BOT0 -2.80 %, within 3.0 %}}}

test cap-hand-1.6 {a group read at twice or half its value fails} -body {
    list [lindex [run [log_of double [dict replace $even BOT4 100]]] 0] \
        [lindex [run [log_of half [dict replace $even BOT0 -50]]] 0]
} -result {1 1}

test cap-hand-2.1 {a missing group fails} -body {
    run [log_of missing [dict remove $even BOT2]]
} -result {1 {cap-hand FAIL: no cap_ff printed for BOT2}}

test cap-hand-2.2 {a group the case does not have fails} -body {
    run [log_of extra [dict replace $even BOT5 0]]
} -result {1 {cap-hand FAIL: cap_ff printed for BOT5, which the case does not have}}

test cap-hand-2.3 {a garbled value fails} -body {
    set path [log_of garbled $even]
    set channel [open $path a]
    puts $channel "case cap5_cf BOT4\ncap_ff = nan"
    close $channel
    run $path
} -result [list 1 "cap-hand FAIL: [file join $scratch garbled.log]: garbled line 'cap_ff = nan' for cap5_cf BOT4"]

test cap-hand-2.4 {a second value for one group fails} -body {
    set path [log_of twice $even]
    set channel [open $path a]
    puts $channel "case cap5_cf BOT4\ncap_ff = 6.0e+02"
    close $channel
    run $path
} -result [list 1 "cap-hand FAIL: [file join $scratch twice.log]: a second cap_ff for cap5_cf BOT4"]

test cap-hand-2.5 {a missing log fails} -body {
    run [file join $scratch absent.log]
} -result [list 1 "cap-hand FAIL: bench log [file join $scratch absent.log] is missing"]

test cap-hand-2.6 {a log without the case fails} -body {
    run [log_of none {}]
} -result [list 1 "cap-hand FAIL: [file join $scratch none.log]: no cap_ff of case cap5_cf"]

test cap-hand-2.7 {an unknown case name fails} -body {
    run [log_of even $even] cap9_none
} -result {1 {cap-hand FAIL: no capacitor array case named 'cap9_none'}}

file delete -force $scratch
cleanupTests
