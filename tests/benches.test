package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches generate.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-benches-[pid]]
file mkdir $scratch

# stand-in cases, named so that their cells are those of tests/cases/bench_*.sp
set standins {
    {name high generator mirror options {-type n -w 1 -l 1 -fingers 2 -ratios {1 2} -rows 4} current 1e-6}
    {name low generator mirror options {-type n -w 2 -l 1 -fingers 2 -ratios {1 2} -rows 4} current 1e-6}
    {name source generator mirror options {-type p -w 1 -l 1 -fingers 2 -ratios {1 2} -rows 4} current 1e-6}
    {name open generator mirror options {-type n -w 3 -l 1 -fingers 2 -ratios {1 2} -rows 4} current 1e-6}
    {name absent generator mirror options {-type n -w 4 -l 1 -fingers 2 -ratios {1 2} -rows 4} current 1e-6}
    {name plus generator pair options {-type n -w 1 -l 1 -fingers 4} current 10e-6}
    {name minus generator pair options {-type n -w 2 -l 1 -fingers 4} current 10e-6}
    {name small generator pair options {-type p -w 1 -l 1 -fingers 4} current 10e-6}
    {name heavy generator caparray options {-w 4 -l 4 -weights {4 2}}}
    {name light generator caparray options {-w 4 -l 4 -weights {2 4}}}
    {name even generator caparray options {-w 4 -l 4 -weights {2 2}}}
    {name single generator caparray options {-w 4 -l 4 -weights {6}}}
    {name fixed generator tgate options {-wn 1 -wp 1 -l 1}}
    {name driven generator tgate options {-wn 2 -wp 1 -l 1}}
    {name level generator tgate options {-wn 3 -wp 1 -l 1}}
}

proc standin {name} {
    foreach case $::standins {
        if {[dict get $case name] eq $name} {
            return $case
        }
    }
    error "no stand-in case $name"
}

# ngspice's output, stderr included; a failed start or a non-zero exit is an error
proc simulate {deck {program ngspice}} {
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec $program -b [file tail $deck] 2>@1} output options]
    cd $here
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "$program exited with status [lindex $code 2]: $output"
        }
        error "$program could not be run: $output"
    }
    return $output
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc bench_run {generator names} {
    set cases [lmap name $names {standin $name}]
    set preamble [list \
        ".param vdd=1.2" \
        ".include [file join $::root tests cases bench_$generator.sp]"]
    set deck [write [join $names _].sp [bench::deck $generator $cases $preamble]]
    return [simulate $deck]
}

# figures printed under a name, as a dict from the case line before each to
# its value; anything else under that name, an ngspice error or warning, a
# case line with no figure or no figure at all is an error
proc figures {text name} {
    set found [dict create]
    set label {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|warning)\M|no simulations run} $line]} {
            error "ngspice reported '$line'"
        }
        if {[regexp {^case\s+(.+)$} $line -> next]} {
            if {$label ne {}} {
                error "no $name printed for '$label'"
            }
            set label $next
            continue
        }
        if {![regexp -nocase "^$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (\\S+)\$" $line -> value] || ![string is double -strict $value]
                || $value != $value || abs($value) > 1e300} {
            error "garbled figure line '$line'"
        }
        if {$label eq {}} {
            error "'$line' follows no case line"
        }
        if {[dict exists $found $label]} {
            error "a second $name for '$label'"
        }
        dict set found $label $value
        set label {}
    }
    if {$label ne {}} {
        error "no $name printed for '$label'"
    }
    if {[dict size $found] == 0} {
        error "no $name printed"
    }
    return $found
}

# figures of the groups that print one; every other group's case line must
# be followed by the figure named in always
proc some_figures {text name always} {
    set found [dict create]
    set label {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^case\s+(.+)$} $line -> label]} {
            continue
        }
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            if {$label eq {} || ![string is double -strict $value]} {
                error "garbled or unlabelled figure line '$line'"
            }
            dict set found $label $value
        }
    }
    figures $text $always
    return $found
}

# values to three decimals, so that results read as the hand calculation
proc rounded {found} {
    dict map {label value} $found {format %.3f $value}
}

# mirror: V(IN) = 0.5 V at 1 uA, and each stand-in output carries k times
# the input current plus 0.5 V over its resistor

test mirror-1.1 {OUT2 high by 2 %, OUT1 by 0.5 %} -body {
    rounded [figures [bench_run mirror high] ratio_err_pct]
} -result {{high OUT1} 0.500 {high OUT2} 2.000}

test mirror-1.2 {OUT1 low by 2 %, OUT2 by 0.5 %} -body {
    rounded [figures [bench_run mirror low] ratio_err_pct]
} -result {{low OUT1} 2.000 {low OUT2} 0.500}

test mirror-1.3 {p mirror, current out of the outputs} -body {
    rounded [figures [bench_run mirror source] ratio_err_pct]
} -result {{source OUT1} 1.000 {source OUT2} 1.500}

test mirror-1.4 {every output of every case, in deck order} -body {
    rounded [figures [bench_run mirror {low high source}] ratio_err_pct]
} -result {{low OUT1} 2.000 {low OUT2} 0.500 {high OUT1} 0.500 {high OUT2} 2.000 {source OUT1} 1.000 {source OUT2} 1.500}

# pair: the stand-ins balance at V(INN) - V(INP) = +0.25, -0.25 and +0.04 mV

test pair-2.1 {offsets of either sign print as magnitudes} -body {
    rounded [figures [bench_run pair {plus minus}] offset_mv]
} -result {plus 0.250 minus 0.250}

test pair-2.2 {larger offset first} -body {
    rounded [figures [bench_run pair {plus small}] offset_mv]
} -result {plus 0.250 small 0.040}

test pair-2.3 {larger offset last} -body {
    rounded [figures [bench_run pair {small minus}] offset_mv]
} -result {small 0.040 minus 0.250}

# an operating point balances the drains whatever the loop's sign, so the
# sign is shown by a transient that starts 0.1 V off balance; a positive
# loop latches at the drive's limit instead
test pair-2.4 {balance loop is negative} -body {
    set case [standin plus]
    set dp [bench::net $case dp]
    set dn [bench::net $case dn]
    set lines [list "balance loop" ".param vdd=1.2" \
        ".include [file join $root tests cases bench_pair.sp]"]
    lappend lines {*}[dict get [bench::pair_case $case] circuit]
    lappend lines "Cdp $dp 0 1p" "Cdn $dn 0 1p" ".ic v($dp)=1.0 v($dn)=0.9" \
        ".control" "tran 0.1n 100n uic" \
        "let settled = [bench::offset [bench::net $case inn] [bench::net $case inp]]" \
        "echo case plus" "let offset_mv = settled\[length(settled)-1\]" "print offset_mv" \
        ".endc" ".end"
    rounded [figures [simulate [write loop.sp [join $lines \n]\n]] offset_mv]
} -result {plus 0.250}

# transmission gates: the stand-ins read 2, 4 and 6 kOhm only when the
# bench drives EN, ENB, VDD, VSS and A as it should

test tgate-5.1 {on-resistance of a fixed resistor} -body {
    rounded [figures [bench_run tgate fixed] ron_kohm]
} -result {fixed 2.000}

test tgate-5.2 {EN at the supply, ENB, VSS at ground and A at 0.6 V} -body {
    rounded [figures [bench_run tgate {driven level fixed}] ron_kohm]
} -result {driven 4.000 level 6.000 fixed 2.000}

# the mux gate's two kit devices in the bench, against the hand estimate
# 1/(gm_n + gm_p) with each gm read from an op run in saturation at the
# switch's own gate and bulk bias; a bench that is wrong by a factor of two
# falls outside the band

proc kit_run {name lines} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set init {}
    foreach model {psp103 psp103_nqs} {
        set osdi [file join $tech osdi $model.osdi]
        if {![file isfile $osdi]} {
            error "the kit's model $osdi is missing"
        }
        append init "osdi '$osdi'\n"
    }
    write .spiceinit $init
    set text [join [list $name ".lib [file join $tech models cornerMOSlv.lib] mos_tt" {*}$lines] \n]
    simulate [write [string map {{ } _} $name].sp $text\n]
}

test tgate-5.3 {the mux gate's on-resistance is near 1/(gm_n + gm_p)} -body {
    set case {name mux generator tgate options {-wn 4 -wp 8 -l 0.13 -fingers 2}}
    set cell [quasi_diff::cellname tgate [dict get $case options]]
    set devices [list ".param vdd=1.2" ".subckt $cell A B EN ENB VDD VSS" \
        "XM1 A EN B VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1" \
        "XM2 A ENB B VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1" ".ends"]
    set deck [lrange [split [bench::deck tgate [list $case]] \n] 1 end]
    set ron [dict get [figures [kit_run "kit bench" [concat $devices $deck]] ron_kohm] mux]

    set saturated [kit_run "kit gm" [list \
        "Vsup sup 0 1.2" "Vs s 0 0.6" \
        "XM1 sup sup s 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1" \
        "XM2 0 0 s sup sg13_lv_pmos w=8u l=0.13u ng=2 m=1" \
        ".control" "op" "echo case mux" \
        "let estimate_kohm = 1e-3/(@n.xm1.nsg13_lv_nmos\[gm\]+@n.xm2.nsg13_lv_pmos\[gm\])" \
        "print estimate_kohm" ".endc" ".end"]]
    set estimate [dict get [figures $saturated estimate_kohm] mux]
    set ratio [expr {$ron / $estimate}]
    list [expr {$ratio > 0.7 && $ratio < 1.4}] [format "%.2f / %.2f kOhm" $ron $estimate]
} -match glob -result {1 *}

test tgate-5.4 {a gate without rings is measured in its fixture, a ringed gate in its own cell} -body {
    set cases {
        {name bare generator tgate options {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}}
        {name ringed generator tgate options {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 1}}
    }
    lmap line [split [bench::deck tgate $cases] \n] {
        if {![string match X* $line]} continue
        lindex $line end
    }
} -result {qd_tgate_wn4_wp8_l0p13_f2_rings0_fixture qd_tgate_wn4_wp8_l0p13_f2}

test tgate-5.5 {a garbled rings option stops the deck} -body {
    bench::deck tgate {{name bare generator tgate options {-wn 4 -wp 8 -l 0.13 -rings no}}}
} -returnCodes error -result {tgate: rings must be 0 or 1, got 'no'}

# runs and lines that must not read as a figure

test broken-3.1 {a mirror whose op fails} -body {
    figures [bench_run mirror open] ratio_err_pct
} -returnCodes error -match glob -result {ngspice exited with status 1:*operating point could not be simulated*}

test broken-3.2 {a cell that no file defines stops ngspice} -body {
    bench_run mirror absent
} -returnCodes error -match glob -result {ngspice exited with status *unknown subckt*}

test broken-3.3 {no ngspice} -body {
    simulate [write none.sp "none\n.end\n"] ngspice-not-installed
} -returnCodes error -match glob -result {ngspice-not-installed could not be run*}

test broken-3.4 {an ngspice error before the figures} -body {
    figures "Error: RHS \"x\" invalid\ncase a OUT1\nratio_err_pct = 0.5\n" ratio_err_pct
} -returnCodes error -result {ngspice reported 'Error: RHS "x" invalid'}

test broken-3.5 {garbled number} -body {
    figures "case a OUT1\nratio_err_pct = 2.0e+0x\n" ratio_err_pct
} -returnCodes error -result {garbled figure line 'ratio_err_pct = 2.0e+0x'}

test broken-3.6 {empty value} -body {
    figures "case a OUT1\nratio_err_pct =\n" ratio_err_pct
} -returnCodes error -result {garbled figure line 'ratio_err_pct ='}

test broken-3.7 {nan} -body {
    figures "case a\noffset_mv = nan\n" offset_mv
} -returnCodes error -result {garbled figure line 'offset_mv = nan'}

test broken-3.8 {a case line with no figure} -body {
    figures "case a OUT1\nratio_err_pct = 0.5\ncase a OUT2\n" ratio_err_pct
} -returnCodes error -result {no ratio_err_pct printed for 'a OUT2'}

test broken-3.9 {no figure at all} -body {
    figures "Circuit: quasi-diff pair bench\n" offset_mv
} -returnCodes error -result {no offset_mv printed}

test broken-3.10 {a figure with no case line} -body {
    figures "offset_mv = 0.25\n" offset_mv
} -returnCodes error -result {'offset_mv = 0.25' follows no case line}

# capacitor arrays: 1 V at 1 MHz on TOP, each group read from its ammeter

test caparray-5.1 {group capacitances in fF, capacitors to VSS left out} -body {
    rounded [figures [bench_run caparray {heavy single}] cap_ff]
} -result {{heavy BOT0} 408.000 {heavy BOT1} 200.000 {single BOT0} 600.000}

test caparray-5.2 {the larger weight 2 % high against the lighter group printed first} -body {
    rounded [some_figures [bench_run caparray heavy] ratio_err_pct cap_ff]
} -result {{heavy BOT0} 2.000}

test caparray-5.3 {the larger weight 2 % low against the lighter group printed last} -body {
    rounded [some_figures [bench_run caparray light] ratio_err_pct cap_ff]
} -result {{light BOT1} 2.000}

test caparray-5.4 {on equal weights the first group is the reference} -body {
    rounded [some_figures [bench_run caparray even] ratio_err_pct cap_ff]
} -result {{even BOT1} 2.500}

test caparray-5.5 {a one-group array prints no ratio} -body {
    some_figures [bench_run caparray single] ratio_err_pct cap_ff
} -result {}

test caparray-5.6 {a group whose ammeter is missing is reported as an error} -body {
    set deck [bench::deck caparray [list [standin heavy]] [list ".param vdd=1.2" \
        ".include [file join $root tests cases bench_caparray.sp]"]]
    set deck [regsub -line {^Vbot1_heavy .*$} $deck {Rbot1_heavy heavy_bot1 0 1}]
    figures [simulate [write broken_cap.sp $deck]] cap_ff
} -returnCodes error -match glob -result {ngspice reported *}

# the committed decks

foreach generator {mirror pair caparray tgate} number {1 2 5 6} {
    test decks-4.$number "benches/$generator.sp is the generator's output" -body {
        set channel [open [file join $root benches $generator.sp]]
        set text [read $channel]
        close $channel
        source [file join $root tests cases primitives.tcl]
        expr {$text eq [bench::deck $generator $cases]}
    } -result 1
}

test decks-4.3 {decks bring no models or cells of their own} -body {
    set found {}
    foreach generator {mirror pair caparray tgate} {
        set channel [open [file join $root benches $generator.sp]]
        foreach line [split [read $channel] \n] {
            if {[regexp -nocase {^\s*\.(inc|lib|subckt|model)} $line]} {
                lappend found $line
            }
        }
        close $channel
    }
    set found
} -result {}

test decks-4.4 {every mirror, pair, capacitor array and tgate case is instantiated by its cell name, a ringless gate by its fixture's} -body {
    source [file join $root tests cases primitives.tcl]
    set missing {}
    foreach case $cases {
        set generator [dict get $case generator]
        if {$generator ni {mirror pair caparray tgate}} {
            continue
        }
        set text [bench::deck $generator $cases]
        set cell [quasi_diff::cellname $generator [dict get $case options]]
        if {$generator eq "tgate" && [quasi_diff::tgate_fixture [dict get $case options]] ne ""} {
            set cell [quasi_diff::tgate_fixture [dict get $case options]]
        }
        if {![regexp -line "^X[dict get $case name] .* $cell\$" $text]} {
            lappend missing [dict get $case name]
        }
    }
    set missing
} -result {}

file delete -force $scratch
cleanupTests
