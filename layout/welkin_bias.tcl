# Magic generator for the bias cell: same plan format as the OTA (rows of fingers, channels,
# trunks, guard rings, from welkin.layout.ota_layout with netlist/welkin_bias.spice), so it reuses
# the OTA's painter. Set plan_file, cell (welkin_bias) and write_gds before sourcing.
source [file join [file dirname [info script]] welkin_ota.tcl]
