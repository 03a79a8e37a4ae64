package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# a test file that hangs (a tool waiting on its console) is stopped after this
set limit 900

set files [lsort [glob -nocomplain -directory tests -tails *.test]]
set passed 0
set failed 0
set skipped 0
set broken {}

foreach name $files {
    set file [file join tests $name]
    puts "==== $file"
    flush stdout

    # each file runs in its own tclsh, from the repository root
    set command [list timeout $limit [info nameofexecutable] $file {*}$argv]
    set pipe [open "|$command </dev/null 2>@1" r]
    set summary {}
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
                $line -> total pass skip fail]} {
            set summary [list $pass $fail $skip]
        }
    }
    flush stdout

    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }

    if {$status == 124} {
        lappend broken "$file: stopped after $limit s"
    } elseif {$status != 0} {
        lappend broken "$file: exited with status $status"
    } elseif {$summary eq {}} {
        lappend broken "$file: ended without a tcltest summary"
    }
    if {$summary ne {}} {
        lassign $summary pass fail skip
        incr passed $pass
        incr failed $fail
        incr skipped $skip
    }
}

# a broken file counts as one failure, so the total never hides it
if {[llength $broken]} {
    puts "\nbroken test files:"
    foreach entry $broken {
        puts "  $entry"
    }
    incr failed [llength $broken]
}
if {[llength $files] == 0} {
    puts "no test files under tests/"
} elseif {$passed + $failed == 0} {
    puts "no test ran"
}

puts "\n$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
