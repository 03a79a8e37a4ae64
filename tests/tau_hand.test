package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks tau_hand.tcl]
set fixtures [file join $root tests cases tau_hand]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-tau-hand-[pid]]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a tau log whose tau is the given multiple of 1/(2 pi gbw beta) with the ac
# log below (gbw 4 MHz, beta 0.1, so 397.9 ns)
proc tau_of {name ratio} {
    write $name.log "tran1.tau_ns = [format %.6e [expr {$ratio * 1e3 / (2 * acos(-1) * 4.0 * 0.1)}]]\nconst.beta = 0.1\n"
}
set ac [write ac.log "gain_db = 72\nugf_mhz = 6\npm_deg = 65\ngbw_mhz = 4\n"]

proc verdict {tau ac} {
    if {[catch {quasi_diff::tau_hand::check $tau $ac} message]} {
        return "fail: $message"
    }
    return "ok: $message"
}

test tau-hand-1.1 {the committed tt runs are within the hand check's limits} -body {
    string range [verdict [file join $fixtures tau_tt_lumped.txt] [file join $fixtures ac_tt.txt]] 0 1
} -result ok

test tau-hand-1.2 {the estimate from the ugf of the same runs is inside the limits too} -body {
    set summary [quasi_diff::tau_hand::check [file join $fixtures tau_tt_lumped.txt] [file join $fixtures ac_tt.txt]]
    regexp {ugf beta\) \S+ ns, ratio (\S+)} $summary -> ratio
    expr {$ratio >= 0.67 && $ratio <= 1.5}
} -result 1

test tau-hand-2.1 {ratios just past each limit fail} -body {
    list [string range [verdict [tau_of high 1.51] $ac] 0 3] [string range [verdict [tau_of low 0.66] $ac] 0 3]
} -result {fail fail}

test tau-hand-2.2 {ratios just inside each limit pass} -body {
    list [string range [verdict [tau_of high 1.49] $ac] 0 1] [string range [verdict [tau_of low 0.68] $ac] 0 1]
} -result {ok ok}

test tau-hand-2.3 {a gain-bandwidth twice too high is caught} -body {
    set doubled [write doubled.log "gain_db = 72\nugf_mhz = 6\npm_deg = 65\ngbw_mhz = 8\n"]
    string range [verdict [tau_of exact 1.0] $doubled] 0 3
} -result fail

test tau-hand-3.1 {a missing log fails} -body {
    verdict [file join $scratch absent.log] $ac
} -match glob -result {fail: log *absent.log is missing}

test tau-hand-3.2 {a garbled value fails} -body {
    verdict [write garbled.log "tau_ns = 5.49e+0x2\nbeta = 0.086\n"] $ac
} -match glob -result {fail: garbled value*}

test tau-hand-3.3 {an unparsed line fails} -body {
    verdict [write unparsed.log "tau_ns = 549.4\nTimestep too small\nbeta = 0.086\n"] $ac
} -match glob -result {fail: unparsed line*}

test tau-hand-3.4 {a figure missing from the ac log fails} -body {
    verdict [tau_of exact 1.0] [write nogbw.log "gain_db = 72\nugf_mhz = 6\npm_deg = 65\n"]
} -match glob -result {fail: no gbw_mhz line*}

test tau-hand-3.5 {a figure given twice fails} -body {
    verdict [write twice.log "tau_ns = 400\nbeta = 0.1\ntau_ns = 410\n"] $ac
} -match glob -result {fail: a second tau_ns line*}

file delete -force $scratch
cleanupTests
