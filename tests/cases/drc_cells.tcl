# Small DRC cases for tests/test_gates_layout.py: each a cell of a few met1 rectangles, drawn on
# the 0.005 um grid. Set drc_cases before sourcing: {{cell kind value_um} ...}, kind
#   space  two 1 x 1 um met1 squares side by side, value_um apart (met1.2, spacing)
#   width  one met1 bar value_um wide and 1 um tall (met1.1, width)
# Every shape is far above the met1 area rule (met1.6). Run in the output folder: writes <cell>.mag.
units microns
drc off
proc bx {x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um }
foreach case $drc_cases {
    lassign $case cell kind v
    load $cell -silent
    select top cell
    erase *
    switch $kind {
        space {
            bx 0 0 1 1
            paint metal1
            bx [expr {1.0 + $v}] 0 [expr {2.0 + $v}] 1
            paint metal1
        }
        width {
            bx 0 0 $v 1
            paint metal1
        }
        default { error "GENERATOR_ERROR drc case $cell: unknown kind $kind" }
    }
    select top cell
    puts "DRC_CASE $cell [join [lmap x [box values] {format %.3f $x}] { }]"
    save $cell
}
