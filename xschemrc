# Kit settings, then our own cells and device symbols ahead of the netlist options
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
set top_is_subckt 1
