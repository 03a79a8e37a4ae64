# the fixture of one ringless size case to build/gds/<fixture>.gds, the case
# named by the environment's QD_CASE

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require quasi_diff

source [file join $root tests cases primitives.tcl]
units internal

set status 1
foreach case $cases {
    if {[dict get $case name] ne $env(QD_CASE)} {
        continue
    }
    if {[catch {quasi_diff::switch_fixture {*}[dict get $case options]} cell]} {
        puts stderr "$env(QD_CASE): $cell"
        break
    }
    load $cell
    select top cell
    gds write [file join $root build gds $cell.gds]
    puts "$env(QD_CASE): $cell"
    set status 0
}
if {$status} {
    puts stderr "$env(QD_CASE): fixture not built"
}
quit -noprompt
