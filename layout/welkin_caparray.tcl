# Magic generator: the biquad's MiM capacitor array (welkin.layout.caparray decides everything).
# Sourced after param_file (a Tcl file under build/layout/ written by welkin.layout.caparray from
# design/welkin_biquad_design.yaml) and write_gds are set. Run from the output folder.
#
# The param file lists, per cell, in um:
#   units   {instance capm_x1 capm_y1}        unit MiMs (welkin_capunit instances)
#   rects   {layer x1 y1 x2 y2}               met3 plates/pads/buses, met4 plates/tracks/straps
#   dummies {x1 y1 x2 y2}                     ring MiMs (capm, drawn here, top plate over mimcc)
#   vias    {x y}                             via3 with 0.4 um met3/met4 pads
#   bvias   {x y}                             via3 on a 0.32 um met3 bus (met4 pad only)
#   labels  {name x1 y1 x2 y2}                met3 port labels, in port order
# The unit is the kit's generator cell with its bottom-plate via strip removed: the array connects
# the plates itself (shared met3 bottom plate and met4 top plate per run).

source $param_file

units microns
proc u {x} { return [format %.3fum $x] }
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc bbox_of {types} {   ;# bbox (um) of the given paint in the current cell
    select top cell
    set b [box values]
    select clear
    box {*}[lmap v $b {u $v}]
    select area $types
    set s [select bbox]
    select clear
    return $s
}
proc fail {msg} { puts "GENERATOR_ERROR $msg"; quit -noprompt }

# ---- the unit, once, from the kit's generator --------------------------------------------------
load welkin_capunit_scratch -silent
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit0 w $unit_w l $unit_l
set gen [lindex [cellname list children welkin_capunit_scratch] 0]
cellname rename $gen $unit_cell
load $unit_cell
lassign [bbox_of mimcap] cml cmb cmr cmt
# drop the bottom-plate via strip right of the plate (the array contacts the shared met3 itself)
box [u [expr {$cmr + $unit_e3}]] [u [expr {$cmb - 5}]] [u [expr {$cmr + 5}]] [u [expr {$cmt + 5}]]
erase metal3
erase via3
erase metal4
lassign [bbox_of metal3] m3l m3b m3r m3t
lassign [bbox_of metal4] m4l m4b m4r m4t
# the array's spacings assume these: check rather than trust
if {abs($cmr - $cml - $unit_w) > 0.001 || abs($cmt - $cmb - $unit_l) > 0.001} { fail "unit capm size" }
foreach e [list [expr {$cml - $m3l}] [expr {$cmb - $m3b}] [expr {$m3r - $cmr}] [expr {$m3t - $cmt}]] {
    if {abs($e - $unit_e3) > 0.001} { fail "unit met3 enclosure $e, expected $unit_e3" }
}
foreach e [list [expr {$m4l - $cml}] [expr {$m4b - $cmb}] [expr {$cmr - $m4r}] [expr {$cmt - $m4t}]] {
    if {$e < 0.19} { fail "unit met4 inset $e < 0.19" }
}
save $unit_cell
select top cell
lassign [box values] ubl ubb
set ox [expr {$cml - $ubl}]   ;# capm lower-left relative to the unit's placement corner
set oy [expr {$cmb - $ubb}]

proc via3_at {x y} {   ;# via3 (0.32) with 0.4 um met3/met4 pads
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc build_cell {cell} {
    global units rects dummies vias bvias labels unit_cell ox oy write_gds
    load $cell -silent
    foreach un $units($cell) {
        lassign $un name x y
        box [u [expr {$x - $ox}]] [u [expr {$y - $oy}]] [u [expr {$x - $ox}]] [u [expr {$y - $oy}]]
        getcell $unit_cell
        identify $name
    }
    # paint order matters on the met3 plane: met3 first, then the ring's capm, mimcc, met4, vias
    foreach r $rects($cell) { if {[lindex $r 0] eq "metal3"} { rect {*}$r } }
    foreach d $dummies($cell) {
        lassign $d x1 y1 x2 y2
        rect metal3 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
        rect mimcap $x1 $y1 $x2 $y2
    }
    foreach d $dummies($cell) {
        lassign $d x1 y1 x2 y2
        rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        rect metal4 [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
    }
    foreach r $rects($cell) { if {[lindex $r 0] ne "metal3"} { rect {*}$r } }
    foreach v $vias($cell) { via3_at {*}$v }
    foreach v $bvias($cell) {
        lassign $v x y
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    set idx 1
    foreach lb $labels($cell) {
        lassign $lb name x1 y1 x2 y2
        box [u $x1] [u $y1] [u $x2] [u $y2]
        label $name c metal3
        port make $idx
        incr idx
    }
    select top cell
    set b [box values]
    puts "BBOX $cell [join [lmap v $b {format %.3f $v}] { }]"
    save $cell
    if {$write_gds} { gds write $cell.gds }
}

foreach c $cells { build_cell $c }
