#!/usr/bin/env tclsh
# worst cap_ratio error of extracted capacitor arrays against the unit size,
# the measurement behind capmin in lib/params.tcl
package require Tcl 8.6

namespace eval cap_study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build build/study/cap
    variable name cap_unit_study
    variable sizes {3 3.5 4}
    variable weight_lists {{2 1 2 4 2} {4 1 2 4 2} {8 1 2 4 2} {14 1 2 4 2} {10 1 2 4 8} {20 2 4 8 10}}
    variable corners {tt ss_cold ff_hot}
    variable limit 1.0
    variable capmin 3
    variable jobs 2
    variable timeout 600
    variable running {}
    variable failed {}
    variable done 0
}

proc cap_study::fail {message} {
    return -code error -errorcode {CAP_STUDY} $message
}

proc cap_study::options {arguments} {
    variable sizes
    variable weight_lists
    if {[llength $arguments] % 2} {
        fail "options come in -name value pairs, got '$arguments'"
    }
    foreach {key value} $arguments {
        switch -- $key {
            -sizes {set sizes $value}
            -weights {set weight_lists $value}
            default {fail "unknown option '$key', usage: tclsh doc/cap_unit_study.tcl ?-sizes {2 2.5}? ?-weights {{8 1 2 4 2} {10 1 2 4 8}}?"}
        }
    }
    if {![llength $sizes] || ![llength $weight_lists]} {
        fail "no unit sizes or no weight lists given"
    }
}

# one case dict per unit size and weight list, checked with the lowered capmin
proc cap_study::cases {} {
    variable sizes
    variable weight_lists
    set cases {}
    foreach size $sizes {
        foreach weights $weight_lists {
            if {[llength $weights] < 2} {
                fail "weights {$weights} hold one group, which has no ratio"
            }
            set options [list -w $size -l $size -weights $weights -ring 1]
            if {[catch {::quasi_diff::params caparray $options} message]} {
                fail "unit $size um, weights {$weights}: $message"
            }
            set name cap_w[::quasi_diff::token [::quasi_diff::nm w $size]]_k[join $weights x]
            lappend cases [dict create name $name generator caparray \
                arity cap[llength $weights] options $options \
                size $size weights $weights cell [::quasi_diff::cellname caparray $options]]
        }
    }
    return $cases
}

proc cap_study::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc cap_study::read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# layouts
proc cap_study::magic_script {case gds} {
    variable root
    variable capmin
    return [join [list \
        [list lappend auto_path [file join $root lib]] \
        "package require quasi_diff" \
        [list set quasi_diff::capmin $capmin] \
        "units internal" \
        "if {\[catch {quasi_diff::caparray [dict get $case options]} cell\]} {" \
        "    puts stderr \"[dict get $case name]: \$cell\"" \
        "} else {" \
        "    load \$cell" \
        "    select top cell" \
        "    [list gds write $gds]" \
        "    puts \"built: \$cell\"" \
        "}" \
        "quit -noprompt"] \n]\n
}

proc cap_study::start_magic {case rc} {
    variable root
    variable build
    variable running
    variable timeout
    set name [dict get $case name]
    set gds [file join $root $build gds [dict get $case cell].gds]
    set script [file join $root $build magic $name.tcl]
    set log [file join $root $build log magic_$name.log]
    file delete $gds
    write $script [magic_script $case $gds]

    set command [list timeout $timeout magic -dnull -noconsole -rcfile $rc $script]
    set channel [open |[concat $command [list < /dev/null 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::finish_magic $channel $case $gds $log]
    dict set running $channel {}
}

proc cap_study::finish_magic {channel case gds log} {
    variable running
    variable failed
    variable done
    dict append running $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    set output [dict get $running $channel]
    write $log $output
    fconfigure $channel -blocking 1
    set name [dict get $case name]
    if {[catch {close $channel} message]} {
        lappend failed "$name: magic failed ($message), log in $log"
    } elseif {![regexp -line "^built: [dict get $case cell]$" $output]} {
        lappend failed "$name: magic built no cell, log in $log"
    } elseif {![file isfile $gds] || [file size $gds] == 0} {
        lappend failed "$name: magic wrote no $gds"
    }
    dict unset running $channel
    set done 1
}

proc cap_study::layouts {cases} {
    variable root
    variable build
    variable jobs
    variable running {}
    variable failed {}
    global env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rc]} {
        fail "the kit's magicrc $rc is missing"
    }
    file mkdir {*}[lmap folder {gds magic log} {file join $root $build $folder}]
    set queue $cases
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue case]
            start_magic $case $rc
        }
        vwait [namespace current]::done
    }
    if {[llength $failed]} {
        fail "layouts failed:\n[join $failed \n]"
    }
}

# netlists, bench and configuration
proc cap_study::configuration {cases deck} {
    variable build
    variable name
    set cells [lmap case $cases {format {    "%s",} [dict get $case cell]}]
    return [join [list \
        {include = "signoff/primitives.limits.toml"} \
        "name = \"$name\"" \
        "" \
        {[library]} \
        "layout = \"$build/gds/{cell}.gds\"" \
        "schematic = \"$build/netlist/{cell}.spice\"" \
        {parasitics = "c"} \
        "cells = \[" {*}$cells "\]" \
        "" \
        {[[bench]]} \
        {name = "caparray"} \
        "deck = \"$deck\""] \n]\n
}

proc cap_study::prepare {cases} {
    variable root
    variable build
    variable name
    variable jobs
    set study [lmap case $cases {dict filter $case key name generator arity options}]
    ::quasi_diff::netlist::build $study -build [file join $root $build] -jobs $jobs

    set deck $build/caparray.sp
    write [file join $root $deck] [::bench::deck caparray $study]
    set config $build/$name.toml
    write [file join $root $config] [configuration $cases $deck]
    return $config
}

# ratio_err_pct of every group of every case at one corner. signoff sim
# prints only the range of each figure, so the values are read from the
# ngspice log of its run, and the range is checked against them.
proc cap_study::simulate {cases config corner} {
    variable root
    variable build
    variable limit
    set log [file join $root $build log signoff_$corner.log]
    set status [catch {exec signoff sim $config caparray --corner $corner < /dev/null > $log 2>@1} message options]
    set output [read_text $log]

    # signoff sim exits 1 when cap_ratio is missed, which is a result here
    set verdict {}
    regexp -line {^row cap_ratio, (met|missed):} $output -> verdict
    lassign [dict get $options -errorcode] kind - code
    set missed [expr {$verdict eq "missed" && $kind eq "CHILDSTATUS" && $code == 1}]
    if {$verdict eq "" || ($status && !$missed)} {
        fail "signoff sim at $corner failed ($message), log in $log"
    }
    if {![regexp -line "^caparray $corner: .*ratio_err_pct=(\[^,\\s\]+)" $output -> range]} {
        fail "$corner: no ratio_err_pct range in $log"
    }
    set greatest [lindex [split [string map {.. |} $range] |] end]
    if {![string is double -strict $greatest]} {
        fail "$corner: unparsed range '$range' in $log"
    }
    if {![regexp -line {runs in (\S+)$} $output -> runs]} {
        fail "$corner: no run folder named in $log"
    }
    set run [file join $root $runs caparray $corner run.log]

    set errors [dict create]
    set current {}
    foreach line [split [read_text $run] \n] {
        if {[regexp {^\s*case (\S+) BOT\d+(?: against BOT\d+)?\s*$} $line -> current]} {
            continue
        }
        if {[string match *ratio_err_pct* $line]} {
            if {![regexp {^\s*ratio_err_pct = ([-+0-9.eE]+)\s*$} $line -> value]
                    || ![string is double -strict $value] || $current eq ""} {
                fail "$corner: unparsed line '$line' in $run"
            }
            dict lappend errors $current $value
            set current {}
        }
    }

    set worst 0
    foreach case $cases {
        set name [dict get $case name]
        set expected [expr {[llength [dict get $case weights]] - 1}]
        set found [expr {[dict exists $errors $name] ? [llength [dict get $errors $name]] : 0}]
        if {$found != $expected} {
            fail "$corner: $found ratio_err_pct lines for $name, expected $expected, in $run"
        }
        set worst [expr {max($worst, [tcl::mathfunc::max {*}[dict get $errors $name]])}]
    }
    if {abs($worst - $greatest) > 1e-4 * max($worst, 1e-3)} {
        fail "$corner: worst ratio_err_pct $worst in $run, but signoff printed $greatest"
    }
    if {($worst > $limit) != ($verdict eq "missed")} {
        fail "$corner: worst ratio_err_pct $worst, but signoff says cap_ratio is $verdict"
    }
    return $errors
}

proc cap_study::table {cases results} {
    variable corners
    variable limit
    set format "%-6s %-14s"
    append format [string repeat " %8s" [llength $corners]] " %s"
    puts [format $format unit weights {*}$corners "at most [format %g $limit] %"]
    foreach case $cases {
        set name [dict get $case name]
        set worst {}
        set holds 1
        foreach corner $corners {
            set value [tcl::mathfunc::max {*}[dict get $results $corner $name]]
            lappend worst [format %.3f $value]
            if {$value > $limit} {
                set holds 0
            }
        }
        puts [format $format [dict get $case size] "{[dict get $case weights]}" {*}$worst \
            [expr {$holds ? "holds" : "fails"}]]
    }
}

proc cap_study::main {arguments} {
    variable root
    variable capmin
    variable corners
    global env
    cd $root
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    options $arguments

    # sourcing both resets capmin from lib/params.tcl, so it is lowered after
    foreach file {xschem/netlist.tcl benches/generate.tcl} {
        uplevel #0 [list source [file join $root $file]]
    }
    set ::quasi_diff::capmin $capmin

    set cases [cases]
    layouts $cases
    set config [prepare $cases]
    set results [dict create]
    foreach corner $corners {
        dict set results $corner [simulate $cases $config $corner]
    }
    table $cases $results
}

if {[catch {cap_study::main $argv} message]} {
    puts stderr "cap_unit_study: $message"
    exit 1
}
