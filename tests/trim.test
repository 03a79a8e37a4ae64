package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root cal calibrate.tcl]
source $script

set env(PDK) ihp-sg13g2
set env(ROOT) $root

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp quasi-diff-trim-[pid]]
file mkdir $scratch

# the stand-in's offset falls by standin_lsb for each OFS code and is
# standin_offset at code 8; its CF is standin_cf plus standin_cf_unit for
# each CFT code
set defaults {standin_offset 0 standin_lsb 1m standin_msb 8 standin_cf 2.2p standin_cf_unit 0.08p}

proc netlist {name settings {extra {}}} {
    set lines {}
    dict for {key value} [dict merge $::defaults $settings] {
        lappend lines ".param $key=$value"
    }
    lappend lines ".include [file join $::root tests cases trim_standin.sp]" {*}$extra
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# codes and figures that calibrate.tcl wrote
proc calibrate {name settings} {
    set out [file join $::scratch $name.toml]
    exec [info nameofexecutable] $::script -netlist [netlist $name $settings] -corner tt \
        -dir [file join $::scratch $name] -out $out
    set channel [open $out r]
    set result [dict create]
    foreach line [split [string trim [read $channel]] \n] {
        regexp {^(\w+) = (.*)$} $line -> key value
        dict set result $key $value
    }
    close $channel
    return $result
}

proc offset {name settings} {
    set result [calibrate $name $settings]
    list [dict get $result ofs] [format %.3f [dict get $result trimmed_mv]]
}

# the calibration's circuit with control lines of a test's own; the exit
# status and ngspice's output
proc search {name settings control {extra {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set lines [list "trim search $name" ".param vdd=1.2"]
    lappend lines {*}[quasi_diff::calibrate::circuit [netlist $name $settings $extra] {temp 27}]
    lappend lines ".control" "set num_threads=1" {*}$control ".endc" ".end"
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel

    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set failed [catch {exec ngspice -b run.sp 2>@1} output options]
    cd $here
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice could not be run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc offset_control {error} {
    return [list "set trim_param = ofs" "set trim_bits = 4" "set trim_analysis = ( op )" \
        "set trim_error = \"$error\"" {source $ROOT/cal/trim.ngspice}]
}

# lines of the output that start with one of the names
proc lines_of {output names} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = } $line -> name] && $name in $names} {
            lappend found $line
        }
    }
    return $found
}

# offset search, 1 mV a code

test trim-1.1 {an offset that needs code 0, and one past the range} -body {
    list [offset low {standin_offset -8.2m}] [offset below {standin_offset -10m}]
} -result {{0 0.200} {0 2.000}}

test trim-1.2 {an offset that needs code 15, and one past the range} -body {
    list [offset high {standin_offset 7.3m}] [offset above {standin_offset 9m}]
} -result {{15 0.300} {15 2.000}}

test trim-1.3 {no offset keeps the middle code} -body {
    list [offset middle {standin_offset 0.1m}] [offset zero {standin_offset 0}]
} -result {{8 0.100} {8 0.000}}

test trim-1.4 {between two codes the nearer is kept, from either side} -body {
    list [offset nearer_upper {standin_offset 2.6m}] [offset nearer_lower {standin_offset 2.4m}]
} -result {{11 0.400} {10 0.400}}

# with OFS3 worth 6.5 codes, code 8 reads 0.5 LSB above code 7; the
# bisection keeps the MSB and ends on 8, and only the neighbours find 7
test trim-1.5 {non-monotonic step from 7 to 8} -body {
    offset step {standin_offset 0.3m standin_msb 6.5}
} -result {7 0.200}

test trim-1.6 {neighbours of the bisection's code: lower better, then upper better} -body {
    list [offset lower_better {standin_offset 0.6m standin_msb 6.5}] \
        [offset upper_better {standin_offset 0.7m}]
} -result {{7 0.100} {9 0.300}}

test trim-1.7 {untrimmed offset at code 8 and the trim step} -body {
    set result [calibrate figures {standin_offset -2.25m standin_lsb 0.55m}]
    lmap key {ofs untrimmed_mv trimmed_mv lsb_mv} {format %.4g [dict get $result $key]}
} -result {4 2.25 0.05 0.55}

test trim-1.8 {the search prints its code and error and leaves the circuit at that code} -body {
    lassign [search leave {standin_offset 2.6m} [concat [offset_control "v(out) - v(vref)"] \
        {op "let left_mv = 1000*(v(out) - v(vref))" "print left_mv"}]] status output
    list $status [lines_of $output {ofs ofs_error left_mv}]
} -result {0 {{ofs = 11} {ofs_error = -0.0004} {left_mv = -4.00000e-01}}}

# measurements that give no number

test trim-2.1 {a missing vector ends the run} -body {
    lassign [search missing {} [offset_control "v(nowhere) - v(vref)"]] status output
    list $status [lsearch -inline -glob [split $output \n] {Error: trim*}]
} -result {1 {Error: trim search: no number for v(nowhere) - v(vref) at ofs = 8}}

test trim-2.2 {a nan ends the run} -body {
    lassign [search nan {} [offset_control "v(out) - v(vref) + 1e308*10 - 1e308*10"]] status output
    list $status [lsearch -inline -glob [split $output \n] {Error: trim*}]
} -result {1 {Error: trim search: no number for v(out) - v(vref) + 1e308*10 - 1e308*10 at ofs = 8}}

test trim-2.3 {an operating point that fails ends the run} -body {
    lassign [search shorted {} [offset_control "v(out) - v(vref)"] {"Vclash out 0 0"}] status output
    list $status [lsearch -inline -glob [split $output \n] {Error: trim*}]
} -result {1 {Error: trim search: no number for v(out) - v(vref) at ofs = 8}}

test trim-2.4 {a setting left out ends the run} -body {
    lassign [search unset {} [lsearch -all -inline -not -glob [offset_control "v(out) - v(vref)"] *trim_bits*]] \
        status output
    list $status [lsearch -inline -glob [split $output \n] {Error: trim*}]
} -result {1 {Error: trim search needs the variables trim_param trim_bits trim_analysis trim_error}}

test trim-2.5 {a code parameter that the deck lacks ends the run} -body {
    lassign [search unknown {} [lreplace [offset_control "v(out) - v(vref)"] 0 0 "set trim_param = ofs_code"]] \
        status output
    list $status [lsearch -inline -glob [split $output \n] {Error: trim*}]
} -result {1 {Error: trim search: v(out) - v(vref) does not change with ofs_code}}

# CF search against 2.66 pF, by hand 100*(2.66/CF - 1)

test cf-3.1 {CF of 2.68 pF at code 6} -body {
    set result [calibrate cf_six {standin_cf 2.2p standin_cf_unit 0.08p}]
    list [dict get $result cft] [format %.3f [dict get $result cf_error_pct]]
} -result {6 -0.746}

test cf-3.2 {CF of 2.64 pF at code 4} -body {
    set result [calibrate cf_four {standin_cf 2.4p standin_cf_unit 0.06p}]
    list [dict get $result cft] [format %.3f [dict get $result cf_error_pct]]
} -result {4 0.758}

test cf-3.3 {a CF too small for the range stays at code 7} -body {
    set result [calibrate cf_small {standin_cf 2.0p standin_cf_unit 0.04p}]
    list [dict get $result cft] [format %.3f [dict get $result cf_error_pct]]
} -result {7 16.667}

# the driver's refusals

proc refusal {arguments} {
    set failed [catch {exec [info nameofexecutable] $::script {*}$arguments} output]
    list $failed [lindex [split $output \n] 0]
}

test calibrate-4.1 {a missing netlist} -body {
    refusal [list -netlist [file join $scratch absent.sp] -corner tt -dir [file join $scratch refused]]
} -result [list 1 "calibrate FAIL: netlist [file join $scratch absent.sp] is missing"]

test calibrate-4.2 {an unknown corner} -body {
    refusal [list -netlist [netlist known {}] -corner tt_hot -dir [file join $scratch refused]]
} -match glob -result {1 {calibrate FAIL: unknown corner 'tt_hot'; known: ff_cold_low ff_hot ff_hot_low ff_hot_wcs fs sf ss_cold ss_cold_bcs ss_hot tt tt_bcs tt_wcs*}}

test calibrate-4.3 {no corner option} -body {
    refusal [list -netlist [netlist known {}]]
} -match glob -result {1 {calibrate FAIL: option -corner is missing; usage: *}}

test calibrate-4.4 {an option without its value} -body {
    list [refusal [list -netlist [netlist known {}] -corner]] [refusal [list -corner -netlist x.sp]]
} -match glob -result {{1 {calibrate FAIL: option -corner needs a value; usage: *}} {1 {calibrate FAIL: option -corner needs a value; usage: *}}}

test calibrate-4.5 {a netlist without rx_channel fails in ngspice} -body {
    set path [file join $scratch empty.sp]
    set channel [open $path w]
    puts $channel "* no cell"
    close $channel
    refusal [list -netlist $path -corner tt -dir [file join $scratch empty] -out [file join $scratch empty.toml]]
} -match glob -result {1 {calibrate FAIL: ngspice failed: *; see *run.log}}

test calibrate-4.6 {a failed run leaves no codes behind} -body {
    set out [file join $scratch stale.toml]
    calibrate stale {}
    set path [file join $scratch empty.sp]
    catch {exec [info nameofexecutable] $script -netlist $path -corner tt -dir [file join $scratch stale] -out $out}
    file exists $out
} -result 0

# result lines of a run

set good "ofs = 11\nofs_error = 0.0003\nuntrimmed_mv = 3.3e+00\ntrimmed_mv = 3.0e-01\nlsb_mv = 1.0e+00\ncft = 6\ncf_error_pct = -7.4e-01\n"

test results-5.1 {every figure once} -body {
    quasi_diff::calibrate::results $good
} -result {ofs 11 untrimmed_mv 3.3e+00 trimmed_mv 3.0e-01 lsb_mv 1.0e+00 cft 6 cf_error_pct -7.4e-01}

test results-5.2 {a missing line} -body {
    quasi_diff::calibrate::results [string map {"cf_error_pct = -7.4e-01\n" ""} $good]
} -returnCodes error -result {no cf_error_pct line in the ngspice output}

test results-5.3 {an unparsable number} -body {
    quasi_diff::calibrate::results [string map {"lsb_mv = 1.0e+00" "lsb_mv = 1.0e+0x"} $good]
} -returnCodes error -result {garbled result line 'lsb_mv = 1.0e+0x'}

test results-5.4 {nan and an empty value} -body {
    list [catch {quasi_diff::calibrate::results [string map {"= 3.0e-01" "= nan"} $good]} message] $message \
        [catch {quasi_diff::calibrate::results [string map {"= 3.0e-01" "="} $good]} message] $message
} -result {1 {garbled result line 'trimmed_mv = nan'} 1 {garbled result line 'trimmed_mv ='}}

test results-5.5 {a code out of range or not whole} -body {
    list [catch {quasi_diff::calibrate::results [string map {"cft = 6" "cft = 8"} $good]} message] $message \
        [catch {quasi_diff::calibrate::results [string map {"ofs = 11" "ofs = 10.5"} $good]} message] $message
} -result {1 {cft is no code from 0 to 7: 'cft = 8'} 1 {ofs is no code from 0 to 15: 'ofs = 10.5'}}

test results-5.6 {a second line of one figure} -body {
    quasi_diff::calibrate::results "${good}trimmed_mv = 2.0e-01\n"
} -returnCodes error -result {a second trimmed_mv line 'trimmed_mv = 2.0e-01'}

test results-5.7 {an ngspice error line voids a run} -body {
    quasi_diff::calibrate::errors "ofs = 11\nError: trim search: no number for v(out) at ofs = 8\nWarning: a note\n"
} -result {{Error: trim search: no number for v(out) at ofs = 8}}

# the model header, as signoff writes it

test header-6.1 {tt} -body {
    join [quasi_diff::calibrate::header [quasi_diff::calibrate::corner tt] /opt/pdk] \n
} -result {.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=1.2}

test header-6.2 {a locked corner and a crossing} -body {
    lmap name {ss_cold sf} {
        lmap line [quasi_diff::calibrate::header [quasi_diff::calibrate::corner $name] /pdk] {
            lindex [split $line] end
        }
    }
} -result {{mos_ss mos_ss res_wcs cap_wcs hbt_typ dio_ss /pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib seed=1 -40 vdd=1.14} {mos_sf mos_sf res_typ cap_typ hbt_typ dio_tt /pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib seed=1 27 vdd=1.2}}

test header-6.3 {a corner key that calibrate.tcl does not apply} -body {
    set path [file join $scratch corners.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"odd\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\nparams = {vddio = 3.0}"
    close $channel
    quasi_diff::calibrate::read_corners $path
} -returnCodes error -result "$scratch/corners.toml line 6: 'params = {vddio = 3.0}' is no string or number"

file delete -force $scratch
cleanupTests
