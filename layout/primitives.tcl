# builds every size case of tests/cases/primitives.tcl and the fixture of
# every ringless transmission gate, one magic run each, because a second gds
# write in one magic session drops the cell's contents

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib params.tcl]
source [file join $root tests cases primitives.tcl]
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 2}]
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file mkdir [file join $root build gds] [file join $root build log]

proc start {job} {
    global root rc running
    lassign $job fixture name
    set log [file join $root build log layout_$name.log]
    set variables "QD_CASE=$name"
    if {$fixture} {
        set log [file join $root build log layout_${name}_fixture.log]
        append variables " QD_FIXTURE=1"
    }
    set command "$variables timeout 600 magic -dnull -noconsole -rcfile $rc [file join $root layout case.tcl] > $log 2>&1 < /dev/null"
    set channel [open |[list sh -c $command] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $name $log]
    dict set running $channel $name
}

proc finish {channel name log} {
    global running failed done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed $name
    }
    set text [read [set handle [open $log]]]
    close $handle
    if {![regexp -line "^$name: qd_\\S+$" $text line]} {
        lappend failed $name
    } else {
        puts $line
    }
    dict unset running $channel
    set done 1
}

set running [dict create]
set failed {}
set queue {}
foreach case $cases {
    lappend queue [list 0 [dict get $case name]]
}
foreach case $cases {
    if {[dict get $case generator] eq "tgate"
            && [quasi_diff::tgate_fixture [dict get $case options]] ne ""} {
        lappend queue [list 1 [dict get $case name]]
    }
}
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}
if {[llength $failed]} {
    puts stderr "layouts failed: [lsort $failed] (logs in build/log)"
    exit 1
}
