package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks tau_hand.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-tau-hand-[pid]]
file mkdir $scratch

proc log_of {name ratio} {
    set path [file join $::scratch $name.log]
    set channel [open $path w]
    puts $channel "tran1.tau_ns = [format %.10e [expr {300.0 * $ratio}]]"
    puts $channel "tran1.ugf_mhz = 6.0e+00"
    puts $channel "const.beta = 8.8e-02"
    puts $channel "tran1.tau_estimate_ns = 3.0e+02"
    close $channel
    return $path
}

test fixture-1 {the committed tt run is within the hand check's limits} -body {
    quasi_diff::tau_hand::check [file join $root tests fixtures tau_tt.log]
    return ok
} -result ok

test garbled-1 {a garbled value fails} -body {
    set path [file join $scratch garbled.log]
    set channel [open $path w]
    puts $channel "tran1.tau_ns = 5.49e+0x2\ntran1.ugf_mhz = 6.4\nconst.beta = 0.086\ntran1.tau_estimate_ns = 285.4"
    close $channel
    quasi_diff::tau_hand::check $path
} -returnCodes error -match glob -result {garbled value*}

test garbled-2 {an unparsed line fails} -body {
    set path [file join $scratch unparsed.log]
    set channel [open $path w]
    puts $channel "tran1.tau_ns = 549.4\nTimestep too small\ntran1.ugf_mhz = 6.4\nconst.beta = 0.086\ntran1.tau_estimate_ns = 285.4"
    close $channel
    quasi_diff::tau_hand::check $path
} -returnCodes error -match glob -result {unparsed line*}

test missing-1 {a missing log fails} -body {
    quasi_diff::tau_hand::check [file join $scratch absent.log]
} -returnCodes error -match glob -result {*missing}

test limit-1 {a ratio of 1.51 fails} -body {
    quasi_diff::tau_hand::check [log_of high 1.51]
} -returnCodes error -match glob -result {*1.510, outside*}

test limit-2 {a ratio of 0.66 fails} -body {
    quasi_diff::tau_hand::check [log_of low 0.66]
} -returnCodes error -match glob -result {*0.660, outside*}

test limit-3 {ratios just inside the limits pass} -body {
    list [format %.2f [quasi_diff::tau_hand::check [log_of inside_high 1.49]]] \
        [format %.2f [quasi_diff::tau_hand::check [log_of inside_low 0.68]]]
} -result {1.49 0.68}

file delete -force $scratch
cleanupTests
