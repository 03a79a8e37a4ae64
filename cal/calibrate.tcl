#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval quasi_diff::calibrate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner_files {signoff/rx_channel.limits.toml doc/crossings.toml}

    # CF that the charge gain is trimmed back to
    variable cf_target 2.66e-12
    variable test_capacitance 0.6e-12
    variable frequency 10e3
    variable vref 0.65

    # the capacitor arrays' shield on OUT, until the extraction holds it
    variable shield_load 0.5e-12

    # a hang guard only: the search is a dozen op and ac runs
    variable limit_seconds 1800

    variable processes {tt ss ff sf fs}
    variable passives {typ wcs bcs}
    variable usage "usage: tclsh cal/calibrate.tcl -netlist FILE -corner NAME \[-out FILE\] \[-dir FOLDER\]"
}

proc quasi_diff::calibrate::fail {message} {
    return -code error -errorcode {QUASI_DIFF CALIBRATE} $message
}

proc quasi_diff::calibrate::options {arguments} {
    variable usage
    set known {-netlist -corner -out -dir}
    set result [dict create]
    foreach {name value} $arguments {
        if {$name ni $known} {
            fail "unknown option '$name'; $usage"
        }
        if {$value eq "" || [string match -* $value]} {
            fail "option $name needs a value; $usage"
        }
        dict set result $name $value
    }
    foreach name {-netlist -corner} {
        if {![dict exists $result $name]} {
            fail "option $name is missing; $usage"
        }
    }
    return $result
}

# [[corner]] tables of the TOML files, as a dict from name to its keys. Only
# strings and numbers are read, which is all a corner here holds.
proc quasi_diff::calibrate::read_corners {path} {
    if {![file isfile $path]} {
        fail "corner file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set table {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> name]} {
            if {$table ne {}} {
                lappend corners $table
            }
            set table [expr {$line eq {[[corner]]} ? [dict create line $number] : {}}]
            continue
        }
        if {$table eq {}} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $line -> key value]} {
            dict set table $key $value
        } else {
            fail "$path line $number: '$line' is no string or number"
        }
    }
    if {$table ne {}} {
        lappend corners $table
    }

    set result [dict create]
    foreach table $corners {
        set where "$path line [dict get $table line]"
        dict unset table line
        if {![dict exists $table name]} {
            fail "$where: a corner without a name"
        }
        dict set result [dict get $table name] [checked $table $where]
    }
    return $result
}

proc quasi_diff::calibrate::checked {table where} {
    variable processes
    variable passives
    set name [dict get $table name]
    dict for {key value} $table {
        if {$key ni {name process vdd temp res cap hbt}} {
            fail "$where: corner $name has key '$key', which calibrate.tcl does not apply"
        }
    }
    foreach key {process vdd temp} {
        if {![dict exists $table $key]} {
            fail "$where: corner $name has no $key"
        }
    }
    if {[dict get $table process] ni $processes} {
        fail "$where: corner $name: process is one of $processes"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $table $key]]} {
            fail "$where: corner $name: $key is no number"
        }
    }
    foreach key {res cap hbt} {
        if {![dict exists $table $key]} {
            dict set table $key typ
        }
        if {[dict get $table $key] ni $passives} {
            fail "$where: corner $name: $key is one of $passives"
        }
    }
    return $table
}

proc quasi_diff::calibrate::corner {name} {
    variable root
    variable corner_files
    set found [dict create]
    foreach file $corner_files {
        dict for {key table} [read_corners [file join $root $file]] {
            if {[dict exists $found $key] && [dict get $found $key] ne $table} {
                fail "corner $key differs between the corner files"
            }
            dict set found $key $table
        }
    }
    if {![dict exists $found $name]} {
        fail "unknown corner '$name'; known: [lsort [dict keys $found]]"
    }
    return [dict get $found $name]
}

# the lines that signoff writes ahead of every deck
proc quasi_diff::calibrate::header {corner pdk_root} {
    set folder [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set sections [list MOSlv mos_$process MOShv mos_$process RES res_[dict get $corner res] \
        CAP cap_[dict get $corner cap] HBT hbt_[dict get $corner hbt] DIO dio_$diode]
    set lines {}
    foreach {file section} $sections {
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    lappend lines ".include $folder/sg13g2_bondpad.lib" ".option seed=1" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# one source for each bit of a code parameter, pins named PREFIX3..PREFIX0
proc quasi_diff::calibrate::code_sources {parameter bits} {
    set lines {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        lappend lines "V$parameter$bit $parameter$bit 0 {vdd*(floor($parameter/$low) - 2*floor($parameter/$high))}"
    }
    return $lines
}

# the offset set-up with the CF set-up's test capacitor and DC path beside
# it; neither carries current in the offset's op runs
proc quasi_diff::calibrate::circuit {netlist corner} {
    variable vref
    variable test_capacitance
    variable shield_load
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set lines [list \
        ".include $netlist" \
        ".param vref=$vref ibias_scale=1 ofs=8 cft=4 reset_closed=1" \
        "Vdd vdd 0 {vdd}" \
        "Vvref vref 0 {vref}" \
        "Ibias vdd ibias {ibias_scale*1e-6*[format %.6g $kelvin]/300.15}" \
        "Vrst rst 0 {reset_closed*vdd}" \
        "Vsel1 sel1 0 0" \
        "Vsel0 sel0 0 0" \
        {*}[code_sources ofs 4] \
        {*}[code_sources cft 3] \
        "Vtxb txb 0 0" \
        "Vtx tx 0 0 ac 1" \
        "Ctest tx rx [format %g $test_capacitance]" \
        "Lfeedback out rx 1G" \
        "Cshield out 0 [format %g $shield_load]" \
        "Xdut vdd 0 ibias vref rx vref vref out txb rst sel1 sel0 ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 rx_channel"]
    return $lines
}

# the offset bench runs the same lines
proc quasi_diff::calibrate::offset_search {} {
    return {
        "set trim_param = ofs"
        "set trim_bits = 4"
        "set trim_analysis = ( op )"
        "set trim_error = \"v(out) - v(vref)\""
        "source $ROOT/cal/trim.ngspice"
        "let untrimmed_mv = 1000*abs(trim_centre_error)"
        "let trimmed_mv = 1000*abs(trim_error)"
        "let code = trim_code"
        "let lsb_mv = 1000*abs(trim_step)"
        "print untrimmed_mv trimmed_mv code lsb_mv"
    }
}

# a higher CFT code adds CF and lowers the gain, so the error falls with it
proc quasi_diff::calibrate::cf_search {} {
    variable cf_target
    variable test_capacitance
    variable frequency
    set target [format %.12g [expr {$test_capacitance / $cf_target}]]
    set frequency [format %g $frequency]
    return [list \
        "alterparam reset_closed = 0" \
        "set trim_param = cft" \
        "set trim_bits = 3" \
        "set trim_analysis = ( ac lin 1 $frequency $frequency )" \
        "set trim_error = \"mag(v(out)/v(tx))/$target - 1\"" \
        {source $ROOT/cal/trim.ngspice} \
        "let cf_error_pct = 100*trim_error" \
        "print cf_error_pct"]
}

proc quasi_diff::calibrate::deck {netlist corner pdk_root} {
    set lines [list "quasi-diff calibration at [dict get $corner name]"]
    lappend lines {*}[header $corner $pdk_root] {*}[circuit $netlist $corner]

    # the transient fallback of op is off, so that a circuit that converges
    # only that way fails instead of reading as an offset
    lappend lines ".control" "set num_threads=1" "optran 1 1 1 0 0 0"
    lappend lines {*}[offset_search] {*}[cf_search] ".endc" ".end"
    return [join $lines \n]\n
}

proc quasi_diff::calibrate::spiceinit {pdk_root} {
    set folder [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]
    set models [lsort [glob -nocomplain -directory $folder *.osdi]]
    if {![llength $models]} {
        fail "no compiled device models under $folder"
    }
    set lines {"set num_threads=1"}
    foreach model $models {
        lappend lines "osdi '$model'"
    }
    return [join $lines \n]\n
}

# lines that void a run
proc quasi_diff::calibrate::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open|unknown subckt|too (few|many) parameters} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# the codes and figures of a run's log; each must be printed once, as a
# number, and a code must lie in its range
proc quasi_diff::calibrate::results {text} {
    set ranges {ofs 15 cft 7}
    set names {ofs cft untrimmed_mv trimmed_mv lsb_mv cf_error_pct}
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(\w+)\s*=} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp {^\w+ = (\S+)$} $line -> value] || ![string is double -strict $value]
                || $value != $value || abs($value) > 1e300} {
            fail "garbled result line '$line'"
        }
        if {[dict exists $found $name]} {
            fail "a second $name line '$line'"
        }
        if {[dict exists $ranges $name]} {
            if {$value != round($value) || $value < 0 || $value > [dict get $ranges $name]} {
                fail "$name is no code from 0 to [dict get $ranges $name]: '$line'"
            }
            set value [expr {int(round($value))}]
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "no $name line in the ngspice output"
        }
    }
    return $found
}

proc quasi_diff::calibrate::simulate {folder} {
    variable limit_seconds
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec timeout $limit_seconds stdbuf -oL ngspice -b run.sp >& run.log} message options]
    cd $here
    set text {}
    if {[file isfile $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "ngspice could not be run: $message"
        }
        set status [lindex $code 2]
        if {$status == 124} {
            fail "ngspice stopped after $limit_seconds s; see $log"
        }
        set reason [lindex [concat [errors $text] [list "exit status $status"]] 0]
        fail "ngspice failed: $reason; see $log"
    }
    set found [errors $text]
    if {[llength $found]} {
        fail "ngspice reported '[lindex $found 0]'; see $log"
    }
    return $text
}

proc quasi_diff::calibrate::main {arguments} {
    variable root
    global env
    set chosen [options $arguments]
    set netlist [file normalize [dict get $chosen -netlist]]
    if {![file isfile $netlist] || ![file readable $netlist]} {
        fail "netlist $netlist is missing"
    }
    set name [dict get $chosen -corner]
    set corner [corner $name]
    set folder [file normalize [expr {[dict exists $chosen -dir] ? [dict get $chosen -dir]
        : [file join $root build cal $name]}]]
    set out [file normalize [expr {[dict exists $chosen -out] ? [dict get $chosen -out]
        : [file join $folder codes.toml]}]]

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) ihp-sg13g2
    set env(ROOT) $root
    set env(SPICE_USERINIT_DIR) $folder

    # a stale result of an earlier run must not outlive a failed one
    file mkdir $folder
    file delete $out {*}[lmap file {.spiceinit run.sp run.log} {file join $folder $file}]
    foreach {file text} [list .spiceinit [spiceinit $env(PDK_ROOT)] run.sp [deck $netlist $corner $env(PDK_ROOT)]] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    set found [results [simulate $folder]]

    set lines [list "corner = \"$name\"" "netlist = \"$netlist\""]
    foreach key {ofs cft} {
        lappend lines "$key = [dict get $found $key]"
    }
    foreach key {untrimmed_mv trimmed_mv lsb_mv cf_error_pct} {
        lappend lines "$key = [format %.6g [dict get $found $key]]"
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "calibrate $name: OFS [dict get $found ofs], CFT [dict get $found cft], written to $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quasi_diff::calibrate::main $argv} status]} {
        puts stderr "calibrate FAIL: $status"
        exit 1
    }
    exit $status
}
