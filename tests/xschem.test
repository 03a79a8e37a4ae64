package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem netlist.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-xschem-[pid]]
file mkdir $scratch

set mirror {name mirror generator mirror arity mirror2_n
    options {-type n -w 2 -l 10 -fingers 2 -ratios {1 2} -rows 2 -dummies 1}}
set trim {name trim generator mirror arity mirror5_n
    options {-type n -w 0.15 -l 0.13 -fingers 2 -ratios {1 2 4 8 8} -rows 2 -dummies 1}}
set pair {name pair generator pair arity pair_n
    options {-type n -w 1 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 1}}
set ring {name ring generator guardring arity ring_ptap
    options {-type ptap -box {0 0 1 1} -width 0.3}}
set tgate {name tgate generator tgate arity tgate
    options {-wn 4 -wp 8 -l 0.13 -fingers 2}}

proc with {case key value} {
    dict set case $key $value
    return $case
}

proc with_option {case name value} {
    set options [dict get $case options]
    dict set options $name $value
    dict set case options $options
    return $case
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a case's netlist as its .subckt words and its devices, each a dict
proc netlist {case} {
    set build [file join $::scratch [dict get $case name]]
    set file [dict get [quasi_diff::netlist::build [list $case] -build $build] [dict get $case name]]
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set subckt {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set subckt $words
        } elseif {[string match X* [lindex $words 0]]} {
            set device [dict create d [lindex $words 1] g [lindex $words 2] \
                s [lindex $words 3] b [lindex $words 4] model [lindex $words 5]]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set device $key $value
            }
            lappend devices $device
        }
    }
    return [list $subckt $devices]
}

# total width in nm on each drain net
proc widths {devices} {
    set totals [dict create]
    foreach device $devices {
        set nanometres [expr {round([string trimright [dict get $device w] u] * 1000)}]
        dict incr totals [dict get $device d] $nanometres
    }
    return $totals
}

proc terminals {devices keys} {
    lsort -unique [lmap device $devices {
        lmap key $keys {dict get $device $key}
    }]
}

# netlists of size cases

test xschem-1.1 {mirror cell name and port order} -body {
    lindex [netlist $mirror] 0
} -result {.subckt qd_mirror_n_w2_l10_f2_r1x2_rows2_d1_dr0 IN OUT1 OUT2 RAIL BULK}

test xschem-1.2 {mirror units of NF*W = 4 um, OUT2 twice OUT1} -body {
    set devices [lindex [netlist $mirror] 1]
    list [widths $devices] [terminals $devices {g s b model l ng m}]
} -result {{IN 4000 OUT1 4000 OUT2 8000} {{IN RAIL BULK sg13_lv_nmos 10u 2 1}}}

test xschem-1.3 {trim mirror outputs of 1 2 4 8 8 units of 0.3 um} -body {
    widths [lindex [netlist $trim] 1]
} -result {IN 300 OUT1 300 OUT2 600 OUT3 1200 OUT4 2400 OUT5 2400}

test xschem-1.3a {bias mirror outputs repeated to 9, 22 and 1 units} -body {
    set bias {name bias generator mirror arity mirror3_n
        options {-type n -w 1 -l 30 -fingers 2 -ratios {9 22 1} -rows 11 -dummies 1}}
    widths [lindex [netlist $bias] 1]
} -result {IN 2000 OUT1 18000 OUT2 44000 OUT3 2000}

test xschem-1.3b {pmos load mirror of one output, source on RAIL} -body {
    set load {name load generator mirror arity mirror1_p
        options {-type p -w 7.5 -l 2 -fingers 4 -ratios {1} -rows 2 -dummies 1}}
    set devices [lindex [netlist $load] 1]
    list [widths $devices] [terminals $devices {g s b model}]
} -result {{IN 30000 OUT1 30000} {{IN RAIL BULK sg13_lv_pmos}}}

test xschem-1.4 {pair cell name and port order} -body {
    lindex [netlist $pair] 0
} -result {.subckt qd_pair_n_w1_l10_f4_abab_rows2_d1_dr0 INP INN DP DN TAIL BULK}

test xschem-1.5 {pair devices of 4 um, A on INP and DP, B on INN and DN} -body {
    terminals [lindex [netlist $pair] 1] {d g s b model w l ng}
} -result {{DN INN TAIL BULK sg13_lv_nmos 4u 10u 4} {DP INP TAIL BULK sg13_lv_nmos 4u 10u 4}}

test xschem-1.6 {guard ring is a .subckt of RING without devices} -body {
    netlist $ring
} -result {{.subckt qd_ring_ptap_0_0_1_1_w0p3 RING} {}}

test xschem-1.7 {dummies, when counted, have every terminal on BULK} -setup {
    rename quasi_diff::netlist::dummy_units saved_dummy_units
    proc quasi_diff::netlist::dummy_units {generator checked} {return 2}
} -body {
    set devices [lindex [netlist [with $pair name dummies]] 1]
    list [llength $devices] [terminals [lrange $devices 2 end] {d g s b}]
} -cleanup {
    rename quasi_diff::netlist::dummy_units {}
    rename saved_dummy_units quasi_diff::netlist::dummy_units
} -result {4 {{BULK BULK BULK BULK}}}

test xschem-1.8 {sizes are written in um without rounding} -body {
    lmap nanometres {130 150 300 4000 20000 12345} {quasi_diff::netlist::micron $nanometres}
} -result {0.13u 0.15u 0.3u 4u 20u 12.345u}

test xschem-1.9 {transmission gate cell name and port order} -body {
    lindex [netlist $tgate] 0
} -result {.subckt qd_tgate_wn4_wp8_l0p13_f2 A B EN ENB VDD VSS}

test xschem-1.10 {transmission gate NMOS on EN and VSS, PMOS on ENB and VDD, each of its own width} -body {
    terminals [lindex [netlist $tgate] 1] {d g s b model w l ng m}
} -result {{A EN B VSS sg13_lv_nmos 4u 0.13u 2 1} {A ENB B VDD sg13_lv_pmos 8u 0.13u 2 1}}

# refused cases

test xschem-2.1 {a ratio list longer than the arity's outputs is refused} -body {
    quasi_diff::netlist::job [with_option $mirror -ratios {1 2 2}] [file join $root xschem] $scratch
} -returnCodes error -match glob -result {*3 ratios {1 2 2} do not match arity mirror2_n, which draws 2 outputs*}

test xschem-2.2 {a two-output ratio list on the five-output arity is refused} -body {
    quasi_diff::netlist::job [with_option $trim -ratios {1 2}] [file join $root xschem] $scratch
} -returnCodes error -match glob -result {*2 ratios {1 2} do not match arity mirror5_n, which draws 5 outputs*}

test xschem-2.3 {a device type that the arity does not draw is refused} -body {
    quasi_diff::netlist::job [with $mirror arity mirror2_p] [file join $root xschem] $scratch
} -returnCodes error -match glob -result {*type n does not match arity mirror2_p*}

test xschem-2.4 {a generator that the arity does not draw is refused} -body {
    quasi_diff::netlist::job [with $pair arity mirror2_n] [file join $root xschem] $scratch
} -returnCodes error -match glob -result {*generator 'pair' does not match arity mirror2_n*}

test xschem-2.5 {an unknown arity is refused} -body {
    quasi_diff::netlist::job [with $mirror arity mirror4_n] [file join $root xschem] $scratch
} -returnCodes error -match glob -result {*unknown arity 'mirror4_n'*}

test xschem-2.6 {a case without options is refused} -body {
    quasi_diff::netlist::job [dict remove $mirror options] [file join $root xschem] $scratch
} -returnCodes error -match glob -result {*has no options}

test xschem-2.7 {a case that is not a dict is refused} -body {
    quasi_diff::netlist::job {name mirror generator} [file join $root xschem] $scratch
} -returnCodes error -match glob -result {a case must be a dict*}

test xschem-2.8 {options that the generator rejects are refused} -body {
    quasi_diff::netlist::job [with_option $mirror -w wide] [file join $root xschem] $scratch
} -returnCodes error -match glob -result {case mirror: w must be a number*}

test xschem-2.9 {a missing schematic fails} -body {
    file mkdir [file join $scratch empty]
    quasi_diff::netlist::job $mirror [file join $scratch empty] $scratch
} -returnCodes error -match glob -result {*mirror2_n.sch is missing}

test xschem-2.10 {one refused case stops every case before xschem starts} -body {
    set build [file join $scratch refused]
    set failed [catch {
        quasi_diff::netlist::build [list $pair [with_option $mirror -ratios {3}]] -build $build
    } message]
    list $failed [file exists [file join $build netlist]] [string match {*ratios {3}*} $message]
} -result {1 0 1}

test xschem-2.11 {a case file that does not parse exits non-zero} -body {
    set file [write garbled.tcl "set cases \{\{name x generator mirror\}\n"]
    set failed [catch {
        exec [info nameofexecutable] [file join $root xschem netlist.tcl] \
            -cases $file -build [file join $scratch garbled] 2>@1
    } output options]
    list $failed [lindex [dict get $options -errorcode] 0] [string match {netlist: *} $output]
} -result {1 CHILDSTATUS 1}

test xschem-2.12 {a case file with a case lacking an arity exits non-zero} -body {
    set file [write noarity.tcl {set cases {{name x generator mirror options {-type n -w 1 -l 1}}}}]
    set failed [catch {
        exec [info nameofexecutable] [file join $root xschem netlist.tcl] \
            -cases $file -build [file join $scratch noarity] 2>@1
    } output options]
    list $failed [lindex [dict get $options -errorcode] 0] [string match {*has no arity*} $output]
} -result {1 CHILDSTATUS 1}

# netlist check

proc check {text} {
    set job [quasi_diff::netlist::job $::pair [file join $::root xschem] $::scratch]
    dict set job netlist [write check.spice $text]
    quasi_diff::netlist::check $job
}

set devices "XM1 DP INP TAIL BULK sg13_lv_nmos w=4u l=10u ng=4 m=1
XM2 DN INN TAIL BULK sg13_lv_nmos w=4u l=10u ng=4 m=1
"

test xschem-3.1 {a netlist of the expected cell passes the check} -body {
    check ".subckt qd_pair_n_w1_l10_f4_abab_rows2_d1_dr0 INP INN DP DN TAIL BULK\n$devices.ends\n"
} -result {}

test xschem-3.2 {ports out of order fail} -body {
    check ".subckt qd_pair_n_w1_l10_f4_abab_rows2_d1_dr0 INN INP DP DN TAIL BULK\n$devices.ends\n"
} -returnCodes error -match glob -result {*expected '.subckt qd_pair_n_w1_l10_f4_abab_rows2_d1_dr0 INP INN DP DN TAIL BULK'}

test xschem-3.3 {a netlist without .subckt line fails} -body {
    check "$devices.end\n"
} -returnCodes error -match glob -result {*before the .subckt line}

test xschem-3.4 {a parameter expression fails} -body {
    check ".subckt qd_pair_n_w1_l10_f4_abab_rows2_d1_dr0 INP INN DP DN TAIL BULK
XM1 DP INP TAIL BULK sg13_lv_nmos w='NF*W*1u' l=10u ng=4 m=1
XM2 DN INN TAIL BULK sg13_lv_nmos w=4u l=10u ng=4 m=1
.ends
"
} -returnCodes error -match glob -result {*is not a sg13_lv_nmos device of w=4u l=10u ng=4 m=1}

test xschem-3.5 {an ideal element fails} -body {
    check ".subckt qd_pair_n_w1_l10_f4_abab_rows2_d1_dr0 INP INN DP DN TAIL BULK\n${devices}R1 DP DN 1k\n.ends\n"
} -returnCodes error -match glob -result {*'R1 DP DN 1k' is not a sg13_lv_nmos device*}

test xschem-3.6 {swapped gates fail} -body {
    check ".subckt qd_pair_n_w1_l10_f4_abab_rows2_d1_dr0 INP INN DP DN TAIL BULK
XM1 DP INN TAIL BULK sg13_lv_nmos w=4u l=10u ng=4 m=1
XM2 DN INP TAIL BULK sg13_lv_nmos w=4u l=10u ng=4 m=1
.ends
"
} -returnCodes error -match glob -result {*devices (terminals and model)*}

test xschem-3.7 {a missing .ends fails} -body {
    check ".subckt qd_pair_n_w1_l10_f4_abab_rows2_d1_dr0 INP INN DP DN TAIL BULK\n$devices"
} -returnCodes error -match glob -result {*no .ends line}

test xschem-3.8 {a missing netlist fails} -body {
    set job [quasi_diff::netlist::job $pair [file join $root xschem] $scratch]
    dict set job netlist [file join $scratch absent.spice]
    quasi_diff::netlist::check $job
} -returnCodes error -match glob -result {*xschem wrote no netlist*}

# capacitor arrays

set cf {name cf generator caparray arity cap5
    options {-w 6.3 -l 6.3 -weights {36 2 4 8 10} -ring 1}}
set miller {name miller generator caparray arity cap1
    options {-w 4 -l 4.5 -weights {6} -ring 1}}

# units of each bottom net, and the distinct sizes and models used
proc capacitors {case} {
    set build [file join $::scratch [dict get $case name]]
    set file [dict get [quasi_diff::netlist::build [list $case] -build $build] [dict get $case name]]
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set counts [dict create]
    set sizes {}
    set subckt {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set subckt $words
        } elseif {[string match X* [lindex $words 0]]} {
            lassign $words name top bottom model
            dict incr counts $top/$bottom
            lappend sizes [join [lrange $words 3 end]]
        }
    }
    return [list $subckt [lsort -dictionary -stride 2 $counts] [lsort -unique $sizes]]
}

test xschem-5.1 {the CF array holds each group's weight in units between TOP and its bottom net} -body {
    capacitors $cf
} -result {{.subckt qd_caparray_w6p3_l6p3_k36x2x4x8x10_ring1_tn_bw TOP BOT0 BOT1 BOT2 BOT3 BOT4 VSS} {TOP/BOT0 36 TOP/BOT1 2 TOP/BOT2 4 TOP/BOT3 8 TOP/BOT4 10} {{cap_cmim w=6.3u l=6.3u m=1}}}

test xschem-5.2 {a one-group array repeats its unit, width and length kept apart} -body {
    capacitors $miller
} -result {{.subckt qd_caparray_w4_l4p5_k6_ring1_tn_bw TOP BOT0 VSS} {TOP/BOT0 6} {{cap_cmim w=4u l=4.5u m=1}}}

test xschem-5.3 {a weight list that the arity does not draw is refused} -body {
    quasi_diff::netlist::job [with_option $cf -weights {36 2 4 8}] [file join $root xschem] $scratch
} -returnCodes error -result {case cf: 4 weights {36 2 4 8} do not match arity cap5, which draws 5 groups}

set units "XC1 TOP BOT0 cap_cmim w=4u l=4.5u m=1\nXC2 TOP BOT0 cap_cmim w=4u l=4.5u m=1\n"

proc cap_check {text} {
    set job [quasi_diff::netlist::job [with_option $::miller -weights {2}] [file join $::root xschem] $::scratch]
    dict set job netlist [write cap_check.spice $text]
    quasi_diff::netlist::check $job
}

test xschem-5.4 {a netlist of the expected array passes the check} -body {
    cap_check ".subckt qd_caparray_w4_l4p5_k2_ring1_tn_bw TOP BOT0 VSS\n$units.ends\n"
} -result {}

test xschem-5.5 {a unit of the wrong size fails} -body {
    cap_check ".subckt qd_caparray_w4_l4p5_k2_ring1_tn_bw TOP BOT0 VSS\n[string map {l=4.5u l=4u} $units].ends\n"
} -returnCodes error -match glob -result {*is not a cap_cmim device of w=4u l=4.5u m=1}

test xschem-5.6 {plates the wrong way round fail} -body {
    cap_check ".subckt qd_caparray_w4_l4p5_k2_ring1_tn_bw TOP BOT0 VSS\n[string map {{TOP BOT0} {BOT0 TOP}} $units].ends\n"
} -returnCodes error -match glob -result {*devices (terminals and model)*}

test xschem-5.7 {a missing unit fails} -body {
    cap_check ".subckt qd_caparray_w4_l4p5_k2_ring1_tn_bw TOP BOT0 VSS\nXC1 TOP BOT0 cap_cmim w=4u l=4.5u m=1\n.ends\n"
} -returnCodes error -match glob -result {*expected {{TOP BOT0 cap_cmim} {TOP BOT0 cap_cmim}}}
proc check_tgate {devices} {
    set job [quasi_diff::netlist::job $::tgate [file join $::root xschem] $::scratch]
    dict set job netlist [write tgate.spice ".subckt qd_tgate_wn4_wp8_l0p13_f2 A B EN ENB VDD VSS\n$devices.ends\n"]
    quasi_diff::netlist::check $job
}

set nmos "XM1 A EN B VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1\n"
set pmos "XM2 A ENB B VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1\n"

test xschem-3.9 {a transmission gate netlist passes the check} -body {
    check_tgate $nmos$pmos
} -result {}

test xschem-3.10 {a PMOS of the NMOS width fails} -body {
    check_tgate "${nmos}XM2 A ENB B VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n"
} -returnCodes error -match glob -result {*is not a sg13_lv_nmos device of w=4u l=0.13u ng=2 m=1 or a sg13_lv_pmos device of w=8u l=0.13u ng=2 m=1}

test xschem-3.11 {an NMOS in place of the PMOS fails} -body {
    check_tgate "${nmos}XM2 A ENB B VDD sg13_lv_nmos w=4u l=0.13u ng=2 m=1\n"
} -returnCodes error -match glob -result {*devices (terminals and model)*}

test xschem-3.12 {swapped gates and bulks fail} -body {
    check_tgate "XM1 A ENB B VDD sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 A EN B VSS sg13_lv_pmos w=8u l=0.13u ng=2 m=1
"
} -returnCodes error -match glob -result {*devices (terminals and model)*}

test xschem-3.13 {a third device fails} -body {
    check_tgate $nmos$pmos$nmos
} -returnCodes error -match glob -result {*devices (terminals and model)*}

test xschem-3.14 {a device of another kit model fails} -body {
    check_tgate "${nmos}XM2 A ENB B VDD sg13_hv_pmos w=8u l=0.13u ng=2 m=1\n"
} -returnCodes error -match glob -result {*'XM2 A ENB B VDD sg13_hv_pmos *' is not a sg13_lv_nmos device*}

test xschem-3.15 {a transmission gate on another arity is refused} -body {
    quasi_diff::netlist::job [with $tgate arity pair_n] [file join $root xschem] $scratch
} -returnCodes error -match glob -result {*generator 'tgate' does not match arity pair_n*}

test xschem-3.16 {a kit device of a model that the case does not size stops the netlist} -body {
    set folder [file join $scratch unsized]
    file mkdir $folder
    file copy -force [file join $root xschem mirror2_n.sym] $folder
    set channel [open [file join $root xschem mirror2_n.sch]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder mirror2_n.sch] w]
    puts -nonewline $channel [string map {sg13_lv_nmos sg13_lv_pmos} $text]
    close $channel
    quasi_diff::netlist::build [list $mirror] -build [file join $scratch unsized_build] -schematics $folder
} -returnCodes error -match glob -result {case mirror: xschem exited with status 1*}

# xschem's HOME

test xschem-4.1 {HOME without .xschem is moved under the build folder} -setup {
    set saved [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
    file mkdir [file join $scratch bare]
    set env(HOME) [file join $scratch bare]
} -body {
    set home [quasi_diff::netlist::home [file join $scratch homes]]
    list [expr {$home eq $env(HOME)}] [file tail $home] [file isdirectory [file join $home .xschem]]
} -cleanup {
    set env(HOME) $saved
} -result {1 home 1}

file delete -force $scratch
# the slice

test xschem-3.1 {a slice that names a cell no size case builds is refused} -body {
    set folder [file join $scratch slice]
    file mkdir [file join $folder netlist]
    set channel [open [file join $folder netlist fake.spice] w]
    puts $channel ".subckt fake A\n.ends\n.end"
    close $channel
    quasi_diff::netlist::top rx_amp [dict create qd_other [file join $folder netlist fake.spice]] $folder
} -returnCodes error -match glob -result {rx_amp: instance of qd_caparray_*, which no size case in the case file builds}

test xschem-3.2 {the slice netlist holds each library cell once, after the drawn levels} -body {
    set channel [open [file join $root build netlist rx_channel.spice]]
    set text [read $channel]
    close $channel
    set names [regexp -all -inline -line {^\.subckt (\S+)} $text]
    set names [lmap {line name} $names {set name}]
    list [lrange $names 0 1] [llength $names] [llength [lsort -unique $names]]
} -result {{rx_channel rx_amp} 15 15}

cleanupTests
