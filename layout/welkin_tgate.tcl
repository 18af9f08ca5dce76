# Magic generator: welkin_tgate (netlist/welkin_tgate.spice) as one row of kit devices with two
# routing channels (layout/lib_rowroute.tcl). Sourced by welkin.layout.cells after it sets
# param_file (device list flattened from the netlist with the design file's sizes) and write_gds;
# runs in the output folder.
source $param_file
source [file join [file dirname [info script]] lib_rowroute.tcl]
build_row
