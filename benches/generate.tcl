#!/usr/bin/env tclsh
# rerun after every change to the size cases and commit the decks with it

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable source tests/cases/primitives.tcl

    # pair loads drop this much at half the tail current
    variable load_drop 0.3

    # input common mode, from ground for n and from the supply for p
    variable common_mode 0.6

    # the source that drives INN to balance the drains, and how far from INP
    # it may take INN
    variable balance_gain 1e4
    variable balance_limit 0.3

    # capacitances are read from the top plate's current at one frequency
    variable cap_frequency 1e6

    # the analysis of each generator's bench. The transient fallback of op is
    # switched off, because a circuit that converges only that way has a
    # floating node, and its currents can read as a plausible error instead
    # of a failed run.
    variable analyses {
        mirror {"optran 1 1 1 0 0 0" "op"}
        pair {"optran 1 1 1 0 0 0" "op"}
        caparray {"ac lin 1 1e6 1e6"}
        tgate {"optran 1 1 1 0 0 0" "op"}
    }

    # transmission gates: A held here, B one step below
    variable switch_level 0.6
    variable switch_step 0.01
}

source [file join $bench::root lib params.tcl]

# figures, as ngspice control-language expressions
proc bench::ratio_error {output input ratio} {
    return "100*abs(i($output)/($ratio*i($input))-1)"
}

proc bench::offset {inn inp} {
    return "1000*abs(v($inn)-v($inp))"
}

# femtofarads from the current of an ammeter whose plate sees the unit
# drive at the bench frequency
proc bench::capacitance {ammeter} {
    variable cap_frequency
    return "1e15*imag(i($ammeter))/(2*pi*$cap_frequency)"
}

proc bench::group_error {group weight reference weight_reference} {
    return "100*abs(($group/$weight)/($reference/$weight_reference)-1)"
}

proc bench::net {case port} {
    return "[dict get $case name]_[string tolower $port]"
}

proc bench::amperes {value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "bench current must be a positive number in A, got '$value'"
    }
    return [format %g $value]
}

proc bench::instance {generator case nets {cell {}}} {
    set options [dict get $case options]
    set line X[dict get $case name]
    foreach port [quasi_diff::ports $generator $options] {
        append line " " [dict get $nets $port]
    }
    if {$cell eq ""} {
        set cell [quasi_diff::cellname $generator $options]
    }
    return "$line $cell"
}

# circuit and control lines of one mirror case
proc bench::mirror_case {case} {
    set name [dict get $case name]
    set checked [quasi_diff::params mirror [dict get $case options]]
    set type [dict get $checked type]
    set current [amperes [dict get $case current]]
    set supply [net $case sup]
    set feed [net $case feed]
    set in [net $case in]
    set rail [expr {$type eq "n" ? 0 : $supply}]
    set nets [dict create IN $in RAIL $rail BULK $rail]

    set circuit [list "* $name" "Vsup_$name $supply 0 {vdd}"]
    if {$type eq "n"} {
        lappend circuit "Iin_$name $supply $feed $current" "Vin_$name $feed $in 0"
    } else {
        lappend circuit "Vin_$name $in $feed 0" "Iin_$name $feed 0 $current"
    }

    # each drain sits at V(IN) through an ammeter whose positive current
    # flows the same way as the input's
    set control {}
    set index 0
    foreach ratio [dict get $checked ratios] {
        incr index
        set out [net $case out$index]
        set hold [net $case hold$index]
        dict set nets OUT$index $out
        lappend circuit "Ehold${index}_$name $hold 0 $in 0 1"
        if {$type eq "n"} {
            lappend circuit "Vout${index}_$name $hold $out 0"
        } else {
            lappend circuit "Vout${index}_$name $out $hold 0"
        }
        lappend control \
            "echo case $name OUT$index" \
            "let ratio_err_pct = [ratio_error Vout${index}_$name Vin_$name $ratio]" \
            "print ratio_err_pct"
    }
    lappend circuit [instance mirror $case $nets]
    return [dict create circuit $circuit control $control]
}

# circuit and control lines of one pair case
proc bench::pair_case {case} {
    variable load_drop
    variable common_mode
    variable balance_gain
    variable balance_limit
    set name [dict get $case name]
    set checked [quasi_diff::params pair [dict get $case options]]
    set type [dict get $checked type]
    set current [amperes [dict get $case current]]
    set load [format %g [expr {$load_drop / ([dict get $case current] / 2.0)}]]
    set supply [net $case sup]
    set inp [net $case inp]
    set inn [net $case inn]
    set dp [net $case dp]
    set dn [net $case dn]
    set tail [net $case tail]
    set bulk [expr {$type eq "n" ? 0 : $supply}]
    set nets [dict create INP $inp INN $inn DP $dp DN $dn TAIL $tail BULK $bulk]

    set circuit [list "* $name" "Vsup_$name $supply 0 {vdd}"]
    if {$type eq "n"} {
        lappend circuit \
            "Rp_$name $supply $dp $load" \
            "Rn_$name $supply $dn $load" \
            "Itail_$name $tail 0 $current" \
            "Vcm_$name $inp 0 $common_mode"
    } else {
        lappend circuit \
            "Rp_$name $dp 0 $load" \
            "Rn_$name $dn 0 $load" \
            "Itail_$name $supply $tail $current" \
            "Vcm_$name $inp 0 {vdd-$common_mode}"
    }

    # raising INN pulls DN away from the loads' rail for both types, so
    # INN = INP + gain * (DN - DP) closes a negative loop. The drive is
    # bounded because with a linear source op can settle with INN at
    # kilovolts and device B in reverse.
    set drive "$balance_gain*(v($dn)-v($dp))/$balance_limit"
    lappend circuit "Bbalance_$name $inn $inp v=$balance_limit*tanh($drive)"
    lappend circuit [instance pair $case $nets]

    set control [list \
        "echo case $name" \
        "let offset_mv = [offset $inn $inp]" \
        "print offset_mv"]
    return [dict create circuit $circuit control $control]
}

# circuit and control lines of one capacitor array: the top plate is driven
# at half the supply, near the slice's VREF, and each group's bottom plates
# are held at ground through an ammeter. Every
# group other than the one of least weight (the first of them on a tie) is
# compared with its weight times that group's unit capacitance. A one-group
# array has no ratio, and only its capacitance is printed.
proc bench::caparray_case {case} {
    set name [dict get $case name]
    set checked [quasi_diff::params caparray [dict get $case options]]
    set weights [dict get $checked weights]
    set top [net $case top]
    set nets [dict create TOP $top VSS 0]
    set circuit [list "* $name" "Vtop_$name $top 0 dc {vdd/2} ac 1"]
    set control {}
    set group 0
    foreach weight $weights {
        set bottom [net $case bot$group]
        dict set nets BOT$group $bottom
        lappend circuit "Vbot${group}_$name $bottom 0 0"
        lappend control "let c${group}_$name = [capacitance Vbot${group}_$name]"
        incr group
    }

    set reference [lsearch -exact $weights [tcl::mathfunc::min {*}$weights]]
    set group 0
    foreach weight $weights {
        lappend control "echo case $name BOT$group" "let cap_ff = c${group}_$name" "print cap_ff"
        if {[llength $weights] > 1 && $group != $reference} {
            lappend control \
                "let ratio_err_pct = [group_error c${group}_$name $weight c${reference}_$name [lindex $weights $reference]]" \
                "print ratio_err_pct"
        }
        incr group
    }
    lappend circuit [instance caparray $case $nets]
    return [dict create circuit $circuit control $control]
}

# circuit and control lines of one transmission-gate case, fully on. A gate
# without rings is signed off in its fixture, so the fixture is measured
proc bench::tgate_case {case} {
    variable switch_level
    variable switch_step
    set name [dict get $case name]
    set fixture [quasi_diff::tgate_fixture [dict get $case options]]
    set supply [net $case sup]
    set a [net $case a]
    set b [net $case b]
    set nets [dict create A $a B $b EN $supply ENB 0 VDD $supply VSS 0]
    set circuit [list "* $name" "Vsup_$name $supply 0 {vdd}" \
        "Va_$name $a 0 $switch_level" \
        "Vb_$name $b 0 [format %g [expr {$switch_level - $switch_step}]]" \
        [instance tgate $case $nets $fixture]]

    # the gate's current leaves through Vb, so i(Vb) is positive
    set control [list \
        "echo case $name" \
        "let ron_kohm = 1e-3*(v($a)-v($b))/i(Vb_$name)" \
        "print ron_kohm"]
    return [dict create circuit $circuit control $control]
}

# a whole deck for the cases of one generator; preamble lines go in
# after the title and are meant for tests only
proc bench::deck {generator cases {preamble {}}} {
    variable source
    variable analyses
    set lines [list \
        "quasi-diff $generator bench" \
        "* generated by benches/generate.tcl from $source, do not edit"]
    lappend lines {*}$preamble

    set control {}
    set count 0
    foreach case $cases {
        if {[dict get $case generator] ne $generator} {
            continue
        }
        if {![regexp {^[a-z][a-z0-9_]*$} [dict get $case name]]} {
            error "case name '[dict get $case name]' is not usable in net names"
        }
        set parts [${generator}_case $case]
        lappend lines "" {*}[dict get $parts circuit]
        lappend control {*}[dict get $parts control]
        incr count
    }
    if {$count == 0} {
        error "no $generator case to write a bench for"
    }

    lappend lines "" ".control" "set num_threads=1" {*}[dict get $analyses $generator] \
        {*}$control ".endc" "" ".end"
    return "[join $lines \n]\n"
}

proc bench::main {} {
    variable root
    variable source
    set cases [apply {{path} {source $path; return $cases}} [file join $root $source]]
    foreach generator {mirror pair caparray tgate} {
        set path [file join $root benches $generator.sp]
        set channel [open $path w]
        puts -nonewline $channel [deck $generator $cases]
        close $channel
        puts "wrote benches/$generator.sp"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main
}
