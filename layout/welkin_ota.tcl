# Magic generator for the OTA (and, through welkin_bias.tcl, the bias cell).
# welkin.layout.ota_layout evaluates the cell netlist with the design parameters, places the
# devices and writes plan_file: one line per rectangle in paint order
#   R <layer> x1 y1 x2 y2   paint     (um)
#   P <net> <layer> x1 y1 x2 y2   port label
#   N <net> <layer> x1 y1 x2 y2   net label (internal net, no port)
#   E <layer> x1 y1 x2 y2   erase (used only to plant faults in copies under build/)
# Set before sourcing: plan_file, cell, write_gds. Run from the output folder.
units microns
proc bx {x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um }
proc R {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc E {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; erase $layer }
set nport 0
proc P {net layer x1 y1 x2 y2} {
    global nport
    bx $x1 $y1 $x2 $y2
    label $net c $layer
    port make [incr nport]
}
# internal net name (no port)
proc N {net layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    label $net c $layer
}
load $cell -silent
drc off
source $plan_file
select top cell
puts "BBOX $cell [join [lmap v [box values] {format %.3f $v}] { }]"
save $cell
if {$write_gds} { gds write $cell.gds }
