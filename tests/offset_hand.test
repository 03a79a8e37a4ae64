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

# the committed tt samples as run logs in sample order. a changed sample is
# a modified copy whose first line marks it as a deliberate test bug.
proc real_logs {folder {changes {}}} {
    set channel [open [file join $::cases tt_samples.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {$names ne {sample untrimmed_mv trimmed_mv code lsb_mv}} {
        error "tt_samples.txt starts with '$names'"
    }
    set folder [file join $::scratch $folder]
    file mkdir $folder
    set paths {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 5 || ![string is integer -strict [lindex $line 0]]} {
            error "tt_samples.txt: unparsed line '$line'"
        }
        set figures [dict create]
        foreach name $names value $line {
            dict set figures $name $value
        }
        set sample [dict get $figures sample]
        set text {}
        if {[dict exists $changes $sample]} {
            dict for {name value} [dict get $changes $sample] {
                lappend text "* deliberate test bug: $name of tt sample $sample written as $value"
                dict set figures $name $value
            }
        }
        foreach name [lrange $names 1 end] {
            lappend text "$name = [dict get $figures $name]"
        }
        set path [file join $folder tt_sample_$sample.log]
        set channel [open $path w]
        puts $channel [join $text \n]
        close $channel
        lappend paths $path
    }
    if {[llength $paths] != 40} {
        error "tt_samples.txt holds [llength $paths] samples, not 40"
    }
    return $paths
}

proc verdict {files} {
    if {[catch {quasi_diff::offset_hand::check $files} message]} {
        return "fail: $message"
    }
    return "ok: $message"
}

test offset-hand-1.1 {a sample three codes from 8 matches its hand value} -body {
    string match {ok: *by hand 0.0519 mV, apart by 0.0000 mV*} [verdict [list [file join $cases far.txt]]]
} -result 1

test offset-hand-1.2 {a trimmed offset just inside and just past 0.55 lsb above the hand value} -body {
    list [string range [verdict [list [sample inside 1.3839 0.2954 5 0.444]]] 0 1] \
        [string range [verdict [list [sample past 1.3839 0.2964 5 0.444]]] 0 3]
} -result {ok fail}

test offset-hand-1.2a {a trimmed offset just inside and just past 0.55 lsb below the hand value} -body {
    list [string range [verdict [list [sample inside 1.6 0.0245 5 0.444]]] 0 1] \
        [string range [verdict [list [sample past 1.6 0.0235 5 0.444]]] 0 3]
} -result {ok fail}

test offset-hand-1.2b {six codes from 8 the bound is still 0.55 lsb} -body {
    list [string range [verdict [list [sample inside 2.615 0 2 0.4]]] 0 1] \
        [string range [verdict [list [sample past 2.625 0 2 0.4]]] 0 3]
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
    list [string match {ok: 1 of 2 samples *far.txt*} [verdict [list $near $far]]] \
        [string match {ok: 1 of 2 samples *far.txt*} [verdict [list $far $near]]]
} -result {1 1}

test offset-hand-1.5 {every far sample is judged, so one bad sample fails in both orders} -body {
    set good [sample good 1.3839 0.0519 5 0.444]
    set bad [sample bad 1.3839 0.45 5 0.444]
    list [string match {fail: 1 of 2 far samples *bad.log*} [verdict [list $good $bad]]] \
        [string match {fail: 1 of 2 far samples *bad.log*} [verdict [list $bad $good]]]
} -result {1 1}

test offset-hand-1.6 {of two passing far samples the one further from its hand value is reported, in both orders} -body {
    set close [sample close 1.3839 0.0519 5 0.444]
    set wide [sample wide 1.3839 0.2 5 0.444]
    list [string match {ok: 2 of 2 samples *wide.log*} [verdict [list $close $wide]]] \
        [string match {ok: 2 of 2 samples *wide.log*} [verdict [list $wide $close]]]
} -result {1 1}

test offset-hand-1.7 {of two failing far samples the worse is reported, in both orders} -body {
    set bad [sample bad 1.3839 0.45 5 0.444]
    set worse [sample worse 1.3839 0.6 5 0.444]
    list [string match {fail: 2 of 2 far samples *worse.log*} [verdict [list $bad $worse]]] \
        [string match {fail: 2 of 2 far samples *worse.log*} [verdict [list $worse $bad]]]
} -result {1 1}

test offset-hand-1.8 {a garbled log after a good far sample fails} -body {
    verdict [list [file join $cases far.txt] [sample late 0.2 nan 8 0.45]]
} -match glob -result {fail: *late.log: trimmed_mv = 'nan' is not a number}

test offset-hand-3.1 {every real tt sample passes, the worst three codes below 8} -body {
    verdict [real_logs real]
} -match glob -result {ok: 8 of 40 samples far from code 8, *tt_sample_6.log: code 5, *(0.502 lsb)}

# deliberate test bug: tt sample 32 (code 10) with its lsb printed twice
test offset-hand-3.2 {a doubled lsb in tt sample 32 fails} -body {
    verdict [real_logs lsb_doubled {32 {lsb_mv 9.3821285794e-01}}]
} -match glob -result {fail: 1 of 8 far samples *tt_sample_32.log: code 10, *}

# deliberate test bug: tt sample 3 with its code 5 written as 4
test offset-hand-3.3 {code 5 of tt sample 3 written as 4 fails} -body {
    verdict [real_logs code_off {3 {code 4}}]
} -match glob -result {fail: 1 of 8 far samples *tt_sample_3.log: code 4, *}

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
