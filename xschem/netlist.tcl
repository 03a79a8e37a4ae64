#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable timeout 60

    # what each arity schematic draws
    variable arities {
        mirror1_p {generator mirror type p outputs 1}
        mirror2_n {generator mirror type n outputs 2}
        mirror2_p {generator mirror type p outputs 2}
        mirror3_n {generator mirror type n outputs 3}
        mirror5_n {generator mirror type n outputs 5}
        pair_n {generator pair type n}
        ring_ptap {generator guardring type ptap}
        ring_ntap {generator guardring type ntap}
        cap1 {generator caparray groups 1 ring 1}
        cap1_bare {generator caparray groups 1 ring 0}
        cap4 {generator caparray groups 4 ring 1}
        cap5 {generator caparray groups 5 ring 1}
        cap5_bare {generator caparray groups 5 ring 0}
        tgate {generator tgate}
    }

    variable queue {}
    variable running {}
    variable results {}
    variable finished 0
}

source [file join $quasi_diff::netlist::root lib params.tcl]

proc quasi_diff::netlist::fail {message} {
    return -code error -errorcode {QUASI_DIFF NETLIST} $message
}

# Dummies are left out of the schematics, because the layout ties every
# terminal of a dummy to BULK and LVS drops shorted devices. To draw them,
# return the layout's dummy count here, and each is added with all terminals
# on BULK.
proc quasi_diff::netlist::dummy_units {generator checked} {
    return 0
}

proc quasi_diff::netlist::micron {nanometres} {
    return [quasi_diff::token $nanometres .]u
}

# terminals and model of every device the netlist must hold (D G S B for a
# transistor, the top and bottom plate for a capacitor), sorted
proc quasi_diff::netlist::expected_devices {generator checked dummies} {
    set devices {}
    switch -- $generator {
        mirror {
            set model sg13_lv_[dict get $checked type]mos
            lappend devices [list IN IN RAIL BULK $model]
            set index 0
            foreach ratio [dict get $checked ratios] {
                incr index
                lappend devices {*}[lrepeat $ratio [list OUT$index IN RAIL BULK $model]]
            }
        }
        pair {
            set model sg13_lv_[dict get $checked type]mos
            lappend devices [list DP INP TAIL BULK $model] [list DN INN TAIL BULK $model]
        }
        tgate {
            lappend devices {A EN B VSS sg13_lv_nmos} {A ENB B VDD sg13_lv_pmos}
        }
        caparray {
            set group 0
            foreach weight [dict get $checked weights] {
                lappend devices {*}[lrepeat $weight [list TOP BOT$group cap_cmim]]
                incr group
            }
        }
    }
    if {$dummies > 0} {
        lappend devices {*}[lrepeat $dummies [list BULK BULK BULK BULK $model]]
    }
    return [lsort $devices]
}

# a checked case: cell, ports, unit size and the files it reads and writes
proc quasi_diff::netlist::job {case schematics build} {
    variable arities
    if {[catch {dict size $case}]} {
        fail "a case must be a dict of name, generator, arity and options, got '$case'"
    }
    foreach key {name generator arity options} {
        if {![dict exists $case $key]} {
            fail "case '$case' has no $key"
        }
    }
    set name [dict get $case name]
    set generator [dict get $case generator]
    set arity [dict get $case arity]
    set options [dict get $case options]

    if {![dict exists $arities $arity]} {
        fail "case $name: unknown arity '$arity', expected one of [join [dict keys $arities] {, }]"
    }
    set drawn [dict get $arities $arity]
    if {$generator ne [dict get $drawn generator]} {
        fail "case $name: generator '$generator' does not match arity $arity, which draws a [dict get $drawn generator]"
    }
    if {[catch {quasi_diff::params $generator $options} checked]} {
        fail "case $name: $checked"
    }
    set type [expr {[dict exists $checked type] ? [dict get $checked type] : ""}]
    if {[dict exists $drawn type] && $type ne [dict get $drawn type]} {
        fail "case $name: type $type does not match arity $arity, which draws type [dict get $drawn type]"
    }
    if {[dict exists $drawn groups] && [llength [dict get $checked weights]] != [dict get $drawn groups]} {
        fail "case $name: [llength [dict get $checked weights]] weights {[dict get $checked weights]} do not match arity $arity, which draws [dict get $drawn groups] groups"
    }
    if {[dict exists $drawn ring] && [dict get $checked ring] != [dict get $drawn ring]} {
        fail "case $name: ring [dict get $checked ring] does not match arity $arity, which draws [expr {[dict get $drawn ring] ? {a VSS pin for the dummy ring} : {no VSS pin}}]"
    }
    if {[dict exists $drawn outputs] && [llength [dict get $checked ratios]] != [dict get $drawn outputs]} {
        fail "case $name: [llength [dict get $checked ratios]] ratios {[dict get $checked ratios]} do not match arity $arity, which draws [dict get $drawn outputs] outputs"
    }

    set source [file join $schematics $arity.sch]
    set symbol [file join $schematics $arity.sym]
    foreach file [list $source $symbol] {
        if {![file isfile $file]} {
            fail "case $name: $file is missing"
        }
    }

    set cell [quasi_diff::cellname $generator $options]
    set dummies [dummy_units $generator $checked]
    set job [dict create name $name cell $cell generator $generator type $type \
        ports [quasi_diff::ports $generator $options] \
        devices [expected_devices $generator $checked $dummies] dummies $dummies \
        arity_schematic $source arity_symbol $symbol \
        schematic [file join $build xschem $cell.sch] \
        netlist [file join $build netlist $cell.spice] \
        model {} w {} l {} ng {} sizes {} weights {} ratios {}]
    if {$generator eq "caparray"} {
        dict set job model cap_cmim
        dict set job w [micron [dict get $checked w]]
        dict set job l [micron [dict get $checked l]]
        dict set job weights [dict get $checked weights]
        dict set job sizes cap_cmim [dict filter $job key w l]
    }
    if {$generator in {mirror pair}} {
        set fingers [dict get $checked fingers]
        dict set job model sg13_lv_${type}mos
        dict set job w [micron [expr {$fingers * [dict get $checked w]}]]
        dict set job l [micron [dict get $checked l]]
        dict set job ng $fingers
        dict set job sizes sg13_lv_${type}mos [dict filter $job key w l ng]
    }
    if {$generator eq "mirror"} {
        dict set job ratios [dict get $checked ratios]
    }

    # sizes of each kit model, w being a device's total width
    if {$generator eq "tgate"} {
        set size [dict create l [micron [dict get $checked l]] ng [dict get $checked fingers]]
        dict set job sizes sg13_lv_nmos [dict merge [dict create w [micron [dict get $checked wn]]] $size]
        dict set job sizes sg13_lv_pmos [dict merge [dict create w [micron [dict get $checked wp]]] $size]
    }
    return $job
}

# the per-case symbol only fixes the pin order of the .subckt, and its
# subcircuit takes no parameters
proc quasi_diff::netlist::write_symbol {job} {
    set channel [open [dict get $job arity_symbol] r]
    set text [read $channel]
    close $channel

    set changes [regsub {type=primitive} $text {type=subcircuit} text]
    incr changes [regsub {format="@name @pinlist @cell"} $text {format="@name @pinlist @symname"} text]
    incr changes [regsub {template="[^"]*"} $text {template="name=x1"} text]
    if {$changes != 3} {
        fail "[dict get $job arity_symbol]: no type, format or template line of a library symbol"
    }
    set text [join [lsearch -all -inline -not [split $text \n] {T {@cell}*}] \n]

    set channel [open [file rootname [dict get $job schematic]].sym w]
    puts -nonewline $channel $text
    close $channel
}

# xschem exits 1 when HOME has no .xschem folder
proc quasi_diff::netlist::home {build} {
    global env
    if {[info exists env(HOME)] && $env(HOME) ne ""
            && [file isdirectory [file join $env(HOME) .xschem]]} {
        return $env(HOME)
    }
    set home [file join $build home]
    file mkdir [file join $home .xschem]
    set env(HOME) $home
    return $home
}

proc quasi_diff::netlist::command {job} {
    variable root
    set xschem [dict create source [dict get $job arity_schematic] \
        schematic [dict get $job schematic] netlist [dict get $job netlist] \
        symbol {} w [dict get $job w] l [dict get $job l] ng [dict get $job ng] \
        sizes [dict get $job sizes] dummies [dict get $job dummies] weights [dict get $job weights] \
        ratios [dict get $job ratios]]
    if {[dict get $job model] ne ""} {
        dict set xschem symbol sg13g2_pr/[dict get $job model].sym
    }

    # undo is kept in memory, because with undo on disk some of ten or more
    # xschem runs started within one second exit 1
    set setup "set undo_type memory; [list set quasi_diff_job $xschem]"
    return [list xschem -x -q -s --rcfile [file join $root xschem xschemrc] \
        --tcl $setup -o [file dirname [dict get $job netlist]] \
        --script [file join $root xschem netlist_case.tcl]]
}

proc quasi_diff::netlist::start {key command} {
    variable running
    variable results
    variable timeout
    if {[catch {open |[concat $command [list < /dev/null 2>@1]] r} channel]} {
        dict set results $key [list -1 $channel]
        return
    }
    fconfigure $channel -blocking 0
    set timer [after [expr {$timeout * 1000}] [list [namespace current]::expire $channel]]
    dict set running $channel [dict create key $key output {} timer $timer expired 0]
    fileevent $channel readable [list [namespace current]::collect $channel]
}

proc quasi_diff::netlist::expire {channel} {
    variable running
    dict set running $channel expired 1
    catch {exec kill {*}[pid $channel]}
}

proc quasi_diff::netlist::collect {channel} {
    variable running
    variable results
    variable finished
    variable timeout
    dict set running $channel output "[dict get $running $channel output][read $channel]"
    if {![eof $channel]} {
        return
    }

    set entry [dict get $running $channel]
    dict unset running $channel
    after cancel [dict get $entry timer]
    set output [dict get $entry output]
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            append output "\n$message"
        }
    }
    if {[dict get $entry expired]} {
        set status -1
        append output "\nstopped after $timeout s"
    }
    dict set results [dict get $entry key] [list $status $output]
    set finished 1
}

# runs a dict of commands, at most jobs at a time; returns status and output
# of each
proc quasi_diff::netlist::run {commands jobs} {
    variable queue $commands
    variable running {}
    variable results {}
    while {[dict size $queue] || [dict size $running]} {
        while {[dict size $queue] && [dict size $running] < $jobs} {
            set key [lindex [dict keys $queue] 0]
            set command [dict get $queue $key]
            dict unset queue $key
            start $key $command
        }
        if {[dict size $running]} {
            vwait [namespace current]::finished
        }
    }
    return $results
}

# the lines of a netlist that holds one .subckt, as lists of words: the
# .subckt line first, then the body; blank and comment lines are dropped
proc quasi_diff::netlist::subckt_lines {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set result {}
    set state before
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -- $state {
            before {
                if {$keyword ne ".subckt"} {
                    fail "$file: '$line' before the .subckt line"
                }
                lappend result $words
                set state body
            }
            body {
                if {$keyword eq ".ends"} {
                    set state after
                    continue
                }
                lappend result $words
            }
            after {
                if {$keyword ne ".end"} {
                    fail "$file: '$line' after .ends"
                }
            }
        }
    }
    if {$state eq "before"} {
        fail "$file: no .subckt line"
    }
    if {$state eq "body"} {
        fail "$file: no .ends line"
    }
    return $result
}

proc quasi_diff::netlist::check {job} {
    set cell [dict get $job cell]
    set file [dict get $job netlist]
    if {![file isfile $file]} {
        fail "$cell: xschem wrote no netlist $file"
    }
    set body [lassign [subckt_lines $file] header]

    set expected [list .subckt $cell {*}[dict get $job ports]]
    if {$header ne $expected} {
        fail "$file: '[join $header]', expected '$expected'"
    }
    set sizes [dict map {model size} [dict get $job sizes] {
        if {$model eq "cap_cmim"} {
            string cat "w=[dict get $size w] l=[dict get $size l] m=1"
        } else {
            string cat "w=[dict get $size w] l=[dict get $size l] ng=[dict get $size ng] m=1"
        }
    }]
    set devices {}
    foreach words $body {
        if {![dict size $sizes]} {
            fail "$file: '[join $words]' in a cell without devices"
        }
        set pins [expr {[lindex $words 3] eq "cap_cmim" ? 2 : 4}]
        set model [lindex $words [expr {$pins + 1}]]
        if {![string match {X*} [lindex $words 0]] || ![dict exists $sizes $model]
                || [llength $words] != $pins + 2 + [llength [dict get $sizes $model]]
                || [join [lrange $words [expr {$pins + 2}] end]] ne [dict get $sizes $model]} {
            set wanted [lmap {model size} $sizes {string cat "a $model device of $size"}]
            fail "$file: '[join $words]' is not [join $wanted { or }]"
        }
        lappend devices [lrange $words 1 [expr {$pins + 1}]]
    }
    set devices [lsort $devices]
    if {$devices ne [dict get $job devices]} {
        fail "$file: devices (terminals and model) {$devices}, expected {[dict get $job devices]}"
    }
}

# netlists every case; returns the netlist of each case by name
proc quasi_diff::netlist::build {cases args} {
    variable root
    set options [dict create -build [file join $root build] \
        -schematics [file join $root xschem] -jobs 2]
    if {[llength $args] % 2} {
        fail "options come in -name value pairs, got '$args'"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            fail "unknown option '$key', expected -build, -schematics or -jobs"
        }
        dict set options $key $value
    }
    set build [file normalize [dict get $options -build]]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "jobs must be a whole number of at least 1, got '$jobs'"
    }

    # every case is refused before xschem starts
    set checked [dict create]
    set cells [dict create]
    if {[catch {llength $cases}] || [llength $cases] == 0} {
        fail "no size cases given"
    }
    foreach case $cases {
        set job [job $case [file normalize [dict get $options -schematics]] $build]
        set name [dict get $job name]
        set cell [dict get $job cell]
        if {[dict exists $checked $name]} {
            fail "case $name is given twice"
        }
        if {[dict exists $cells $cell]} {
            fail "cases [dict get $cells $cell] and $name give the same cell $cell"
        }
        dict set checked $name $job
        dict set cells $cell $name
    }

    global env
    if {[auto_execok xschem] eq ""} {
        fail "xschem is not on PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file isfile $kit]} {
        fail "the kit's xschemrc $kit is missing"
    }
    home $build

    file mkdir [file join $build xschem] [file join $build netlist]
    set commands [dict create]
    dict for {name job} $checked {
        file delete [dict get $job schematic] [dict get $job netlist]
        write_symbol $job
        dict set commands $name [command $job]
    }

    set errors {}
    dict for {name result} [run $commands $jobs] {
        lassign $result status output
        set job [dict get $checked $name]
        if {$status != 0} {
            lappend errors "case $name: xschem exited with status $status\n[string trimright $output]"
        } elseif {[catch {check $job} message]} {
            lappend errors "case $name: $message\n[string trimright $output]"
        }
    }
    if {[llength $errors]} {
        fail [join $errors \n]
    }
    return [dict map {name job} $checked {dict get $job netlist}]
}

# a hierarchical schematic of the slice: xschem writes the levels drawn in
# xschem/, and each library cell it names is appended from its size case's
# netlist, so every cell of the slice is one that the primitives sign off
proc quasi_diff::netlist::top {name cells build} {
    variable root
    variable timeout
    set source [file join $root xschem $name.sch]
    if {![file isfile $source]} {
        fail "$name: $source is missing"
    }
    set folder [file join $build netlist]
    set netlist [file join $folder $name.spice]
    file delete $netlist
    set command [list xschem -x -q -n -s --rcfile [file join $root xschem xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} -o $folder $source]
    set result [dict get [run [dict create $name $command] 1] $name]
    lassign $result status output
    if {$status != 0 || ![file isfile $netlist]} {
        fail "$name: xschem exited with status $status and wrote no netlist\n[string trimright $output]"
    }

    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set defined {}
    set used {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            lappend defined [lindex $words 1]
        } elseif {[string match -nocase {x*} [lindex $words 0]] && [string match qd_* [lindex $words end]]} {
            lappend used [lindex $words end]
        }
    }
    if {[lindex $defined 0] ne $name} {
        fail "$netlist: the first .subckt is '[lindex $defined 0]', expected $name"
    }
    set appended {}
    foreach cell [lsort -unique $used] {
        if {$cell in $defined} {
            continue
        }
        if {![dict exists $cells $cell]} {
            fail "$name: instance of $cell, which no size case in the case file builds"
        }
        set channel [open [dict get $cells $cell] r]
        append appended "\n" [string trimright [regsub {\n\.end\s*$} [read $channel] {}]] "\n"
        close $channel
    }
    set text [string trimright [regsub {\n\.end\s*$} $text {}]]
    set channel [open $netlist w]
    puts $channel "$text\n$appended\n.end"
    close $channel
    return $netlist
}

# the fixture of a ringless transmission gate holds the gate and a ring with no
# device, so its netlist is the gate's under the fixture's name
proc quasi_diff::netlist::fixtures {cases netlists} {
    set written [dict create]
    foreach case $cases {
        if {[dict get $case generator] ne "tgate"} {
            continue
        }
        set options [dict get $case options]
        set fixture [quasi_diff::tgate_fixture $options]
        if {$fixture eq ""} {
            continue
        }
        set cell [quasi_diff::cellname tgate $options]
        set source [dict get $netlists [dict get $case name]]
        set channel [open $source r]
        set text [read $channel]
        close $channel
        if {[regsub -line "^\\.subckt $cell " $text ".subckt $fixture " text] != 1} {
            fail "$source: no .subckt line of $cell"
        }
        set target [file join [file dirname $source] $fixture.spice]
        set channel [open $target w]
        puts -nonewline $channel $text
        close $channel
        dict set written [dict get $case name] $target
    }
    return $written
}

proc quasi_diff::netlist::load_cases {file} {
    if {![file isfile $file]} {
        fail "case file $file is missing"
    }
    set child [interp create]
    try {
        if {[catch {$child eval [list source $file]} message]} {
            fail "$file: $message"
        }
        if {![$child eval {info exists cases}]} {
            fail "$file does not set cases"
        }
        return [$child eval {set cases}]
    } finally {
        interp delete $child
    }
}

# the named size cases of a case file, or all of them
proc quasi_diff::netlist::chosen_cases {file names} {
    set cases [load_cases $file]
    if {![llength $names]} {
        return $cases
    }
    set chosen {}
    foreach name $names {
        set found {}
        foreach case $cases {
            if {![catch {dict get $case name} given] && $given eq $name} {
                set found $case
            }
        }
        if {$found eq ""} {
            fail "no case named '$name' in $file"
        }
        lappend chosen $found
    }
    return $chosen
}

proc quasi_diff::netlist::main {arguments} {
    variable root
    set options [dict create -cases [file join $root tests cases primitives.tcl]]
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -cases - -build - -schematics - -jobs {
                if {![llength $arguments]} {
                    fail "option $word needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options $word $value
            }
            default {
                if {[string match -* $word]} {
                    fail "unknown option '$word', expected -cases, -build, -schematics or -jobs"
                }
                lappend names $word
            }
        }
    }

    set cases [chosen_cases [dict get $options -cases] $names]

    set netlists [build $cases {*}[dict remove $options -cases]]
    dict for {name file} $netlists {
        puts "netlist: $name -> $file"
    }
    set fixtures [fixtures $cases $netlists]
    dict for {name file} $fixtures {
        puts "netlist: $name fixture -> $file"
    }
    puts "netlist: [dict size $netlists] netlists and [dict size $fixtures] fixtures written"

    # the slice needs every case, so it is only written by a full build
    if {[llength $names]} {
        return
    }
    set build [file normalize [dict get [dict merge [dict create -build [file join $root build]] $options] -build]]
    set cells [dict create]
    dict for {name file} $netlists {
        dict set cells [file rootname [file tail $file]] $file
    }
    foreach name {rx_amp rx_channel} {
        puts "netlist: $name -> [top $name $cells $build]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quasi_diff::netlist::main $argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
