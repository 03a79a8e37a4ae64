#!/usr/bin/env tclsh
# tclsh benches/study/steps.tcl run OUT ?-cores LIST? ?-corners NAMES? ?-before?
# tclsh benches/study/steps.tcl report OUT
package require Tcl 8.6

namespace eval ::quasi_diff::steps {
    variable config benches/study/chain.toml
    variable signoff signoff

    # corner, and the --at of its operating point
    variable corners {ff_hot {vdd=1.14} tt {}}

    # setting label, t_max and reltol as signoff names their run folders; the
    # signed-off default first
    variable settings {
        {100 ns} 100n {}
        {50 ns} 50n {}
        {25 ns} 25n {}
        {100 ns, reltol 1e-4} 100n 0.0001
    }

    # largest spread of a figure over the settings of one corner
    variable limits {settling 0.05 match 0.01 suppression 0.01}

    # figure, how many a run prints, and which one the table takes
    variable figures {
        touch settling_pct 6 max
        touch match_db 4 max
        noise suppression_db 14 min
    }
}

# every value printed as "name = number", in order
proc ::quasi_diff::steps::printed {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name = (.*)\$" $line -> value]} {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "$name = '$value' is no number"
            }
            lappend found $value
        }
    }
    return $found
}

# the figure that the table takes from a run's log
proc ::quasi_diff::steps::figure {text name count pick} {
    set values [printed $text $name]
    if {[llength $values] != $count} {
        error "[llength $values] values of $name printed, $count expected"
    }
    tcl::mathfunc::$pick {*}$values
}

proc ::quasi_diff::steps::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run folders of a bench at one setting, from the folders of every command
# of the corner; signoff names a folder by the corner and the sorted --at
# values (tt_reltol_0.0001_t_max_100n)
proc ::quasi_diff::steps::matches {out corner bench t_max reltol} {
    set found {}
    foreach folder [glob -nocomplain -types d [file join $out $corner.* spec $bench *]] {
        set name [file tail $folder]
        if {![regexp "_t_max_${t_max}(_|\$)" $name]} {
            continue
        }
        if {$reltol eq {} ? [string match *_reltol_* $name] : ![regexp "_reltol_${reltol}(_|\$)" $name]} {
            continue
        }
        lappend found $folder
    }
    return $found
}

# exactly one must match
proc ::quasi_diff::steps::run_folder {out corner bench t_max reltol} {
    set found [matches $out $corner $bench $t_max $reltol]
    if {[llength $found] != 1} {
        error "[llength $found] runs of $bench for $corner at t_max $t_max, reltol '$reltol' in $out, one expected"
    }
    lindex $found 0
}

# the supply that the deck ran at, the last .param vdd that signoff wrote
proc ::quasi_diff::steps::deck_vdd {folder} {
    set values [regexp -all -inline -line {^\.param vdd=(\S+)$} [slurp [file join $folder run.sp]]]
    if {![llength $values]} {
        error "no .param vdd in $folder/run.sp"
    }
    lindex $values end
}

# seconds from the log's creation, when ngspice starts, to its last line.
# signoff writes every deck of one command at its start, so the deck's time
# stands in only where the file system keeps no creation time.
proc ::quasi_diff::steps::wall_time {folder} {
    foreach name {run.sp run.log} {
        if {![file exists [file join $folder $name]]} {
            error "no $name in $folder"
        }
    }
    set log [file join $folder run.log]
    set end [file mtime $log]
    set start [file mtime [file join $folder run.sp]]
    if {![catch {exec stat -c %W $log} born] && [string is integer -strict $born]
            && $born > 0 && $born >= $start && $born <= $end} {
        set start $born
    }
    expr {$end - $start}
}

# one row a corner and setting: figures, supply and wall times, for the
# settings that the output folder holds
proc ::quasi_diff::steps::collect {out} {
    variable corners
    variable settings
    variable figures
    set rows {}
    foreach {corner at} $corners {
        if {![llength [glob -nocomplain -types d [file join $out $corner.*]]]} {
            error "no runs of $corner in $out"
        }
        foreach {label t_max reltol} $settings {
            if {![llength [matches $out $corner touch $t_max $reltol]]} {
                continue
            }
            set row [dict create corner $corner setting $label]
            foreach bench {touch noise} {
                set run [run_folder $out $corner $bench $t_max $reltol]
                set text [slurp [file join $run run.log]]
                foreach {from name count pick} $figures {
                    if {$from eq $bench} {
                        dict set row [lindex [split $name _] 0] [figure $text $name $count $pick]
                    }
                }
                dict set row ${bench}_s [wall_time $run]
                dict set row ${bench}_vdd [deck_vdd $run]
            }
            lappend rows $row
        }
    }
    return $rows
}

# spread of each figure over the settings of each corner, and the misses
proc ::quasi_diff::steps::spreads {rows} {
    variable limits
    set found {}
    set misses {}
    foreach corner [lsort -unique [lmap row $rows {dict get $row corner}]] {
        set mine [lsearch -all -inline -index 1 -exact $rows $corner]
        if {[llength $mine] < 2} {
            error "$corner has [llength $mine] setting, two or more needed for a spread"
        }
        dict for {name limit} $limits {
            set values [lmap row $mine {dict get $row $name}]
            set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
            dict set found $corner $name $spread
            if {$spread > $limit} {
                lappend misses "$corner $name spread [format %.4f $spread] over $limit"
            }
        }
    }
    list $found $misses
}

proc ::quasi_diff::steps::report {out} {
    set rows [collect $out]
    if {![llength $rows]} {
        error "no runs in $out"
    }
    puts [format "%-8s %-22s %6s %9s %9s %11s %8s %8s" corner setting vdd settling match suppression touch noise]
    puts [format "%-8s %-22s %6s %9s %9s %11s %8s %8s" {} {} (V) (%) (dB) (dB) (s) (s)]
    foreach row $rows {
        dict with row {
            if {$touch_vdd != $noise_vdd} {
                error "$corner $setting: touch ran at $touch_vdd V and noise at $noise_vdd V"
            }
            puts [format "%-8s %-22s %6s %9.3f %9.4f %11.4f %8d %8d" \
                $corner $setting $touch_vdd $settling $match $suppression $touch_s $noise_s]
        }
    }
    lassign [spreads $rows] found misses
    dict for {corner spread} $found {
        puts [format "spread %-8s settling %.4f match %.4f suppression %.4f" $corner \
            [dict get $spread settling] [dict get $spread match] [dict get $spread suppression]]
    }
    foreach miss $misses {
        puts "miss: $miss"
    }
    expr {[llength $misses] > 0}
}

# one signoff sim a bench, corner and setting, each with an output folder of
# its own, one run a core; the before column runs the decks of an older
# commit at 100 and 50 ns only
proc ::quasi_diff::steps::jobs {out chosen before} {
    variable config
    variable corners
    variable settings
    variable signoff
    set found {}
    foreach {corner at} $corners {
        if {$chosen ne {} && $corner ni $chosen} {
            continue
        }
        foreach {label t_max reltol} $settings {
            if {$before && ($reltol ne {} || $t_max eq "25n")} {
                continue
            }
            foreach bench {noise touch} {
                set command [list {*}$signoff sim $config $bench --corner $corner --schematic -j 1]
                foreach value $at {
                    lappend command --at $value
                }
                lappend command --at t_max=$t_max
                set name $corner.${bench}_$t_max
                if {$reltol ne {}} {
                    lappend command --at reltol=[expr {$reltol}]
                    append name _reltol
                }
                lappend found [file join $out $name] $command
            }
        }
    }
    return $found
}

proc ::quasi_diff::steps::run {out cores chosen before} {
    variable queue [jobs $out $chosen $before]
    variable running 0
    file mkdir $out
    foreach core [split $cores ,] {
        start $core
    }
    while {$running} {
        vwait ::quasi_diff::steps::running
    }
}

proc ::quasi_diff::steps::start {core} {
    variable queue
    variable running
    if {![llength $queue]} {
        return
    }
    set queue [lassign $queue folder command]
    puts "[clock format [clock seconds] -gmt 1 -format %H:%M:%S] core $core: $command --out $folder"
    set pipe [open |[list taskset -c $core {*}$command --out $folder 2>@1] r]
    set log [open $folder.out w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::quasi_diff::steps::drain $pipe $log $core $folder]
    incr running
}

proc ::quasi_diff::steps::drain {pipe log core folder} {
    variable running
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    close $log
    puts "[clock format [clock seconds] -gmt 1 -format %H:%M:%S] core $core: $folder exited with $status"
    start $core
    incr running -1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/study/steps.tcl run OUT ?-cores LIST? ?-corners NAMES? ?-before? | report OUT"
    lassign $argv action out
    set options [dict create -cores 4,5 -corners {} -before 0]
    set words [lrange $argv 2 end]
    while {[llength $words]} {
        set words [lassign $words name]
        if {$name eq "-before"} {
            dict set options -before 1
        } elseif {$name in {-cores -corners} && [llength $words]} {
            set words [lassign $words value]
            dict set options $name $value
        } else {
            puts stderr $usage
            exit 2
        }
    }
    if {$action ni {run report} || $out eq {}} {
        puts stderr $usage
        exit 2
    }
    set ::env(PDK) ihp-sg13g2
    if {[catch {
        if {$action eq "run"} {
            ::quasi_diff::steps::run $out [dict get $options -cores] [split [dict get $options -corners] ,] \
                [dict get $options -before]
        }
        ::quasi_diff::steps::report $out
    } result]} {
        puts stderr "Error: $result"
        exit 1
    }
    exit $result
}
