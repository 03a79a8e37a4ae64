#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::klayout_lvs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable timeout 600
    variable models {sg13_lv_nmos sg13_lv_pmos cap_cmim}
    variable capacitors {cap_cmim}
}

source [file join $quasi_diff::klayout_lvs::root xschem netlist.tcl]

proc quasi_diff::klayout_lvs::fail {message} {
    return -code error -errorcode {QUASI_DIFF KLAYOUT_LVS} $message
}

# xschem calls each kit device as a subcircuit, which the kit's deck takes for
# a call of an undefined cell and not for a device, so every X line of a known
# model becomes an M line, or a C line for a capacitor
proc quasi_diff::klayout_lvs::convert {source target {extra {}}} {
    variable models
    variable capacitors
    if {![file isfile $source]} {
        fail "netlist $source is missing"
    }
    set cell [file rootname [file tail $source]]
    set body [lassign [quasi_diff::netlist::subckt_lines $source] header]
    if {[lindex $header 1] ne $cell || [llength $header] < 3} {
        fail "$source: '[join $header]' is not a .subckt of $cell with ports"
    }
    set output [list [join $header]]
    set devices 0
    foreach words $body {
        set line [join $words]
        set pins [expr {[lindex $words 3] in $capacitors ? 2 : 4}]
        if {![string match {[Xx]?*} [lindex $words 0]] || [llength $words] < $pins + 2} {
            fail "$source: '$line' is not a device call of the form X D G S B model w=.. l=.. or X TOP BOTTOM model w=.. l=.."
        }
        set model [lindex $words [expr {$pins + 1}]]
        if {$model ni $models} {
            fail "$source: '$line' calls $model, expected one of [join $models {, }]"
        }
        set sizes [dict create]
        foreach word [lrange $words [expr {$pins + 2}] end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                fail "$source: '$word' in '$line' is not a key=value parameter"
            }
            dict set sizes [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                fail "$source: '$line' has no $key"
            }
        }
        set prefix [expr {$model in $capacitors ? "C" : "M"}]
        lappend output [join [list $prefix[string range [lindex $words 0] 1 end] {*}[lrange $words 1 end]]]
        incr devices
    }
    lappend output {*}$extra .ends
    if {$devices == 0} {
        fail "$source: $cell holds no device"
    }

    # a failed write leaves no netlist behind
    file mkdir [file dirname $target]
    set partial $target.partial
    set channel [open $partial w]
    puts $channel [join $output \n]
    close $channel
    file rename -force $partial $target
    return $target
}

# cells of the cases that hold devices, each ringless transmission gate
# followed by its fixture. Guard rings have none, so the deck has nothing to
# compare in them and they are left out
proc quasi_diff::klayout_lvs::device_cells {cases build} {
    variable root
    set cells {}
    foreach case $cases {
        set job [quasi_diff::netlist::job $case [file join $root xschem] $build]
        if {[dict size [dict get $job sizes]]} {
            lappend cells [dict get $job cell]
        }
        set fixture [fixture $case]
        if {$fixture ne ""} {
            lappend cells $fixture
        }
    }
    if {![llength $cells]} {
        fail "no size case with devices"
    }
    return $cells
}

# the end dummies and filler units of a mirror or pair row have gate, source
# and drain on the row's source but their bulk on the ring, and the kit's deck
# keeps such a device, so the netlist for the deck names them as one device
proc quasi_diff::klayout_lvs::dummies {case} {
    set generator [dict get $case generator]
    if {$generator ni {mirror pair}} {
        return {}
    }
    set checked [quasi_diff::params $generator [dict get $case options]]
    dict with checked {}
    set fingers [expr {2 * $rows * $dummies}]
    if {$generator eq "mirror"} {
        incr fingers [expr {2 * $spare}]
    }
    set net [expr {$generator eq "mirror" ? "RAIL" : "TAIL"}]
    set width [quasi_diff::token [expr {$fingers * $w}] .]u
    set length [quasi_diff::token $l .]u
    return [list "Mdummy $net $net $net BULK sg13_lv_${type}mos w=$width l=$length ng=$fingers m=1"]
}

proc quasi_diff::klayout_lvs::fixture {case} {
    if {[dict get $case generator] ne "tgate"} {
        return {}
    }
    return [quasi_diff::tgate_fixture [dict get $case options]]
}

proc quasi_diff::klayout_lvs::netlists {cases build} {
    set cells [device_cells $cases $build]
    set folder [file join $build netlist_klayout]
    foreach case $cases {
        set cell [quasi_diff::cellname [dict get $case generator] [dict get $case options]]
        if {$cell ni $cells} {
            continue
        }
        foreach name [concat $cell [fixture $case]] {
            set target [file join $folder $name.cir]
            file delete $target
            convert [file join $build netlist $name.spice] $target [dummies $case]
        }
    }
    return $cells
}

proc quasi_diff::klayout_lvs::deck {} {
    global env
    set env(PDK) ihp-sg13g2
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        set env(PDK_ROOT) /opt/pdk
    }
    set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    if {![file isfile $deck]} {
        fail "the kit's KLayout LVS deck $deck is missing"
    }
    return $deck
}

# flat mode only, because deep mode keeps the dummies, whose terminals are all
# tied to BULK, as a device that the schematic does not have
proc quasi_diff::klayout_lvs::command {deck gds netlist folder} {
    variable timeout
    return [list env NO_COLOR=1 timeout $timeout python3 $deck --layout=$gds \
        --netlist=$netlist --run_dir=$folder --run_mode=flat]
}

# empty when the deck's output shows a match, else the reason it does not
proc quasi_diff::klayout_lvs::verdict {cell status output} {
    variable timeout
    if {$status == 124} {
        return "stopped after $timeout s"
    }
    if {[regexp {ERROR : Netlists don't match} $output]} {
        return "netlists do not match"
    }

    set errors [regexp -all -inline -line {\|\s*ERROR\s*\|\s+(\S.*)$} $output]
    set error {}
    foreach {line message} $errors {
        if {$message ne "Key errors:"} {
            set error [regsub {^- } $message {}]
            break
        }
    }
    if {[regexp -line {^(\w+(?:Error|Exception)): (.*)$} $output -> kind message]} {
        set error "$kind: $message"
    }
    if {$status < 0} {
        return "run_lvs.py did not finish, [lindex [split [string trim $output] \n] end]"
    }
    if {$status != 0} {
        set reason "run_lvs.py exited with status $status"
        if {$error ne ""} {
            append reason ", $error"
        }
        return $reason
    }
    if {$error ne ""} {
        return $error
    }

    if {![regexp -line {INFO : Congratulations! Netlists match\.$} $output]} {
        return "no match statement in the deck's output"
    }
    if {![regexp -line {\|\s*Status\s*\|\s*PASS\s*\|$} $output]} {
        return "no PASS status in the deck's summary"
    }
    if {![regexp -line {\|\s*Top Cell\s*\|\s*(\S+)\s*\|$} $output -> top]} {
        return "no top cell in the deck's summary"
    }
    if {$top ne $cell} {
        return "the deck compared top cell $top, expected $cell"
    }
    return {}
}

# the unmatched devices, pins and nets that the deck's database names
proc quasi_diff::klayout_lvs::mismatches {database} {
    variable root
    set command [list timeout 120 python3 [file join $root checks lvsdb.py] $database]
    if {[catch {exec {*}$command 2>@1} output]} {
        return "database not read, [lindex [split [string trim $output] \n] 0]"
    }
    if {$output eq ""} {
        return "the database names no unmatched device, pin or net"
    }
    set lines [split [string trim $output] \n]
    set shown [join [lrange $lines 0 3] {, }]
    if {[llength $lines] > 4} {
        append shown " and [expr {[llength $lines] - 4}] more"
    }
    return $shown
}

# the reason of each cell's run, empty for a match
proc quasi_diff::klayout_lvs::check {cells build jobs} {
    variable timeout
    set deck [deck]
    set commands [dict create]
    foreach cell $cells {
        set folder [file join $build lvs_klayout $cell]
        file delete -force $folder
        file mkdir $folder
        dict set commands $cell [command $deck [file join $build gds $cell.gds] \
            [file join $build netlist_klayout $cell.cir] $folder]
    }

    # the netlist runner's own limit is only a backstop behind timeout
    set quasi_diff::netlist::timeout [expr {$timeout + 60}]
    set reasons [dict create]
    dict for {cell result} [quasi_diff::netlist::run $commands $jobs] {
        lassign $result status output
        set folder [file join $build lvs_klayout $cell]
        set channel [open [file join $folder run_lvs.out] w]
        puts -nonewline $channel $output
        close $channel
        set reason [verdict $cell $status $output]
        if {$reason eq "netlists do not match"} {
            append reason ": " [mismatches [file join $folder $cell.lvsdb]]
        }
        dict set reasons $cell $reason
    }
    return $reasons
}

proc quasi_diff::klayout_lvs::main {arguments} {
    variable root
    set arguments [lassign $arguments action]
    if {$action ni {netlist run}} {
        fail "usage: klayout_lvs.tcl netlist|run ?-cases file? ?-build folder? ?-jobs n? ?case ...?"
    }
    set options [dict create -cases [file join $root tests cases primitives.tcl] \
        -build [file join $root build] -jobs 2]
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {![llength $arguments]} {
                fail "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            fail "unknown option '$word', expected -cases, -build or -jobs"
        } else {
            lappend names $word
        }
    }
    set build [file normalize [dict get $options -build]]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "jobs must be a whole number of at least 1, got '$jobs'"
    }
    set cases [quasi_diff::netlist::chosen_cases [dict get $options -cases] $names]

    if {$action eq "netlist"} {
        set cells [netlists $cases $build]
        set fixtures [llength [concat {*}[lmap case $cases {fixture $case}]]]
        puts "netlist_klayout: [llength $cells] netlists in [file join $build netlist_klayout]\
            ($fixtures of them fixtures), [expr {[llength $cases] - [llength $cells] + $fixtures}]\
            cases without devices left out"
        return 0
    }

    set started [clock milliseconds]
    set cells [device_cells $cases $build]
    set reasons [check $cells $build $jobs]
    set failed 0
    foreach cell $cells {
        set reason [dict get $reasons $cell]
        if {$reason eq ""} {
            puts "lvs-klayout ok $cell"
        } else {
            puts "lvs-klayout FAIL $cell: $reason"
            incr failed
        }
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "lvs-klayout: [llength $cells] cells, [expr {[llength $cells] - $failed}] ok,\
        $failed failed, $seconds s wall time (runs in [file join $build lvs_klayout])"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quasi_diff::klayout_lvs::main $argv} status]} {
        puts stderr "klayout_lvs: $status"
        exit 1
    }
    exit $status
}
