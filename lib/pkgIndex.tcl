package ifneeded quasi_diff 0.1 [list source [file join $dir quasi_diff.tcl]]
