# Full-deck Magic DRC of one or more cells. Set drc_cells (list of cell names, .mag files in the
# working folder) before sourcing. Prints per cell:
#   DRC_TOTAL <cell> <n>          (from "drc list count total": error tiles over the hierarchy)
#   DRC_WHY <cell> <rule text> <n> (from "drc listall why": error boxes per rule)
# "drc count" is not used: it has reported 0 while error tiles existed.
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
    foreach {why boxes} [drc listall why] {
        puts "DRC_WHY $c [string map {"\n" " "} $why] | [llength $boxes]"
    }
}
