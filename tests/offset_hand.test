package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks offset_hand.tcl]
set cases [file join $root tests cases offset_hand]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-offset-hand-[pid]]
file mkdir $scratch

proc sample {name untrimmed trimmed code lsb} {
    set path [file join $::scratch $name.log]
    set channel [open $path w]
    puts $channel "untrimmed_mv = $untrimmed\ntrimmed_mv = $trimmed\ncode = $code\nlsb_mv = $lsb"
    close $channel
    return $path
}

proc verdict {files} {
    if {[catch {quasi_diff::offset_hand::check $files} message]} {
        return "fail: $message"
    }
    return "ok: $message"
}

test offset-hand-1.1 {a sample three codes from 8 matches its hand value} -body {
    string match {ok: *by hand 0.0519 mV} [verdict [list [file join $cases far.txt]]]
} -result 1

test offset-hand-1.2 {a trimmed offset just inside and just past 0.25 lsb a step from the hand value} -body {
    list [string range [verdict [list [sample inside 1.3839 0.38 5 0.444]]] 0 1] \
        [string range [verdict [list [sample past 1.3839 0.39 5 0.444]]] 0 3]
} -result {ok fail}

test offset-hand-1.3 {an lsb printed twice too large or half too small is caught} -body {
    list [string match {fail: *apart by*} [verdict [list [sample doubled 1.3839 0.0519 5 0.888]]]] \
        [string match {fail: *apart by*} [verdict [list [sample halved 1.3839 0.0519 5 0.222]]]]
} -result {1 1}

test offset-hand-1.3a {the sample of the first CI run, three steps across the MSB change} -body {
    string range [verdict [list [sample msb 1.3768 0.0056 5 0.4101]]] 0 1
} -result ok

test offset-hand-1.4 {samples near code 8 are passed over, in either order} -body {
    set near [file join $cases near.txt]
    set far [file join $cases far.txt]
    list [string match {ok: *far.txt*} [verdict [list $near $far]]] \
        [string match {ok: *far.txt*} [verdict [list $far $near]]]
} -result {1 1}

test offset-hand-1.5 {of two far samples the first given is judged, in both orders} -body {
    set good [sample good 1.3839 0.0519 5 0.444]
    set bad [sample bad 1.3839 0.45 5 0.444]
    list [string range [verdict [list $good $bad]] 0 1] [string range [verdict [list $bad $good]] 0 3]
} -result {ok fail}

test offset-hand-2.1 {no sample far enough from code 8 fails} -body {
    verdict [list [file join $cases near.txt]]
} -match glob -result {fail: no sample of 1 has a code 2 or more steps from 8}

test offset-hand-2.2 {a missing log fails} -body {
    verdict [list [file join $scratch missing.log]]
} -match glob -result {fail: *missing.log is missing}

test offset-hand-2.3 {a log without a code line fails} -body {
    set path [file join $scratch nocode.log]
    set channel [open $path w]
    puts $channel "untrimmed_mv = 1\ntrimmed_mv = 0.1\nlsb_mv = 0.4"
    close $channel
    verdict [list $path]
} -match glob -result {fail: *0 lines of code, expected one}

test offset-hand-2.4 {a garbled figure fails} -body {
    verdict [list [sample garbled 1.3839 nan 5 0.444]]
} -match glob -result {fail: *trimmed_mv = 'nan' is not a number}

test offset-hand-2.5 {no log at all fails} -body {
    verdict {}
} -result {fail: no run logs given}

file delete -force $scratch
cleanupTests
