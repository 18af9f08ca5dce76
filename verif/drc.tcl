# Full-deck Magic DRC of one or more cells. Set drc_cells (list of cell names, .mag files in the
# working folder) before sourcing. Prints per cell:
#   DRC_TOTAL <cell> <n>          (from "drc list count total": error tiles over the hierarchy)
#   DRC_WHY <cell> <rule text> <n> (from "drc listall why": error boxes per rule)
# "drc count" is not used: it has reported 0 while error tiles existed. The rule list is read over
# the cell's bounding box grown by 10 um: an error tile can lie just outside the paint (a met1 bar
# 0.135 um wide flags the strip beside its right edge), and "drc listall why" over the bare
# bounding box then names no rule while the count is 1 (tests/test_gates_layout.py).
drc style drc(full)
drc euclidean on
foreach c $drc_cells {
    if {![file exists $c.mag]} { puts "DRC_MISSING $c"; continue }
    load $c
    select top cell
    drc check
    drc catchup
    set total [drc list count total]
    if {$total eq ""} { set total 0 }
    puts "DRC_TOTAL $c $total"
    box grow c 10um
    foreach {why boxes} [drc listall why] {
        puts "DRC_WHY $c [string map {"\n" " "} $why] | [llength $boxes]"
    }
}
