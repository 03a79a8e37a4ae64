set quasi_diff_home [file dirname [file normalize [info script]]]
source [file join $quasi_diff_home params.tcl]

# the generators draw only inside magic with the kit's magicrc
if {[info commands magic::gencell] ne ""} {
    foreach part {geometry rows mirror pair guardring tgate caparray} {
        source [file join $quasi_diff_home $part.tcl]
    }
}
unset quasi_diff_home

package provide quasi_diff 0.1
