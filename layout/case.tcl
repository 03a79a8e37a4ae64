# one size case to build/gds/<cell>.gds, named by the environment's QD_CASE,
# or the fixture of a ringless case where QD_FIXTURE is set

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
    set build quasi_diff::[dict get $case generator]
    if {[info exists env(QD_FIXTURE)]} {
        set build quasi_diff::switch_fixture
    }
    if {[catch {$build {*}[dict get $case options]} cell]} {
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
    puts stderr "$env(QD_CASE): not built"
}
quit -noprompt
