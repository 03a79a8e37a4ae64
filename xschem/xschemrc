# the kit's xschemrc builds its paths from env(PDK), which may name another kit
# on a shared machine, so it is pinned to ihp-sg13g2 before sourcing
set env(PDK) ihp-sg13g2

# the kit's xschemrc puts netlist_dir under env(PWD), which a process started
# without a shell does not have
if {![info exists env(PWD)]} {
    set env(PWD) [pwd]
}

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
