# kit set-up first, then this folder for the project's cells
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_dir [file normalize [file dirname [info script]]/../build/netlist]
