package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study steps.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-steps-[pid]]
file mkdir $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a touch log with the given settling and match figures, in printed order
proc touch_log {settling match} {
    set lines {"cf_code = 5.0000000000e+00"}
    foreach subframe {1 2} {
        foreach segment {0 1 2} {
            lappend lines "subframe $subframe touch on channel 1" \
                "settling_pct = [lindex $settling [expr {3*($subframe - 1) + $segment}]]"
            if {$segment > 0} {
                lappend lines "match_db = [lindex $match [expr {2*($subframe - 1) + $segment - 1}]]"
            }
            lappend lines "crosstalk_pct = 1.0e-01"
        }
    }
    join $lines \n
}

proc noise_log {suppression} {
    set lines {"conventional_mv = 1.8e+02"}
    foreach value $suppression {
        lappend lines "subframe 1 channel 8" "suppression_db = $value" "suppression_rms_db = 1.4e+01"
    }
    join $lines \n
}

set base_settling {0.40 0.30 0.20 0.10 0.05 0.01}
set base_match {0.10 0.20 0.05 0.01}
set base_suppression {9.2 12.0 15.1 18.5 21.9 25.1 22.8 22.8 25.1 21.9 18.5 15.1 12.0 9.1}

# a folder of runs as steps.tcl run leaves it: rows of corner, folder of the
# point, settling shift, suppression shift and seconds
proc runs {name rows} {
    set out [file join $::scratch $name]
    foreach {corner command point shift_settling shift_suppression seconds} $rows {
        foreach bench {touch noise} {
            set folder [file join $out $corner.$command spec $bench $point]
            if {$bench eq "touch"} {
                set text [touch_log [lmap value $::base_settling {expr {$value + $shift_settling}}] $::base_match]
            } else {
                set text [noise_log [lmap value $::base_suppression {expr {$value + $shift_suppression}}]]
            }
            set vdd [expr {$corner eq "ff_hot" ? 1.14 : 1.2}]
            write [file join $folder run.sp] ".param vdd=1.26\n.param t_max=100n\n.param vdd=$vdd\n"
            write [file join $folder run.log] $text\n
            file mtime [file join $folder run.sp] 1000000
            file mtime [file join $folder run.log] [expr {1000000 + $seconds}]
        }
    }
    return $out
}

proc both_corners {tt_settling tt_suppression} {
    list \
        ff_hot t_max ff_hot_t_max_100n_vdd_1.14 0 0 300 \
        ff_hot t_max ff_hot_t_max_50n_vdd_1.14 0.01 0.005 310 \
        ff_hot reltol ff_hot_reltol_0.0001_t_max_100n_vdd_1.14 0.02 0.002 400 \
        tt t_max tt_t_max_100n 0 0 320 \
        tt t_max tt_t_max_25n $tt_settling $tt_suppression 500
}

test figure-1.1 {the worst settling is the greatest, wherever it is printed} -body {
    list [::quasi_diff::steps::figure [touch_log {0.1 0.9 0.2 0.3 0.4 0.5} $base_match] settling_pct 6 max] \
        [::quasi_diff::steps::figure [touch_log {0.5 0.4 0.3 0.2 0.1 0.9} $base_match] settling_pct 6 max]
} -result {0.9 0.9}

test figure-1.2 {the worst match is the greatest, in both orders} -body {
    list [::quasi_diff::steps::figure [touch_log $base_settling {0.3 0.1 0.2 0.05}] match_db 4 max] \
        [::quasi_diff::steps::figure [touch_log $base_settling {0.05 0.1 0.2 0.3}] match_db 4 max]
} -result {0.3 0.3}

test figure-1.3 {the least suppression is the smallest, in both orders} -body {
    list [::quasi_diff::steps::figure [noise_log [lsort -real $base_suppression]] suppression_db 14 min] \
        [::quasi_diff::steps::figure [noise_log [lsort -real -decreasing $base_suppression]] suppression_db 14 min]
} -result {9.1 9.1}

test figure-1.4 {a figure missing from the log fails} -body {
    ::quasi_diff::steps::figure [noise_log [lrange $base_suppression 1 end]] suppression_db 14 min
} -returnCodes error -result {13 values of suppression_db printed, 14 expected}

test figure-1.5 {a garbled figure fails} -body {
    ::quasi_diff::steps::figure [touch_log {0.1 0.2 nan% 0.3 0.4 0.5} $base_match] settling_pct 6 max
} -returnCodes error -result {settling_pct = 'nan%' is no number}

test figure-1.6 {a figure printed too often fails} -body {
    ::quasi_diff::steps::figure "[touch_log $base_settling $base_match]\nsettling_pct = 0.2" settling_pct 6 max
} -returnCodes error -result {7 values of settling_pct printed, 6 expected}

test collect-2.1 {rows take the worst figures, the supply of the deck and the wall times} -body {
    set rows [::quasi_diff::steps::collect [runs collect [both_corners 0.03 0.004]]]
    lmap row $rows {
        dict with row {
            list $corner $setting $touch_vdd [format %.2f $settling] [format %.2f $match] \
                [format %.3f $suppression] $touch_s
        }
    }
} -result {{ff_hot {100 ns} 1.14 0.40 0.20 9.100 300} {ff_hot {50 ns} 1.14 0.41 0.20 9.105 310} {ff_hot {100 ns, reltol 1e-4} 1.14 0.42 0.20 9.102 400} {tt {100 ns} 1.2 0.40 0.20 9.100 320} {tt {25 ns} 1.2 0.43 0.20 9.104 500}}

test collect-2.2 {a run folder without its log fails} -body {
    set out [runs no_log [both_corners 0 0]]
    file delete [file join $out tt.t_max spec noise tt_t_max_25n run.log]
    ::quasi_diff::steps::collect $out
} -returnCodes error -match glob -result {couldn't open "*/tt.t_max/spec/noise/tt_t_max_25n/run.log"*}

test collect-2.3 {a corner without runs fails} -body {
    set out [runs one_corner [lrange [both_corners 0 0] 0 17]]
    ::quasi_diff::steps::collect $out
} -returnCodes error -match glob -result {no runs of tt in *}

test collect-2.4 {a touch run without its noise run fails} -body {
    set out [runs no_noise [both_corners 0 0]]
    file delete -force [file join $out ff_hot.reltol spec noise]
    ::quasi_diff::steps::collect $out
} -returnCodes error -match glob -result {0 runs of noise for ff_hot at t_max 100n, reltol '0.0001' in *, one expected}

test spreads-3.1 {spreads just under the limits pass} -body {
    lassign [::quasi_diff::steps::spreads [::quasi_diff::steps::collect \
        [runs under [both_corners 0.0499 0.0099]]]] found misses
    list [format %.4f [dict get $found tt settling]] [format %.4f [dict get $found tt suppression]] $misses
} -result {0.0499 0.0099 {}}

test spreads-3.2 {a settling spread just past 0.05 points is a miss} -body {
    lindex [::quasi_diff::steps::spreads [::quasi_diff::steps::collect \
        [runs settling_over [both_corners 0.0501 0]]]] 1
} -result {{tt settling spread 0.0501 over 0.05}}

test spreads-3.3 {a suppression spread just past 0.01 dB is a miss, in either direction} -body {
    list [lindex [::quasi_diff::steps::spreads [::quasi_diff::steps::collect \
        [runs suppression_up [both_corners 0 0.0101]]]] 1] \
        [lindex [::quasi_diff::steps::spreads [::quasi_diff::steps::collect \
        [runs suppression_down [both_corners 0 -0.0101]]]] 1]
} -result {{{tt suppression spread 0.0101 over 0.01}} {{tt suppression spread 0.0101 over 0.01}}}

test spreads-3.4 {a match spread just past 0.01 dB is a miss} -body {
    set out [runs match_over [both_corners 0 0]]
    write [file join $out tt.t_max spec touch tt_t_max_25n run.log] [touch_log $base_settling {0.10 0.2101 0.05 0.01}]\n
    lindex [::quasi_diff::steps::spreads [::quasi_diff::steps::collect $out]] 1
} -result {{tt match spread 0.0101 over 0.01}}

test spreads-3.5 {a corner with one setting has no spread and fails} -body {
    ::quasi_diff::steps::spreads [::quasi_diff::steps::collect [runs single [lrange [both_corners 0 0] 0 23]]]
} -returnCodes error -result {tt has 1 setting, two or more needed for a spread}

test report-4.1 {the report exits 1 on a miss and 0 without} -body {
    list [::quasi_diff::steps::report [runs report_pass [both_corners 0.01 0.001]]] \
        [::quasi_diff::steps::report [runs report_miss [both_corners 0.2 0.001]]]
} -output * -match glob -result {0 1}

# a stand-in for signoff sim that writes one run folder as signoff names it
set fake [file join $root tests steps_fake.tcl]

test jobs-5.1 {one run a bench, corner and setting, each on one core} -body {
    set jobs [::quasi_diff::steps::jobs OUT {} 0]
    list [expr {[llength $jobs]/2}] [lsort -unique [lmap {folder command} $jobs {lindex $command [lsearch $command -j]+1}]] \
        [lmap {folder command} [lrange $jobs 0 3] {list [file tail $folder] [lrange $command 3 end]}]
} -result {16 1 {{ff_hot.noise_100n {noise --corner ff_hot --schematic -j 1 --at vdd=1.14 --at t_max=100n}} {ff_hot.touch_100n {touch --corner ff_hot --schematic -j 1 --at vdd=1.14 --at t_max=100n}}}}

test jobs-5.2 {the before column takes 100 and 50 ns only} -body {
    lmap {folder command} [::quasi_diff::steps::jobs OUT tt 1] {file tail $folder}
} -result {tt.noise_100n tt.touch_100n tt.noise_50n tt.touch_50n}

test jobs-5.3 {the reltol setting passes 1e-4 and has a folder of its own} -body {
    set jobs [::quasi_diff::steps::jobs OUT tt 0]
    lmap {folder command} [lrange $jobs end-3 end] {list [file tail $folder] [lrange $command end-3 end]}
} -result {{tt.noise_100n_reltol {--at t_max=100n --at reltol=0.0001}} {tt.touch_100n_reltol {--at t_max=100n --at reltol=0.0001}}}

test run-5.4 {every job of the stand-in runs, and the report reads all eight settings} -body {
    set ::quasi_diff::steps::signoff [list [info nameofexecutable] $fake]
    set out [file join $scratch fake_runs]
    ::quasi_diff::steps::run $out 0,0 {} 0
    set ::quasi_diff::steps::signoff signoff
    set rows [::quasi_diff::steps::collect $out]
    list [llength [glob -directory $out *.out]] [lmap row $rows {list [dict get $row corner] [dict get $row setting]}]
} -output * -match glob -result {16 {{ff_hot {100 ns}} {ff_hot {50 ns}} {ff_hot {25 ns}} {ff_hot {100 ns, reltol 1e-4}} {tt {100 ns}} {tt {50 ns}} {tt {25 ns}} {tt {100 ns, reltol 1e-4}}}}

file delete -force $scratch
cleanupTests
