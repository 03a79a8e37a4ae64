package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cal calibrate.tcl]

# the arrays' shield on OUT that the schematic benches carry
set shield 0.5e-12

proc value {text parameters} {
    set text [string trim $text "{}"]
    if {[dict exists $parameters $text]} {
        set text [dict get $parameters $text]
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnu]?)$} $text -> number unit]} {
        set factor [expr {$unit eq "" ? 1 : [dict get $scale [string tolower $unit]]}]
        return [expr {$number * $factor}]
    }
    return -code error "no value in '$text'"
}

# output nodes of every rx_channel instance that lack the shield's capacitor
# to ground
proc unshielded {text shield} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set parameters [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            foreach {- name setting} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
                dict set parameters $name $setting
            }
        }
    }
    set outputs {}
    set loads [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq "rx_channel"} {
            lappend outputs [string tolower [lindex $words 8]]
        }
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4
                && [lindex $words 2] eq "0"} {
            dict lappend loads [string tolower [lindex $words 1]] [value [lindex $words 3] $parameters]
        }
    }
    set missing {}
    foreach node $outputs {
        set found 0
        if {[dict exists $loads $node]} {
            foreach farad [dict get $loads $node] {
                if {abs($farad - $shield) < 1e-18} {
                    set found 1
                }
            }
        }
        if {!$found} {
            lappend missing $node
        }
    }
    return [list [llength $outputs] $missing]
}

proc deck {name} {
    global root
    set channel [open [file join $root benches $name]]
    set text [read $channel]
    close $channel
    return $text
}

test shield-1.1 {every slice bench loads each output with the shield} -body {
    set result {}
    foreach name {ac.sp dc.sp offset.sp stab.sp mux.sp chain.sp study/gm.sp study/tau.sp study/trim_codes.sp} {
        lassign [unshielded [deck $name] $shield] count missing
        if {!$count || [llength $missing]} {
            lappend result $name $count $missing
        }
    }
    set result
} -result {}

test shield-1.2 {the chain's fourteen outputs and its fixture's} -body {
    lindex [unshielded [deck chain.sp] $shield] 0
} -match regexp -result {^(15|29)$}

test shield-1.3 {an output without the capacitor is named} -body {
    unshielded "Xa vdd 0 ib vref rx l r outa txb rst s1 s0 o3 o2 o1 o0 c2 c1 c0 rx_channel\nXb vdd 0 ib vref rx l r outb txb rst s1 s0 o3 o2 o1 o0 c2 c1 c0 rx_channel\nCa outa 0 0.5p\n" $shield
} -result {2 outb}

test shield-1.4 {a load of another value does not count} -body {
    unshielded ".param load=0.4p\nXa vdd 0 ib vref rx l r outa txb rst s1 s0 o3 o2 o1 o0 c2 c1 c0 rx_channel\nCa outa 0 {load}\n" $shield
} -result {1 outa}

test shield-1.5 {the calibration's circuit carries it too} -body {
    set corner [quasi_diff::calibrate::corner tt]
    lindex [unshielded [join [quasi_diff::calibrate::circuit netlist.spice $corner] \n] $shield] 1
} -result {}

cleanupTests
