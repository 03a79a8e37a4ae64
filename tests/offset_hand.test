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

# a run log from signed offsets, with the magnitudes that the bench prints
proc sample {name untrimmed trimmed code lsb} {
    set path [file join $::scratch $name.log]
    set channel [open $path w]
    puts $channel [join [list "untrimmed_mv = [magnitude $untrimmed]" "trimmed_mv = [magnitude $trimmed]" \
        "code = $code" "lsb_mv = $lsb" "untrimmed_signed_mv = $untrimmed" "trimmed_signed_mv = $trimmed"] \n]
    close $channel
    return $path
}

# a garbled figure is written as it is
proc magnitude {value} {
    if {[catch {expr {abs($value)}} result]} {
        return $value
    }
    return $result
}

proc write {name text} {
    set path [file join $::scratch $name.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# a sample one code from 8 whose trimmed offset lies the given share of an
# lsb of 0.4 mV from its hand value
proc near_sample {name untrimmed code share} {
    set hand [expr {$untrimmed - ($code - 8) * 0.4}]
    sample $name $untrimmed [format %.6f [expr {$hand + $share * 0.4}]] $code 0.4
}

# the committed tt samples as run logs in sample order. a changed sample is
# a modified copy whose first line marks it as a deliberate test bug.
proc real_logs {folder {changes {}}} {
    set channel [open [file join $::cases tt_samples.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {$names ne {sample untrimmed_mv trimmed_mv code lsb_mv untrimmed_signed_mv trimmed_signed_mv}} {
        error "tt_samples.txt starts with '$names'"
    }
    set folder [file join $::scratch $folder]
    file mkdir $folder
    set paths {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names] || ![string is integer -strict [lindex $line 0]]} {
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

proc real_figure {sample name} {
    set channel [open [file join $::cases tt_samples.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] == $sample} {
            return [lindex $line [lsearch -exact $names $name]]
        }
    }
    error "no tt sample $sample"
}

proc verdict {files} {
    if {[catch {quasi_diff::offset_hand::check $files} message]} {
        return "fail: $message"
    }
    return "ok: $message"
}

proc outcome {files} {
    lindex [split [verdict $files] :] 0
}

test offset-hand-1.1 {a sample three codes from 8 matches its hand value} -body {
    string match {ok: *by hand -0.0519 mV, apart by 0.0000 mV*} [verdict [list [file join $cases far.txt]]]
} -result 1

test offset-hand-1.2 {a trimmed offset just inside and just past 0.55 lsb above the hand value} -body {
    list [outcome [list [sample inside -1.3839 0.1922 5 0.444]]] \
        [outcome [list [sample past -1.3839 0.1924 5 0.444]]]
} -result {ok fail}

test offset-hand-1.2a {a trimmed offset just inside and just past 0.55 lsb below the hand value} -body {
    list [outcome [list [sample inside -1.3839 -0.2960 5 0.444]]] \
        [outcome [list [sample past -1.3839 -0.2962 5 0.444]]]
} -result {ok fail}

test offset-hand-1.2b {six codes from 8 the bound is still 0.55 lsb} -body {
    list [outcome [list [sample inside -2.615 0 2 0.4]]] \
        [outcome [list [sample past -2.625 0 2 0.4]]]
} -result {ok fail}

test offset-hand-1.3 {an lsb printed twice too large or half too small is caught} -body {
    list [string match {fail: *apart by*} [verdict [list [sample doubled -1.3839 -0.0519 5 0.888]]]] \
        [string match {fail: *apart by*} [verdict [list [sample halved -1.3839 -0.0519 5 0.222]]]]
} -result {1 1}

test offset-hand-1.3a {the sample of the first CI run, three steps across the MSB change} -body {
    outcome [list [sample msb -1.3768 -0.0056 5 0.4101]]
} -result ok

test offset-hand-1.3b {a code written mirrored about 8 is caught} -body {
    list [outcome [list [sample mirrored -1.3839 -0.0519 11 0.444]]] \
        [outcome [list [sample mirrored_near 0.2757 -0.1728 7 0.4363]]]
} -result {fail fail}

test offset-hand-1.4 {samples at code 8 are passed over, in either order} -body {
    set near [file join $cases near.txt]
    set far [file join $cases far.txt]
    list [string match {ok: 1 of 2 samples *far.txt*} [verdict [list $near $far]]] \
        [string match {ok: 1 of 2 samples *far.txt*} [verdict [list $far $near]]]
} -result {1 1}

test offset-hand-1.5 {every far sample is judged, so one bad sample fails in both orders} -body {
    set good [sample good -1.3839 -0.0519 5 0.444]
    set bad [sample bad -1.3839 0.30 5 0.444]
    list [string match {fail: 1 of 2 samples *bad.log*} [verdict [list $good $bad]]] \
        [string match {fail: 1 of 2 samples *bad.log*} [verdict [list $bad $good]]]
} -result {1 1}

test offset-hand-1.6 {of two passing far samples the one further from its hand value is reported, in both orders} -body {
    set close [sample close -1.3839 -0.0519 5 0.444]
    set wide [sample wide -1.3839 0.1 5 0.444]
    list [string match {ok: 2 of 2 samples *wide.log*} [verdict [list $close $wide]]] \
        [string match {ok: 2 of 2 samples *wide.log*} [verdict [list $wide $close]]]
} -result {1 1}

test offset-hand-1.7 {of two failing far samples the worse is reported, in both orders} -body {
    set bad [sample bad -1.3839 0.30 5 0.444]
    set worse [sample worse -1.3839 0.45 5 0.444]
    list [string match {fail: 2 of 2 samples *worse.log*} [verdict [list $bad $worse]]] \
        [string match {fail: 2 of 2 samples *worse.log*} [verdict [list $worse $bad]]]
} -result {1 1}

test offset-hand-1.8 {a garbled log after a good far sample fails} -body {
    verdict [list [file join $cases far.txt] [sample late 0.2 nan 8 0.45]]
} -match glob -result {fail: *late.log: trimmed_mv = 'nan' is not a number}

# one code from 8: the bound of each case, both sides, 1e-4 lsb inside and
# past. the untrimmed offsets keep the trimmed ones on the side named.
foreach {number code side untrimmed bound} {
    1 9 above 0.6 0.20
    2 9 below 0.1 0.40
    3 7 above -0.1 0.40
    4 7 below -0.8 0.55
} {
    test offset-hand-4.$number "code $code, trimmed $side zero: just inside and past $bound lsb on both sides" -body {
        set results {}
        foreach sign {1 -1} {
            foreach {name delta} {inside -1e-4 past 1e-4} {
                set path [near_sample ${name}_$number $untrimmed $code [expr {$sign * ($bound + $delta)}]]
                set result [verdict [list $path]]
                lappend results [lindex [split $result :] 0] \
                    [string match "*trimmed $side zero*bound [format %.2f $bound] lsb*" $result]
            }
        }
        set results
    } -result {ok 1 fail 1 ok 1 fail 1}
}

test offset-hand-4.5 {a trimmed offset of exactly zero at code 9 counts as above zero} -body {
    verdict [list [sample zero 0.4 0 9 0.4]]
} -match glob -result {ok: * trimmed above zero, * bound 0.20 lsb)}

test offset-hand-4.6 {the sample nearest its own bound is reported across the bounds, in both orders} -body {
    set near [near_sample near_tight 0.6 9 0.15]
    set far [sample far_wide -1.3839 0.1 5 0.444]
    list [string match {ok: 2 of 2 samples * 1 one code from 8) *near_tight.log*} [verdict [list $near $far]]] \
        [string match {ok: 2 of 2 samples * 1 one code from 8) *near_tight.log*} [verdict [list $far $near]]]
} -result {1 1}

test offset-hand-4.7 {a failing sample one code from 8 fails in both orders with a good far sample} -body {
    set good [file join $cases far.txt]
    set bad [near_sample near_bad 0.1 9 0.45]
    list [string match {fail: 1 of 2 samples *near_bad.log: code 9, trimmed below*} [verdict [list $good $bad]]] \
        [string match {fail: 1 of 2 samples *near_bad.log: code 9, trimmed below*} [verdict [list $bad $good]]]
} -result {1 1}

test offset-hand-4.8 {an lsb printed twice too large at code 9 is caught on either side of zero} -body {
    list [outcome [list [sample doubled_above 0.6 0.2 9 0.8]]] \
        [outcome [list [sample doubled_below 0.1 -0.3 9 0.8]]]
} -result {fail fail}

test offset-hand-3.1 {every real tt sample passes, the nearest its bound three codes below 8} -body {
    verdict [real_logs real]
} -match glob -result {ok: 29 of 40 samples (8 two or more codes from 8, 21 one code from 8) within their bounds, worst *tt_sample_6.log: code 5, *(0.502 lsb, bound 0.55 lsb)}

# deliberate test bug: tt sample 32 (code 10) with its lsb printed twice
test offset-hand-3.2 {a doubled lsb in tt sample 32 fails} -body {
    verdict [real_logs lsb_doubled_32 [list 32 [list lsb_mv [expr {2 * [real_figure 32 lsb_mv]}]]]]
} -match glob -result {fail: 1 of 29 samples *tt_sample_32.log: code 10, *}

# deliberate test bug: tt sample 3 with its code 5 written as 4
test offset-hand-3.3 {code 5 of tt sample 3 written as 4 fails} -body {
    verdict [real_logs code_off {3 {code 4}}]
} -match glob -result {fail: 1 of 29 samples *tt_sample_3.log: code 4, *}

# deliberate test bug: tt sample 3 with its code 5 written mirrored about 8
test offset-hand-3.4 {code 5 of tt sample 3 written as 11 fails} -body {
    verdict [real_logs code_mirrored {3 {code 11}}]
} -match glob -result {fail: 1 of 29 samples *tt_sample_3.log: code 11, *}

# deliberate test bug: tt sample 9 (code 9, one code from 8) with its lsb
# printed twice
test offset-hand-3.5 {a doubled lsb in tt sample 9 fails} -body {
    verdict [real_logs lsb_doubled_9 [list 9 [list lsb_mv [expr {2 * [real_figure 9 lsb_mv]}]]]]
} -match glob -result {fail: 1 of 29 samples *tt_sample_9.log: code 9, trimmed below zero, *bound 0.40 lsb)}

# deliberate test bug: tt sample 15 (code 7, trimmed below zero) with its lsb
# printed twice. a listed miss: the step taken from 8 to 7 switches every bit
# and is not in the printed lsb, which is the mean of the steps from 5 to 6
# and 6 to 7, so the bound there is the far one of 0.55 lsb. the doubled lsb
# leaves the sample 0.465 of its doubled lsb from the hand value.
test offset-hand-3.6 {a doubled lsb in tt sample 15 fails} -constraints listedMiss -body {
    verdict [real_logs lsb_doubled_15 [list 15 [list lsb_mv [expr {2 * [real_figure 15 lsb_mv]}]]]]
} -match glob -result {fail: 1 of 29 samples *tt_sample_15.log: code 7, *}

test offset-hand-2.1 {no sample off code 8 fails} -body {
    verdict [list [file join $cases near.txt]]
} -match glob -result {fail: no sample of 1 has a code other than 8}

test offset-hand-2.2 {a missing log fails} -body {
    verdict [list [file join $scratch missing.log]]
} -match glob -result {fail: *missing.log is missing}

test offset-hand-2.3 {a log without a code line fails} -body {
    set path [write nocode "untrimmed_mv = 1\ntrimmed_mv = 0.1\nlsb_mv = 0.4\nuntrimmed_signed_mv = 1\ntrimmed_signed_mv = 0.1"]
    verdict [list $path]
} -match glob -result {fail: *0 lines of code, expected one}

test offset-hand-2.4 {a garbled figure fails} -body {
    verdict [list [sample garbled -1.3839 nan 5 0.444]]
} -match glob -result {fail: *trimmed_mv = 'nan' is not a number}

test offset-hand-2.5 {no log at all fails} -body {
    verdict {}
} -result {fail: no run logs given}

test offset-hand-2.5a {codes 0 and 15 are judged, -1, 16 and 5.5 are refused} -body {
    set far [file join $cases far.txt]
    lmap {code untrimmed} {0 -3.6 15 3.15 -1 -4.05 16 3.6 5.5 -1.125} {
        set result [verdict [list $far [sample code_$code $untrimmed 0 $code 0.45]]]
        expr {[string match {fail: *is not a trim code of 0 to 15} $result] ? "refused" : [lindex [split $result :] 0]}
    }
} -result {ok ok refused refused refused}

test offset-hand-2.5b {an lsb of zero or below is refused, a small positive one is read} -body {
    set far [file join $cases far.txt]
    lmap lsb {1e-6 0 -0.4} {
        set result [verdict [list $far [sample lsb_$lsb 0.2 0.2 8 $lsb]]]
        expr {[string match {fail: *is not positive} $result] ? "refused" : [lindex [split $result :] 0]}
    }
} -result {ok refused refused}

test offset-hand-2.6 {a log of the bench before the signed figures fails} -body {
    verdict [list [write unsigned "untrimmed_mv = 1.3839\ntrimmed_mv = 0.0519\ncode = 5\nlsb_mv = 0.444"]]
} -match glob -result {fail: *0 lines of untrimmed_signed_mv, expected one}

test offset-hand-2.7 {a garbled signed figure fails} -body {
    verdict [list [write garbled_signed "untrimmed_mv = 1.3839\ntrimmed_mv = 0.0519\ncode = 5\nlsb_mv = 0.444\nuntrimmed_signed_mv = -1.3839\ntrimmed_signed_mv = -0.05x9"]]
} -match glob -result {fail: *trimmed_signed_mv = '-0.05x9' is not a number}

test offset-hand-2.8 {a signed figure given twice fails} -body {
    verdict [list [write twice "untrimmed_mv = 1.3839\ntrimmed_mv = 0.0519\ncode = 5\nlsb_mv = 0.444\nuntrimmed_signed_mv = -1.3839\ntrimmed_signed_mv = -0.0519\ntrimmed_signed_mv = -0.0519"]]
} -match glob -result {fail: *2 lines of trimmed_signed_mv, expected one}

test offset-hand-2.9 {a signed figure just within and past 1e-6 of its magnitude, on both sides} -body {
    lmap factor {1.0000005 1.000002 0.9999995 0.999998} {
        set path [write signed_$factor [join [list "untrimmed_mv = 1.3839" "trimmed_mv = 0.0519" "code = 5" \
            "lsb_mv = 0.444" "untrimmed_signed_mv = [expr {-1.3839 * $factor}]" "trimmed_signed_mv = -0.0519"] \n]]
        set result [verdict [list $path]]
        expr {[string match ok:* $result] ? "ok" : [string match {*untrimmed_signed_mv * does not match untrimmed_mv 1.3839} $result] ? "fail" : $result}
    }
} -result {ok fail ok fail}

test offset-hand-2.10 {a trimmed offset whose sign does not match its magnitude fails} -body {
    verdict [list [write trimmed_apart "untrimmed_mv = 1.3839\ntrimmed_mv = 0.0519\ncode = 5\nlsb_mv = 0.444\nuntrimmed_signed_mv = -1.3839\ntrimmed_signed_mv = -0.0520"]]
} -match glob -result {fail: *trimmed_signed_mv -0.0520 does not match trimmed_mv 0.0519}

test offset-hand-2.11 {the command line prints ok and exits with 0, or says why and exits with 1} -body {
    set script [file join $root checks offset_hand.tcl]
    set good [exec [info nameofexecutable] $script [file join $cases far.txt]]
    set status [catch {exec [info nameofexecutable] $script [file join $cases near.txt]} output options]
    list [string match {offset hand check: ok, 1 of 1 samples*} $good] $status \
        [lindex [dict get $options -errorcode] 2] $output
} -result {1 1 1 {offset hand check: no sample of 1 has a code other than 8}}

file delete -force $scratch
cleanupTests
