#!/usr/bin/env tclsh
package require Tcl 8.6

# study copies of the slice netlists with the Miller capacitor trimmed by
# the CF code; they are no built design
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set source [file join $root build netlist]
set target [file join $root build study]
file mkdir $target

set original {xcc ZC OUT VSS qd_caparray_w6p3_l6p3_k42_ring1}
set replacement {xcc ZC OUT cap_cmim w=6.3u l=6.3u m={floor(42*(36 + 2*cft)/44 + 0.5)}}

foreach cell {rx_amp rx_channel} {
    set path [file join $source $cell.spice]
    if {![file isfile $path]} {
        puts stderr "miller_trim: $path is missing, run make netlist first"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set count [regsub -all -line "^[string map {. \\.} $original]\\s*$" $text $replacement text]
    if {$count != 1} {
        puts stderr "miller_trim: $path holds the Miller capacitor line $count times, not once"
        exit 1
    }

    set channel [open [file join $target $cell.spice] w]
    puts -nonewline $channel $text
    close $channel
}
puts "miller_trim: study netlists in $target"
