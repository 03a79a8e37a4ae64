# run by xschem through --script, with quasi_diff_job set by netlist.tcl

proc quasi_diff_netlist_case {job} {
    set source [dict get $job source]
    if {![file isfile $source]} {
        error "schematic $source is missing"
    }
    xschem load $source

    # kit devices, sized by their model
    set symbol [dict get $job symbol]
    set sizes [dict get $job sizes]
    for {set index 0} {$index < [xschem get instances]} {incr index} {
        if {![regexp {/(sg13_lv_[np]mos)\.sym$} [xschem getprop instance $index cell::name] -> model]} {
            continue
        }
        set name [xschem getprop instance $index name]
        if {![dict exists $sizes $model]} {
            error "$source: $name is a $model, which the case does not size"
        }
        foreach key {w l ng} {
            xschem setprop instance $name $key [dict get $sizes $model $key] fast
        }
    }

    # capacitor units: each group's unit is repeated to its weight, in a row
    # below the drawing
    set weights [dict get $job weights]
    set units {}
    for {set index 0} {$index < [xschem get instances]} {incr index} {
        if {[regexp {/cap_cmim\.sym$} [xschem getprop instance $index cell::name]]} {
            lappend units [xschem getprop instance $index name]
        }
    }
    if {[llength $units] != [llength $weights]} {
        error "[llength $units] capacitor units in the schematic for [llength $weights] weights"
    }
    foreach name $units {
        foreach key {w l} {
            xschem setprop instance $name $key [dict get $job $key] fast
        }
    }
    set added 0
    foreach weight $weights group [lsearch -all $weights *] {
        if {[lsearch -exact $units C$group] < 0} {
            error "the schematic has no unit C$group for group $group"
        }
        for {set copy 1} {$copy < $weight} {incr copy} {
            incr added
            set x [expr {160 * ($added - 1)}]
            set y 400
            xschem instance sg13g2_pr/cap_cmim.sym $x $y 0 0 \
                "name=CU$added model=cap_cmim w=[dict get $job w] l=[dict get $job l] m=1 spiceprefix=X"
            xschem instance lab_pin.sym $x [expr {$y - 30}] 0 0 "name=lCU${added}_t sig_type=std_logic lab=TOP"
            xschem instance lab_pin.sym $x [expr {$y + 30}] 0 0 "name=lCU${added}_b sig_type=std_logic lab=BOT$group"
        }
    }

    # mirror outputs: M1 is the input, M2 onwards one unit of each output,
    # repeated to its ratio in a row to the right of the drawing
    set added 0
    foreach ratio [dict get $job ratios] output [lsearch -all [dict get $job ratios] *] {
        set unit M[expr {$output + 2}]
        if {[catch {xschem getprop instance $unit cell::name} unit_symbol] || $unit_symbol eq ""} {
            error "the schematic has no unit $unit for OUT[expr {$output + 1}]"
        }
        set pins [list OUT[expr {$output + 1}] IN RAIL BULK]
        if {[string match *pmos* $unit_symbol]} {
            set pins [list RAIL IN OUT[expr {$output + 1}] BULK]
        }
        for {set copy 1} {$copy < $ratio} {incr copy} {
            incr added
            set x [expr {800 + 160 * ($added - 1)}]
            set y 0
            set properties "name=MU$added l=[dict get $job l] w=[dict get $job w] ng=[dict get $job ng] m=1"
            append properties " model=[file rootname [file tail $unit_symbol]] spiceprefix=X"
            xschem instance $unit_symbol $x $y 0 0 $properties
            foreach {dx dy flip} {20 -30 1 -20 0 0 20 30 1 20 0 1} label $pins pin {d g s b} {
                xschem instance lab_pin.sym [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip \
                    "name=lMU${added}_$pin sig_type=std_logic lab=$label"
            }
        }
    }

    # dummies, in a row above the drawing with every terminal on BULK
    for {set index 1} {$index <= [dict get $job dummies]} {incr index} {
        set x [expr {160 * ($index - 1)}]
        set y -400
        set properties "name=MD$index l=[dict get $job l] w=[dict get $job w] ng=[dict get $job ng] m=1"
        append properties " model=[file rootname [file tail $symbol]] spiceprefix=X"
        xschem instance $symbol $x $y 0 0 $properties
        set pin 0
        foreach {dx dy} {20 -30 -20 0 20 30 20 0} {
            set flip [expr {$dx > 0}]
            xschem instance lab_pin.sym [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip \
                "name=lMD${index}_[incr pin] sig_type=std_logic lab=BULK"
        }
    }

    xschem saveas [dict get $job schematic] schematic

    # the top level becomes a .subckt whose pins follow the symbol next to it
    set ::top_is_subckt 1
    xschem set netlist_name [file tail [dict get $job netlist]]
    xschem netlist
}

# xschem exits 0 after an error in a script, so the error is turned into a
# non-zero exit here
if {[catch {quasi_diff_netlist_case $quasi_diff_job} message]} {
    puts stderr "netlist_case.tcl: $message"
    exit 1
}
