# stand-in for signoff sim in tests/steps.test: writes the run folder that
# signoff would, with fixed figures, and nothing else
set bench [lindex $argv 2]
set corner [lindex $argv [expr {[lsearch $argv --corner] + 1}]]
set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
set at {}
foreach index [lsearch -all $argv --at] {
    lassign [split [lindex $argv [expr {$index + 1}]] =] name value
    lappend at [list $name $value]
}
set point $corner
foreach pair [lsort -index 0 $at] {
    append point _[join $pair _]
}
set folder [file join $out spec $bench $point]
file mkdir $folder
set vdd [expr {$corner eq "ff_hot" ? 1.14 : 1.2}]
set channel [open [file join $folder run.sp] w]
puts $channel ".param vdd=$vdd"
close $channel
set lines {}
if {$bench eq "touch"} {
    foreach value {0.4 0.3 0.2 0.1 0.05 0.01} {
        lappend lines "settling_pct = $value"
    }
    foreach value {0.1 0.2 0.05 0.01} {
        lappend lines "match_db = $value"
    }
} else {
    for {set channel_number 1} {$channel_number <= 14} {incr channel_number} {
        lappend lines "suppression_db = [expr {9.0 + $channel_number}]"
    }
}
set channel [open [file join $folder run.log] w]
puts $channel [join $lines \n]
close $channel
