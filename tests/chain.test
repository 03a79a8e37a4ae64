package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# ngspice 45 lowers the case of a set line in a deck but not of setcs, which
# the decks use for qd_root; root-9.1 and root-9.2 hold them to it
set env(ROOT) $root
unset -nocomplain env(root) env(qd_root)

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-chain-[pid]]
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "'$text' is no SPICE number"
    }
    if {$suffix eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# name=value pairs of the .param lines of a file, as written
proc params {path} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> pairs]} {
            foreach pair [regexp -all -inline {\w+=\S+} $pairs] {
                lassign [split $pair =] name value
                dict set found $name $value
            }
        }
    }
    return $found
}

# scan timing of the stand-in, on the decks' 5 ns grid
set short {t_reset 100n t_int 240n t_nov 20n t_max 10n}
set committed [dict filter [params [file join $root benches chain.sp]] key t_reset t_int t_nov t_max]

# the chain's derived times in seconds
proc timing_of {timing windows} {
    dict with timing {}
    set reset [spice_value $t_reset]
    set int [spice_value $t_int]
    set nov [spice_value $t_nov]
    dict create t_reset $reset t_int $int t_nov $nov t_edge [expr {$reset + 2*$nov}] \
        period [expr {$reset + 3*$nov + $windows*$int}]
}

# a copy of a bench deck with the stand-in chain beside it; edits are pairs
# of deck text and its replacement
proc prepare {name bench outputs {timing {}} {edits {}}} {
    if {$timing eq {}} {
        set timing $::short
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [slurp [file join $::root benches $bench.sp]]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "benches/$bench.sp has no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    write [file join $folder $bench.sp] $text
    file copy -force [file join $::cases chain chain.sp] [file join $::cases chain fixture_standin.sp] $folder
    dict with timing {
        write [file join $folder timing.sp] \
            ".param t_reset=$t_reset t_int=$t_int t_nov=$t_nov\n.param t_max=$t_max\n"
    }
    write [file join $folder outputs.sp] $outputs

    # figures are compared to a part in a million, so they are printed with 12 digits
    write [file join $folder .spiceinit] "set num_threads=1\nset numdgt=12\n"
    return [file join $folder $bench.sp]
}

# the exit status and ngspice's output
proc simulate {deck} {
    set here [pwd]
    cd [file dirname $deck]
    set ::env(SPICE_USERINIT_DIR) [file dirname $deck]
    set failed [catch {exec ngspice -b [file tail $deck] 2>@1} output options]
    cd $here
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice could not be run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc succeed {deck} {
    lassign [simulate $deck] status output
    if {$status != 0 || [llength [errors_of $output]]} {
        error "ngspice failed with status $status:\n[join [lrange [split $output \n] end-15 end] \n]"
    }
    return $output
}

# figures printed under a name, each with the last heading line before it
proc figures {output name} {
    set found {}
    set heading {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^subframe \d} $line]} {
            set heading $line
        } elseif {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend found $heading $value
        }
    }
    return $found
}

proc values {output name} {
    lmap {heading value} [figures $output $name] {set value}
}

proc errors_of {output} {
    lsearch -all -inline -regexp [split $output \n] {^(Error|ERROR)|failed:$|No such file}
}

# differences between printed and expected figures, both as label value pairs
proc disagree {found expected} {
    if {[llength $found] != [llength $expected]} {
        return [list "[expr {[llength $found]/2}] figures printed, [expr {[llength $expected]/2}] expected"]
    }
    set wrong {}
    foreach {label value} $found {want_label want} $expected {
        if {$label ne $want_label || abs($value - $want) > 1e-6*abs($want)} {
            lappend wrong "'$label' $value, expected '$want_label' $want"
        }
    }
    return $wrong
}

# a piecewise-linear function of time, flat for hold either side of each
# sample time
proc pwl {times values hold} {
    set points [list 0 [lindex $values 0]]
    foreach time $times value $values {
        lappend points [expr {$time - $hold}] $value [expr {$time + $hold}] $value
    }
    lappend points 1 [lindex $values end]
    return "pwl(time, [join [lmap point $points {format %.17g $point}] {, }])"
}

proc conventional {subframe} {
    expr {$subframe == 1 ? 1 : 14}
}

proc valid {subframe} {
    expr {$subframe == 1 ? {8 9 10 11 12 13 14} : {1 2 3 4 5 6 7}}
}

# noise: errors against sample 0 for samples 1 to 8, by subframe and channel

proc noise_errors {design subframe channel} {
    if {[dict exists $design $subframe,$channel]} {
        return [dict get $design $subframe,$channel]
    }
    if {$channel == [conventional $subframe]} {
        return {20e-3 -18e-3 16e-3 -14e-3 12e-3 -10e-3 8e-3 -6e-3}
    }
    lmap k {1 2 3 4 5 6 7 8} {
        expr {0.4e-3*(1 + $channel/7.0)*sin(1.7*$k + $channel + $subframe)}
    }
}


proc noise_outputs {design} {
    set timing [timing_of $::short 1]
    set first [expr {[dict get $timing t_edge] + [dict get $timing t_int]}]
    set times [lmap k {0 1 2 3 4 5 6 7 8} {expr {$first + $k*[dict get $timing period]}}]
    set lines {}
    for {set channel 1} {$channel <= 14} {incr channel} {
        set base [expr {0.6 + 2e-3*$channel}]
        set terms {}
        foreach subframe {1 2} {
            set values [list $base]
            foreach error [noise_errors $design $subframe $channel] {
                lappend values [expr {$base + $error}]
            }
            lappend terms [pwl $times $values [dict get $timing t_nov]]
        }
        lappend lines "Bout$channel out$channel 0 V = (2 - subframe)*[lindex $terms 0]" \
            "+ + (subframe - 1)*[lindex $terms 1]"
    }
    return [join $lines \n]\n
}

proc noise_expected {design} {
    set expected {conventional_mv {} suppression_db {} suppression_rms_db {}}
    foreach subframe {1 2} {
        foreach channel [concat [conventional $subframe] [valid $subframe]] {
            set errors [noise_errors $design $subframe $channel]
            set worst [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
            set squares [tcl::mathop::+ {*}[lmap error $errors {expr {$error*$error}}]]
            set rms [expr {sqrt($squares/[llength $errors])}]
            if {$channel == [conventional $subframe]} {
                set worst_conventional $worst
                set rms_conventional $rms
                dict lappend expected conventional_mv {} [expr {1000*$worst}]
                continue
            }
            set label "subframe $subframe channel $channel"
            dict lappend expected suppression_db $label [expr {20*log10($worst_conventional/$worst)}]
            dict lappend expected suppression_rms_db $label [expr {20*log10($rms_conventional/$rms)}]
        }
    }
    return $expected
}

proc noise_run {name design {edits {}}} {
    simulate [prepare $name noise [noise_outputs $design] {} $edits]
}

proc noise_check {name design} {
    lassign [noise_run $name $design] status output
    noise_compare $status $output $design
}

proc noise_compare {status output design} {
    if {$status != 0} {
        return [list "exit status $status" {*}[errors_of $output]]
    }
    set expected [noise_expected $design]
    set wrong {}
    foreach name {suppression_db suppression_rms_db} {
        lappend wrong {*}[disagree [figures $output $name] [dict get $expected $name]]
    }
    set conventional [lmap value [values $output conventional_mv] {list {} $value}]
    lappend wrong {*}[disagree [concat {*}$conventional] [dict get $expected conventional_mv]]
    return $wrong
}

test standin-0.1 {the stand-in's derived times and fixture are the lines of benches/chain.sp} -body {
    set chain [split [slurp [file join $root benches chain.sp]] \n]
    set missing {}
    foreach line [split [slurp [file join $cases chain chain.sp]] \n] {
        if {[string match .include* $line]} {
            if {$line eq ".include outputs.sp"} {
                break
            }
            continue
        }
        if {$line eq {} || [regexp {^(\*|\.param (vdd|standin_))} $line]} {
            continue
        }
        if {$line ni $chain} {
            lappend missing $line
        }
    }
    set missing
} -result {}

test noise-1.1 {a valid channel's worst error on the first sample and another's on the last} -body {
    noise_check worst_valid {
        1,8 {-2e-3 0.5e-3 -0.4e-3 0.3e-3 -0.2e-3 0.1e-3 -0.1e-3 0.05e-3}
        1,9 {0.1e-3 -0.2e-3 0.3e-3 -0.4e-3 0.5e-3 -0.6e-3 0.7e-3 -1.5e-3}
        2,3 {1.2e-3 -0.1e-3 0 0 0 0 0 0}
        2,6 {0 0 0 0 0 0 0.2e-3 0.9e-3}
    }
} -result {}

test noise-1.2 {the conventional channel's worst error on the first sample, then on the last} -body {
    noise_check worst_conventional {
        1,1 {-25e-3 5e-3 -4e-3 3e-3 -2e-3 1e-3 -1e-3 2e-3}
        2,14 {2e-3 -3e-3 4e-3 -5e-3 6e-3 -7e-3 8e-3 30e-3}
    }
} -result {}

test noise-1.3 {subframe 2 takes channel 14 as conventional and reports channels 1 to 7} -body {
    set design {
        2,1 {40e-3 -40e-3 40e-3 -40e-3 40e-3 -40e-3 40e-3 -40e-3}
        2,14 {12e-3 -11e-3 10e-3 -9e-3 8e-3 -7e-3 6e-3 -5e-3}
        2,8 {0 0 0 0 0 0 0 0}
    }
    lassign [noise_run subframe_two $design] status output
    list [lsearch -all -inline -glob [split $output \n] {subframe 2 *}] [noise_compare $status $output $design]
} -result {{{subframe 2 channel 1} {subframe 2 channel 2} {subframe 2 channel 3} {subframe 2 channel 4} {subframe 2 channel 5} {subframe 2 channel 6} {subframe 2 channel 7}} {}}

# 2.68 pF against 2.66 pF is -0.746 %, and the stand-in's finite loop gain
# takes about 0.001 % more
test noise-1.4 {the in-deck CF search lands on the stand-in's code 6} -body {
    lassign [noise_run cf_search {}] status output
    list $status [lmap value [values $output cf_code] {format %.0f $value}] \
        [lmap value [values $output cf_error_pct] {expr {abs($value + 0.746) < 0.005}}]
} -result {0 6 1}

test noise-2.1 {fewer than eight cycles stop the run before any figure} -body {
    lassign [noise_run seven_cycles {} {{.param k_cycles=8} {.param k_cycles=7}}] status output
    list $status [errors_of $output] [llength [values $output suppression_db]]
} -result {1 {{Error: k_cycles is 7 fewer than eight landing times}} 0}

test noise-2.2 {a conventional error under 10 mV stops the run before any figure} -body {
    lassign [noise_run quiet {1,1 {9.9e-3 -5e-3 4e-3 -3e-3 2e-3 -1e-3 1e-3 -1e-3}}] status output
    list $status [errors_of $output] [llength [values $output suppression_db]]
} -result {1 {{Error: the conventional channel moved by only 9.9 mV}} 0}

# a transient cut short, as a failed operating point or step leaves it, must
# stop the deck; the copies of noise-2.3 and touch-4.7 run to half their end
test noise-2.3 {a noise transient that ends early stops the run before any figure} -body {
    lassign [noise_run short {} [list {tran $&t_step $&t_stop 0 $&t_max} "let half_stop = t_stop/2\ntran \$&t_step \$&half_stop 0 \$&t_max"]] status output
    list $status [errors_of $output] [llength [values $output suppression_db]]
} -result {1 {{Error: the transient did not reach its end}} 0}

# common electrode of the noise deck over the first subframe's transient, with
# the committed scan timing of benches/chain.sp, at every time point that
# ngspice took

proc ce_wave {} {
    set folder [file join $::scratch ce_wave]
    if {![file isdirectory $folder]} {
        set edits [list " out13 out14\n" " out13 out14 ce\n" \
            {tran $&t_step $&t_stop 0 $&t_max} "tran \$&t_step \$&t_stop 0 \$&t_max\n  wrdata ce.txt v(ce)\n  quit 0"]
        succeed [prepare ce_wave noise [noise_outputs {}] $::committed $edits]
    }
    lmap line [split [string trim [slurp [file join $folder ce.txt]]] \n] {
        lrange $line 0 1
    }
}

# corners of the steps, from the timing of benches/chain.sp and the landing
# rule of benches/noise.sp
proc ce_corners {} {
    set timing [timing_of $::committed 1]
    dict with timing {}
    set edge [spice_value [dict get [params [file join $::root benches noise.sp]] ce_edge]]
    set corners {}
    for {set m 1} {$m <= 8} {incr m} {
        set shift [expr {($m - 1)*$period/8}]
        if {$shift >= 2*$t_nov + $t_int} {
            set shift [expr {$shift - $period}]
        }
        set landing [expr {$m*$period + $t_reset + $shift}]
        lappend corners $landing [expr {$landing + $edge}]
    }
    return $corners
}

# every change of level, as its start, end and the levels before and after
proc steps {wave} {
    set found {}
    lassign [lindex $wave 0] before level
    set start {}
    foreach point [lrange $wave 1 end] {
        lassign $point time value
        if {abs($value - $level) > 1e-9} {
            if {$start eq {}} {
                set start $before
                set from $level
            }
            set end $time
        } elseif {$start ne {}} {
            lappend found [list $start $end $from $level]
            set start {}
        }
        set before $time
        set level $value
    }
    if {$start ne {}} {
        lappend found [list $start $end $from $level]
    }
    return $found
}

test ce-3.1 {eight alternating 0.1 V steps of 20 ns, one between each pair of samples} -body {
    set timing [timing_of $committed 1]
    set period [dict get $timing period]
    set first [expr {[dict get $timing t_edge] + [dict get $timing t_int]}]
    set found [steps [ce_wave]]
    set sizes [lmap step $found {format %.3f [expr {[lindex $step 3] - [lindex $step 2]}]}]
    set edges [lsort -unique [lmap step $found {format %.3f [expr {1e9*([lindex $step 1] - [lindex $step 0])}]}]]
    set opening [expr {abs([lindex $found 0 0] - $period - [dict get $timing t_reset]) < 1e-12}]
    set placed [lmap step $found m {1 2 3 4 5 6 7 8} {
        expr {[lindex $step 0] > $first + ($m - 1)*$period + 1e-12
            && [lindex $step 1] <= $first + $m*$period + 1e-12}
    }]
    list [llength $found] $sizes $opening $edges $placed
} -result {8 {0.100 -0.100 0.100 -0.100 0.100 -0.100 0.100 -0.100} 1 20.000 {1 1 1 1 1 1 1 1}}

test ce-3.2 {every corner of a common-electrode step is a time point of the transient} -body {
    set times [lmap point [ce_wave] {lindex $point 0}]
    set missed {}
    foreach corner [ce_corners] {
        set nearest [tcl::mathfunc::min {*}[lmap time $times {expr {abs($time - $corner)}}]]
        if {$nearest > 1e-15} {
            lappend missed [format "%.6g s, nearest point %.3g s away" $corner $nearest]
        }
    }
    list [llength [ce_corners]] $missed
} -result {16 {}}

# touch: touch signals at T and 4T by subframe, segment and channel

proc touched {subframe segment} {
    lindex [expr {$subframe == 1 ? {1 8 14} : {14 7 1}}] $segment
}

proc touch_signal {design subframe segment channel} {
    if {[dict exists $design $subframe,$segment,$channel]} {
        return [dict get $design $subframe,$segment,$channel]
    }
    if {$channel == [touched $subframe $segment]} {
        return [list [expr {-40e-3 + 2e-3*$segment}] [expr {-42e-3 + 1e-3*$segment}]]
    }
    set sign [expr {($channel + $segment + $subframe) % 3 ? 1 : -1}]
    set sample [expr {$sign*0.2e-3*(1 + 0.1*$channel + 0.3*$segment)}]
    list $sample [expr {1.05*$sample + 20e-6}]
}

proc touch_outputs {design} {
    set timing [timing_of $::short 4]
    set times {}
    foreach segment {0 1 2} {
        foreach windows {1 4} {
            lappend times [expr {$segment*[dict get $timing period] + [dict get $timing t_edge]
                + $windows*[dict get $timing t_int]}]
        }
    }
    set lines {}
    set hold [dict get $timing t_nov]
    for {set channel 1} {$channel <= 14} {incr channel} {
        set untouched {}
        foreach segment {0 1 2} {
            lappend untouched [expr {0.6 + 2e-3*$channel + 1e-3*$segment}] \
                [expr {0.6005 + 2e-3*$channel + 1e-3*$segment}]
        }
        set terms {}
        foreach subframe {1 2} {
            set values {}
            foreach segment {0 1 2} {
                foreach base [lrange $untouched [expr {2*$segment}] [expr {2*$segment + 1}]] \
                        signal [touch_signal $design $subframe $segment $channel] {
                    lappend values [expr {$base + $signal}]
                }
            }
            lappend terms [pwl $times $values $hold]
        }
        lappend lines "Brout$channel rout$channel 0 V = [pwl $times $untouched $hold]" \
            "Bout$channel out$channel 0 V = (2 - subframe)*[lindex $terms 0]" "+ + (subframe - 1)*[lindex $terms 1]"
    }
    return [join $lines \n]\n
}

# the deck's crosstalk headings read "channel 8, channel 9", but echo
# drops the comma
proc touch_expected {design} {
    set expected {reference_mv {} settling_pct {} match_db {} crosstalk_pct {}}
    foreach subframe {1 2} {
        lassign [touch_signal $design $subframe 0 [conventional $subframe]] reference settled
        dict lappend expected reference_mv {} [expr {1000*abs($settled)}]
        foreach segment {0 1 2} {
            set victim [touched $subframe $segment]
            lassign [touch_signal $design $subframe $segment $victim] sample final
            set label "subframe $subframe touch on channel $victim"
            dict lappend expected settling_pct $label [expr {100*abs($sample - $final)/abs($final)}]
            if {$segment > 0} {
                dict lappend expected match_db $label [expr {abs(20*log10(abs($sample/$reference)))}]
            }
            foreach channel [valid $subframe] {
                if {$channel != $victim} {
                    set other [lindex [touch_signal $design $subframe $segment $channel] 0]
                    dict lappend expected crosstalk_pct "$label channel $channel" [expr {100*$other/$sample}]
                }
            }
        }
    }
    return $expected
}

set touch_runs [dict create]

proc touch_run {name design} {
    if {![dict exists $::touch_runs $name]} {
        dict set ::touch_runs $name [simulate [prepare $name touch [touch_outputs $design]]]
    }
    return [dict get $::touch_runs $name]
}

proc touch_check {name design figure} {
    lassign [touch_run $name $design] status output
    if {$status != 0} {
        return [list "exit status $status" {*}[errors_of $output]]
    }
    set expected [dict get [touch_expected $design] $figure]
    if {$figure eq "reference_mv"} {
        return [disagree [concat {*}[lmap value [values $output $figure] {list {} $value}]] $expected]
    }
    disagree [figures $output $figure] $expected
}

set mixed {1,1,9 {0.8e-3 0.85e-3} 1,1,10 {-0.6e-3 -0.62e-3} 2,2,3 {-1.1e-3 -1.2e-3}}

test touch-4.1 {reference_mv is the conventional channel's settled signal} -body {
    touch_check mixed $mixed reference_mv
} -result {}

test touch-4.2 {settling_pct of the touched channel in every segment} -body {
    touch_check mixed $mixed settling_pct
} -result {}

test touch-4.3 {match_db of the nearest and farthest touches against the conventional one} -body {
    touch_check mixed $mixed match_db
} -result {}

test touch-4.4 {crosstalk_pct of every untouched valid channel} -body {
    touch_check mixed $mixed crosstalk_pct
} -result {}

test touch-4.5 {a crosstalk of either sign keeps its sign} -body {
    lassign [touch_run mixed $mixed] status output
    set found [figures $output crosstalk_pct]
    lmap heading {{subframe 1 touch on channel 8 channel 9} {subframe 1 touch on channel 8 channel 10}} {
        format %.3f [dict get $found $heading]
    }
} -result {-2.105 1.579}

test touch-4.6 {a reference under 5 mV stops the run before any figure} -body {
    lassign [touch_run weak {1,0,1 {-4.5e-3 -4.9e-3}}] status output
    list $status [errors_of $output] [llength [values $output settling_pct]]
} -result {1 {{Error: the conventional channels touch signal is only 4.9 mV}} 0}

test touch-4.7 {a touch transient that ends early stops the run before any figure} -body {
    lassign [simulate [prepare short_touch touch [touch_outputs {}] {} \
        [list {tran $&t_step $&t_stop 0 $&t_max} "let half_stop = t_stop/2\ntran \$&t_step \$&half_stop 0 \$&t_max"]]] status output
    list $status [errors_of $output] [llength [values $output settling_pct]]
} -result {1 {{Error: the transient did not reach its end}} 0}

# TXU of the touch deck's measured panel over the transient of each subframe

proc txu_runs {} {
    set folder [file join $::scratch txu]
    if {[file isdirectory $folder]} {
        return $folder
    }
    set deck [slurp [file join $::root benches touch.sp]]
    regexp {\n\.control\n.*\.endc\n} $deck control
    set lines {.control set num_threads=1}
    foreach subframe {1 2} {
        lappend lines "alterparam subframe = $subframe" reset \
            "tran 5n \$&t_stop 0 5n" "wrdata txu_$subframe.txt v(tx) v(txu1) v(txu7) v(txu8) v(txu14)"
    }
    lappend lines .endc
    set path [prepare txu touch {} {} [list $control \n[join $lines \n]\n]]
    succeed $path
    return [file dirname $path]
}

# segments in which each TXU holds still while TX is high; a TXU that is
# neither TX nor 0, or that follows TX in part of a segment, is an error
proc holds {path} {
    set timing [timing_of $::short 4]
    set held {1 {} 7 {} 8 {} 14 {}}
    set followed {1 {} 7 {} 8 {} 14 {}}
    foreach line [split [string trim [slurp $path]] \n] {
        set time [lindex $line 0]
        set tx [lindex $line 1]
        set segment [expr {int(floor(($time - [dict get $timing t_reset]/2)/[dict get $timing period]))}]
        foreach channel {1 7 8 14} column {3 5 7 9} {
            set txu [lindex $line $column]
            if {abs($txu - $tx) < 1e-9} {
                if {$tx > 1e-9} {
                    dict lappend followed $channel $segment
                }
            } elseif {abs($txu) < 1e-9} {
                dict lappend held $channel $segment
            } else {
                error "TXU$channel is $txu at $time s, with TX at $tx"
            }
        }
    }
    dict map {channel segments} $held {
        set segments [lsort -unique $segments]
        foreach segment $segments {
            if {$segment in [dict get $followed $channel]} {
                error "TXU$channel follows TX in part of segment $segment"
            }
        }
        set segments
    }
}

test txu-5.1 {touches of the first subframe hold TXU1, TXU8 and TXU14 in segments 0, 1 and 2} -body {
    holds [file join [txu_runs] txu_1.txt]
} -result {1 0 7 {} 8 1 14 2}

test txu-5.2 {touches of the second subframe hold TXU14, TXU7 and TXU1 in segments 0, 1 and 2} -body {
    holds [file join [txu_runs] txu_2.txt]
} -result {1 2 7 1 8 {} 14 0}

test txu-5.3 {the reference chain's panel has every TXU on TX} -body {
    set deck [string map [list \n+ {}] [slurp [file join $root benches touch.sp]]]
    regexp -line {^xreference_panel .*$} $deck line
    list [lsort -unique [lrange $line 15 29]] [lrange $line end-2 end]
} -result {tx {ce 0 panel}}

test txu-5.4 {every segment has a TX pulse} -body {
    set timing [timing_of $short 4]
    set high {}
    foreach line [split [string trim [slurp [file join [txu_runs] txu_1.txt]]] \n] {
        lassign $line time tx
        if {$tx > 1.1} {
            lappend high [expr {int(floor(($time - [dict get $timing t_reset]/2)/[dict get $timing period]))}]
        }
    }
    lsort -unique $high
} -result {0 1 2}

test constants-6.1 {the chain's CF search uses the calibration's test capacitor, target and frequency} -body {
    source [file join $root cal calibrate.tcl]
    set chain [params [file join $root benches chain.sp]]
    lmap {name variable} {cal_test test_capacitance cal_cf_target cf_target cal_frequency frequency} {
        list [format %g [spice_value [dict get $chain $name]]] \
            [format %g [set ::quasi_diff::calibrate::$variable]]
    }
} -result {{6e-13 6e-13} {2.66e-12 2.66e-12} {10000 10000}}

test cf-7.1 {cf.ngspice without qd_root stops the run} -body {
    set folder [file join $scratch no_root]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\n"
    set deck [write [file join $folder run.sp] \
        "cf search without qd_root\nR1 a 0 1\n.control\nsource \$ROOT/cal/cf.ngspice\n.endc\n.end\n"]
    lassign [simulate $deck] status output
    list $status [errors_of $output]
} -result {1 {{Error: the CF search needs qd_root the projects path}}}

# the reference panel at 1 kHz, 1 V on one node and 0 V through an ammeter
# on every other port

proc panel_folder {} {
    set folder [file join $::scratch panel]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\n"
    return $folder
}

proc panel_run {name driven figures} {
    set folder [panel_folder]
    set lines [list "panel $name" ".include [file join $::root benches panel.sp]"]
    set ports {}
    for {set line 1} {$line <= 14} {incr line} {
        lappend lines "Vrx$line rx$line 0 dc 0 ac [expr {"rx$line" eq $driven}]"
        lappend ports rx$line
    }
    for {set line 1} {$line <= 14} {incr line} {
        if {$driven eq "tx_and_txu"} {
            lappend ports tx
        } else {
            lappend lines "Vtxu$line txu$line 0 dc 0 ac [expr {"txu$line" eq $driven}]"
            lappend ports txu$line
        }
    }
    lappend lines "Vtx tx 0 dc 0 ac [expr {$driven in {tx tx_and_txu}}]" "Vce ce 0 dc 0 ac 0" \
        "xpanel [join $ports] tx ce 0 panel" ".control" "ac lin 1 1k 1k"
    foreach {figure source sign} $figures {
        lappend lines "let $figure = ${sign}e12*imag(i($source))/(2*pi*1e3)" "print $figure"
    }
    lappend lines ".endc" ".end"
    set output [succeed [write [file join $folder $name.sp] [join $lines \n]\n]]
    lmap {figure source sign} $figures {
        format %.3f [lindex [values $output $figure] 0]
    }
}

test panel-8.1 {an inner line carries CP, CD, CM and two 1 pF neighbours, an end line one} -body {
    list [panel_run inner rx7 {line_pf vrx7 -1}] [panel_run end rx1 {line_pf vrx1 -1}] \
        [panel_run other_end rx14 {line_pf vrx14 -1}]
} -result {27.600 26.600 26.600}

test panel-8.2 {a line couples 1 pF into each neighbour and nothing further} -body {
    panel_run coupling rx7 {left_pf vrx6 1 right_pf vrx8 1 next_left_pf vrx5 1 next_right_pf vrx9 1}
} -result {1.000 1.000 0.000 0.000}

test panel-8.3 {TX reaches a line through 0.6 pF when its TXU moves with it, 0.54 pF when held} -body {
    list [panel_run untouched tx_and_txu {tx_pf vrx7 1}] [panel_run touched tx {tx_pf vrx7 1}]
} -result {0.600 0.540}

test panel-8.4 {a line is 8 kOhm from pad to far end, and TX couples in at the far end} -body {
    set deck [write [file join [panel_folder] line.sp] [join [list "panel line" \
        ".include [file join $root benches panel.sp]" \
        "Vrx rx 0 dc 1 ac 0" "Vend s8 0 dc 0 ac 0" "Vtx tx 0 dc 0 ac 1" "Vce ce 0 dc 0 ac 0" \
        "xrx rx s1 s2 s3 s4 s5 s6 s7 s8 tx tx ce 0 panel_rx" \
        ".control" "op" "let line_kohm = -1e-3/i(vrx)" "print line_kohm" \
        "ac lin 1 1k 1k" "let far_pf = 1e12*imag(i(vend))/(2*pi*1e3)" \
        "let pad_pf = 1e12*imag(i(vrx))/(2*pi*1e3)" "print far_pf pad_pf" ".endc" ".end"] \n]\n]
    set output [succeed $deck]
    lmap figure {line_kohm far_pf pad_pf} {format %.3f [lindex [values $output $figure] 0]}
} -result {8.000 0.600 0.000}

# both chains of a deck, and the transients that hold them

test chain-10.1 {benches/chain.sp places the fourteen-slice chain once, the touch deck its untouched reference beside it} -body {
    set text [string map [list \n+ {}] [slurp [file join $root benches chain.sp]]]
    regexp {\n\.subckt chain ([^\n]*)\n(.*?)\n\.ends} $text -> ports body
    set slices [llength [regexp -all -inline -line {^X\d+ .* rx_channel$} $body]]
    set placed {}
    foreach deck {chain.sp touch.sp noise.sp} {
        set text [string map [list \n+ {}] [slurp [file join $root benches $deck]]]
        lappend placed $deck [lmap line [regexp -all -inline -line {^x\S+ .* chain$} $text] {
            list [lindex $line 0] [lindex $line 1] [lindex $line 14] [lindex $line 15] [lindex $line 28]
        }]
    }
    list [llength $ports] $slices $placed
} -result {42 14 {chain.sp {{xchain rx1 rx14 out1 out14}} touch.sp {{xreference rrx1 rrx14 rout1 rout14}} noise.sp {}}}

proc transients {bench} {
    set deck [slurp [file join $::root benches $bench.sp]]
    regexp {\n\.control\n(.*)\.endc\n} $deck -> control
    set loop [string range $control [string first "while subframe le 2" $control] end]
    list [llength [regexp -all -inline -line {^\s*tran } $control]] \
        [llength [regexp -all -inline -line {^\s*tran } $loop]] \
        [regexp -all -inline -line {let wave = .*$} $control]
}

test chain-10.2 {each chain deck runs one transient a subframe, the touch deck reading the touched chain less its reference} -body {
    list [transients touch] [transients noise]
} -result {{1 1 {{let wave = v(out$&channel) - v(rout$&channel)}}} {1 1 {{let wave = v(out$&channel)}}}}

# reltol is a parameter for the study of the step control; 1e-3 is ngspice's
# own default. The stand-in's outputs are sources, so an RC on the marker
# gives the step control something to follow.
proc time_points {bench reltol} {
    set edits [list {.param t_step=5n} ".param t_step=5n\n.param reltol=$reltol\nRprobe mark probe 10k\nCprobe probe 0 10p" \
        {tran $&t_step $&t_stop 0 $&t_max} "tran \$&t_step \$&t_stop 0 \$&t_max\n  let points = length(time)\n  print points\n  quit 0"]
    set outputs [expr {$bench eq "noise" ? [noise_outputs {}] : [touch_outputs {}]}]
    set output [succeed [prepare ${bench}_reltol_$reltol $bench $outputs {} $edits]]
    expr {int([lindex [values $output points] 0])}
}

test chain-10.3 {the reltol parameter reaches the transient of both decks} -body {
    lmap bench {touch noise} {
        expr {[time_points $bench 1e-6] > [time_points $bench 1e-3]}
    }
} -result {1 1}

test chain-10.4 {the committed reltol is ngspice's default} -body {
    dict get [params [file join $root benches chain.sp]] reltol
} -result 1e-3

# the case of a set line is lowered for the name after $ and for the value,
# so a path with capitals is lost either way

proc cf_outcome {run} {
    lassign $run status output
    list $status [errors_of $output] [lmap value [values $output cf_code] {format %.0f $value}]
}

test root-9.1 {the chain decks find the project under plain ngspice with ROOT in the environment} -body {
    list [cf_outcome [noise_run root_only {}]] \
        [cf_outcome [simulate [prepare root_only_touch touch [touch_outputs {}]]]]
} -result {{0 {} 6} {0 {} 6}}

test root-9.2 {a project path with capitals, written into the decks for ROOT as signoff does} -body {
    set project [file join $scratch Project]
    file link -symbolic $project $root
    set edits [list {$ROOT} $project]
    list [cf_outcome [noise_run capitals {} $edits]] \
        [cf_outcome [simulate [prepare capitals_touch touch [touch_outputs {}] {} $edits]]]
} -result {{0 {} 6} {0 {} 6}}

file delete -force $scratch
cleanupTests
