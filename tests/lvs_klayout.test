package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks klayout_lvs.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-lvs-klayout-[pid]]
file mkdir $scratch
set planted [file join $root tests cases klayout_lvs]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# conversion to M lines

test lvs-klayout-1.1 {kit device calls become M lines, comments and .end are dropped} -body {
    set target [quasi_diff::klayout_lvs::convert [file join $planted small_amp.spice] \
        [file join $scratch small_amp.cir]]
    read_file $target
} -result {.subckt small_amp INP INN OUT TAIL VDD BULK
MM1 MID INP TAIL BULK sg13_lv_nmos w=4u l=10u ng=2 m=1
MM2 OUT INN TAIL BULK sg13_lv_nmos w=4u l=10u ng=2 m=1
MM3 MID MID VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=2 m=1
MM4 OUT MID VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=2 m=1
.ends
}

set small [read_file [file join $planted small_amp.spice]]

proc convert_text {text} {
    set source [write garbled/small_amp.spice $text]
    set target [file join $::scratch garbled small_amp.cir]
    file delete $target
    set failed [catch {quasi_diff::klayout_lvs::convert $source $target} message]
    list $failed [file exists $target] $message
}

test lvs-klayout-1.2 {a missing netlist fails} -body {
    quasi_diff::klayout_lvs::convert [file join $scratch absent.spice] [file join $scratch absent.cir]
} -returnCodes error -match glob -result {netlist */absent.spice is missing}

test lvs-klayout-1.3 {a netlist without .subckt line fails and writes nothing} -body {
    convert_text [regsub -line {^\.subckt.*$} $small {}]
} -match glob -result {1 0 {*'XM1 MID INP TAIL BULK sg13_lv_nmos*' before the .subckt line}}

test lvs-klayout-1.4 {an X line of a model the conversion does not know fails} -body {
    convert_text [string map {{VDD VDD sg13_lv_pmos w=0.3u} {VDD VDD sg13_hv_pmos w=0.3u}} $small]
} -match glob -result {1 0 {*calls sg13_hv_pmos, expected one of sg13_lv_nmos, sg13_lv_pmos, cap_cmim}}

set array ".subckt small_amp TOP BOT0 VSS
XC1 TOP BOT0 cap_cmim w=3u l=3u m=1
XC2 TOP BOT0 cap_cmim w=3u l=3u m=1
.ends
"

test lvs-klayout-1.4a {capacitor calls become C lines with the top plate first} -body {
    lassign [convert_text $array] failed written
    set channel [open [file join $scratch garbled small_amp.cir]]
    set text [read $channel]
    close $channel
    list $failed $written [lrange [split $text \n] 1 2]
} -result {0 1 {{CC1 TOP BOT0 cap_cmim w=3u l=3u m=1} {CC2 TOP BOT0 cap_cmim w=3u l=3u m=1}}}

test lvs-klayout-1.4b {a capacitor call without its length fails} -body {
    convert_text [string map {{w=3u l=3u m=1} {w=3u m=1}} $array]
} -match glob -result {1 0 {*'XC1 TOP BOT0 cap_cmim w=3u m=1' has no l}}

test lvs-klayout-1.4c {a capacitor call with a third terminal fails} -body {
    convert_text [string map {{XC2 TOP BOT0 cap_cmim} {XC2 TOP BOT0 VSS cap_cmim}} $array]
} -match glob -result {1 0 {*calls w=3u, expected one of*}}

test lvs-klayout-1.5 {a .subckt without devices fails instead of giving an empty netlist} -body {
    convert_text ".subckt small_amp RING\n.ends\n"
} -match glob -result {1 0 {*small_amp holds no device}}

test lvs-klayout-1.6 {a netlist without .ends fails} -body {
    convert_text [regsub -all -line {^\.ends?$} $small {}]
} -match glob -result {1 0 {*no .ends line}}

test lvs-klayout-1.7 {a .subckt of another cell than the file's fails} -body {
    convert_text [string map {{.subckt small_amp} {.subckt small_load}} $small]
} -match glob -result {1 0 {*is not a .subckt of small_amp with ports}}

test lvs-klayout-1.8 {a device without w fails} -body {
    convert_text [string map {{w=4u l=10u ng=2 m=1} {l=10u ng=2 m=1}} $small]
} -match glob -result {1 0 {*'XM1 MID INP TAIL BULK sg13_lv_nmos l=10u ng=2 m=1' has no w}}

test lvs-klayout-1.9 {an ideal element fails} -body {
    convert_text [string map {.ends "R1 OUT MID 1k\n.ends"} $small]
} -match glob -result {1 0 {*'R1 OUT MID 1k' is not a device call*}}

test lvs-klayout-1.10 {guard rings are left out, every other case keeps its cell and a ringless gate adds its fixture} -body {
    set cases [quasi_diff::netlist::load_cases [file join $root tests cases primitives.tcl]]
    set expected {}
    foreach case $cases {
        set generator [dict get $case generator]
        if {$generator eq "guardring"} continue
        lappend expected [quasi_diff::cellname $generator [dict get $case options]]
        if {$generator eq "tgate" && [quasi_diff::tgate_fixture [dict get $case options]] ne ""} {
            lappend expected [quasi_diff::tgate_fixture [dict get $case options]]
        }
    }
    set cells [quasi_diff::klayout_lvs::device_cells $cases [file join $scratch cells]]
    list [expr {$cells eq $expected}] [llength [lsearch -all -inline $cells qd_ring_*]] \
        [llength [lsearch -all -inline $cells *_fixture]]
} -result {1 0 4}

test lvs-klayout-1.13 {a fixture's netlist for the deck is the gate's under the fixture's name} -body {
    set case {name bare generator tgate arity tgate options {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}}
    set build [file join $scratch fixture]
    file mkdir [file join $build netlist]
    set gate [file join $build netlist qd_tgate_wn4_wp8_l0p13_f2_rings0.spice]
    set channel [open $gate w]
    puts $channel ".subckt qd_tgate_wn4_wp8_l0p13_f2_rings0 A B EN ENB VDD VSS\nXM1 A EN B VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1\nXM2 A ENB B VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1\n.ends"
    close $channel
    quasi_diff::netlist::fixtures [list $case] [dict create bare $gate]
    quasi_diff::klayout_lvs::netlists [list $case] $build
    set channel [open [file join $build netlist_klayout qd_tgate_wn4_wp8_l0p13_f2_rings0_fixture.cir]]
    set text [read $channel]
    close $channel
    set text
} -result ".subckt qd_tgate_wn4_wp8_l0p13_f2_rings0_fixture A B EN ENB VDD VSS\nMM1 A EN B VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1\nMM2 A ENB B VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1\n.ends\n"

test lvs-klayout-1.14 {a gate netlist without its .subckt line gives no fixture} -body {
    set case {name bare generator tgate arity tgate options {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}}
    set gate [file join $scratch fixture_garbled.spice]
    set channel [open $gate w]
    puts $channel ".subckt qd_other A B EN ENB VDD VSS\n.ends"
    close $channel
    quasi_diff::netlist::fixtures [list $case] [dict create bare $gate]
} -returnCodes error -match glob -result {*no .subckt line of qd_tgate_wn4_wp8_l0p13_f2_rings0}

test lvs-klayout-1.11 {end dummies and filler units become one device on the row's source, per case} -body {
    list [quasi_diff::klayout_lvs::dummies {generator pair options {-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2}}] \
        [quasi_diff::klayout_lvs::dummies {generator pair options {-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 2}}] \
        [quasi_diff::klayout_lvs::dummies {generator mirror options {-type p -w 0.15 -l 0.13 -fingers 2 -ratios {9 22 1} -rows 5}}] \
        [quasi_diff::klayout_lvs::dummies {generator tgate options {-wn 4 -wp 8 -l 0.13 -fingers 2}}]
} -result [list {{Mdummy TAIL TAIL TAIL BULK sg13_lv_nmos w=32u l=10u ng=4 m=1}} \
    {{Mdummy TAIL TAIL TAIL BULK sg13_lv_nmos w=64u l=10u ng=8 m=1}} \
    {{Mdummy RAIL RAIL RAIL BULK sg13_lv_pmos w=2.1u l=0.13u ng=14 m=1}} {}]

test lvs-klayout-1.12 {the dummy device is written before .ends} -body {
    set source [write qd_pair_n_w8_l10_f4_abab_rows2_d1_dr0.spice \
        ".subckt qd_pair_n_w8_l10_f4_abab_rows2_d1_dr0 INP INN DP DN TAIL BULK\nXM1 DP INP TAIL BULK sg13_lv_nmos w=32u l=10u ng=4 m=1\n.ends\n"]
    set target [file join $scratch dummy.cir]
    quasi_diff::klayout_lvs::convert $source $target {{Mdummy TAIL TAIL TAIL BULK sg13_lv_nmos w=32u l=10u ng=4 m=1}}
    lrange [split [string trim [read_file $target]] \n] end-1 end
} -result {{Mdummy TAIL TAIL TAIL BULK sg13_lv_nmos w=32u l=10u ng=4 m=1} .ends}

# verdict on the deck's output

set match [read_file [file join $planted match.out]]
set mismatch [string map [list \
    {INFO : Congratulations! Netlists match.} {ERROR : Netlists don't match} \
    {| Status           | PASS } {| Status           | FAIL }] $match]

test lvs-klayout-2.1 {a match statement with exit 0 passes} -body {
    quasi_diff::klayout_lvs::verdict small_amp 0 $match
} -result {}

test lvs-klayout-2.2 {a match statement with a non-zero exit fails} -body {
    quasi_diff::klayout_lvs::verdict small_amp 1 $match
} -result {run_lvs.py exited with status 1}

test lvs-klayout-2.3 {exit 0 without the match statement fails} -body {
    quasi_diff::klayout_lvs::verdict small_amp 0 [regsub -line {^.*Congratulations.*$} $match {}]
} -result {no match statement in the deck's output}

test lvs-klayout-2.4 {the mismatch statement fails although the deck exits 0} -body {
    quasi_diff::klayout_lvs::verdict small_amp 0 $mismatch
} -result {netlists do not match}

test lvs-klayout-2.5 {a time-out fails} -body {
    quasi_diff::klayout_lvs::verdict small_amp 124 [lrange [split $match \n] 0 3]
} -result {stopped after 600 s}

test lvs-klayout-2.6 {an empty output fails} -body {
    quasi_diff::klayout_lvs::verdict small_amp 0 {}
} -result {no match statement in the deck's output}

test lvs-klayout-2.7 {a summary without PASS status fails} -body {
    quasi_diff::klayout_lvs::verdict small_amp 0 [string map {{| PASS } {| UNKNOWN }} $match]
} -result {no PASS status in the deck's summary}

test lvs-klayout-2.8 {a match on another top cell fails} -body {
    quasi_diff::klayout_lvs::verdict small_load 0 $match
} -result {the deck compared top cell small_amp, expected small_load}

test lvs-klayout-2.9 {an error line fails a run that still exits 0} -body {
    set line "22-Dec-2026 23:28:02 | ERROR   | Klayout did not generate any db results. Please check run logs"
    quasi_diff::klayout_lvs::verdict small_amp 0 "$match\n$line\n"
} -result {Klayout did not generate any db results. Please check run logs}

test lvs-klayout-2.10 {a run that could not start fails} -body {
    quasi_diff::klayout_lvs::verdict small_amp -1 "couldn't execute \"python3\": no such file or directory"
} -result {run_lvs.py did not finish, couldn't execute "python3": no such file or directory}

# reading the deck's database

test lvs-klayout-3.1 {a truncated database is reported as not read} -body {
    quasi_diff::klayout_lvs::mismatches [file join $planted garbled.lvsdb]
} -match glob -result {database not read, lvsdb: *Unexpected end of file*}

test lvs-klayout-3.2 {a missing database is reported as not read} -body {
    quasi_diff::klayout_lvs::mismatches [file join $scratch absent.lvsdb]
} -match glob -result {database not read, lvsdb: *absent.lvsdb*}

# runs of the kit's deck on the first pair case, whose layout and netlist are
# built here into the scratch folder, so that make need not have run

proc first_pair {} {
    foreach case [quasi_diff::netlist::load_cases [file join $::root tests cases primitives.tcl]] {
        if {[dict get $case generator] eq "pair"} {
            return $case
        }
    }
    error "no pair case in tests/cases/primitives.tcl"
}

proc build_case {case build} {
    global root env
    set tree [file join $::scratch tree]
    file mkdir [file join $tree tests cases]
    file copy [file join $root lib] [file join $root layout] $tree
    file copy [file join $root tests cases primitives.tcl] [file join $tree tests cases]
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file mkdir [file join $tree build gds]
    exec env QD_CASE=[dict get $case name] timeout 600 magic -dnull -noconsole -rcfile $rc \
        [file join $tree layout case.tcl] </dev/null >& [file join $::scratch magic.log]

    set cell [quasi_diff::cellname [dict get $case generator] [dict get $case options]]
    file mkdir [file join $build gds]
    file copy [file join $tree build gds $cell.gds] [file join $build gds]
    quasi_diff::netlist::build [list $case] -build $build -jobs 1
    quasi_diff::klayout_lvs::netlists [list $case] $build
    return $cell
}

# a build folder with the built layout and the given kit-form netlist
proc variant {name cell netlist} {
    set build [file join $::scratch $name]
    file mkdir [file join $build gds] [file join $build netlist_klayout]
    file copy -force [file join $::built gds $cell.gds] [file join $build gds]
    write [file join $name netlist_klayout $cell.cir] $netlist
    return $build
}

proc lvs {build cell} {
    dict get [quasi_diff::klayout_lvs::check [list $cell] $build 1] $cell
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set pair [first_pair]
set built [file join $scratch built]
set cell [build_case $pair $built]
set netlist [read_file [file join $built netlist_klayout $cell.cir]]

test lvs-klayout-4.1 {the built pair case matches its kit-form netlist} -body {
    lvs $built $cell
} -result {}

test lvs-klayout-4.2 {one device 10 % wider fails and names that device} -body {
    regexp -line {^MM1 .* w=([0-9.]+)u } $netlist -> width
    set wider [format %g [expr {$width * 1.1}]]
    set changed [regsub -line "^(MM1 .* w=)${width}u " $netlist "\\1${wider}u "]
    set reason [lvs [variant wider $cell $changed] $cell]
    list [expr {$changed ne $netlist}] \
        [string match "netlists do not match: *schematic device M1 * W=$wider *" $reason]
} -result {1 1}

test lvs-klayout-4.3 {a missing layout fails} -body {
    set build [variant nolayout $cell $netlist]
    file delete [file join $build gds $cell.gds]
    lvs $build $cell
} -match glob -result "run_lvs.py exited with status 1, The input GDS file path *$cell.gds doesn't exist*"

test lvs-klayout-4.4 {a missing netlist fails} -body {
    set build [variant nonetlist $cell $netlist]
    file delete [file join $build netlist_klayout $cell.cir]
    lvs $build $cell
} -match glob -result "run_lvs.py exited with status 1, The input netlist file path *$cell.cir doesn't exist*"

test lvs-klayout-4.5 {a layout the deck cannot read fails} -body {
    set build [variant garbled $cell $netlist]
    write [file join garbled gds $cell.gds] "not a layout\n"
    lvs $build $cell
} -match glob -result {run_lvs.py exited with status 1, RuntimeError: Stream has unknown format*}

test lvs-klayout-4.6 {a run past its time limit fails} -setup {
    set saved $quasi_diff::klayout_lvs::timeout
    set quasi_diff::klayout_lvs::timeout 1
} -body {
    lvs $built $cell
} -cleanup {
    set quasi_diff::klayout_lvs::timeout $saved
} -result {stopped after 1 s}

test lvs-klayout-4.7 {the command exits non-zero and prints the failed cell} -body {
    set build [variant command $cell $netlist]
    file delete [file join $build netlist_klayout $cell.cir]
    set failed [catch {
        exec [info nameofexecutable] [file join $root checks klayout_lvs.tcl] run \
            -build $build [dict get $pair name] 2>@1
    } output options]
    list $failed [lindex [dict get $options -errorcode] 0] \
        [string match "lvs-klayout FAIL $cell: *" [lindex [split $output \n] 0]] \
        [string match {*1 cells, 0 ok, 1 failed*} $output]
} -result {1 CHILDSTATUS 1 1}

file delete -force $scratch
cleanupTests
