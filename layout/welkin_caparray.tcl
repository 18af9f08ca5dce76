# Magic generator: the biquad's MiM capacitor arrays (one cell per integrator).
# Sourced by welkin.layout.caparray after it sets param_file (a Tcl file under build/layout/
# written from design/welkin_biquad_design.yaml: unit size, grid placement) and write_gds.
# Run from the output folder (build/layout/); every file is written there.
#
# Structure (coordinates in um, unit cells centred on a grid):
# - unit: cap_mim_m3_1 from the kit's generator; bottom plate met3 (with the generator's via3
#   strip up to met4 on its right), top plate met4 over capm.
# - inner grid from the param file, ringed by dummy units. Dummies have their top plate shorted to
#   the bottom plate (met4 bridge) and their met3 merged with neighbouring dummies: one net, port
#   "dummy".
# - between columns, a vertical channel of met4 tracks, one per net met there: bottom plates of the
#   column on the left (met3 plate extension -> via3), top plates of the column on the right (met4
#   stub -> via3 -> met3 -> via3, dropping to met3 only 1.34 um clear of the capm, capm.11).
# - tracks end on met3 buses above (top plates) and below (bottom plates) the ring, labelled
#   <cap>_<p|n>_top / _bot as ports.

source $param_file

# Rule values of the kit (um), used to derive spacings; sky130A.tech names in brackets.
set capm11 1.34   ;# MiM capm to unrelated met3 (capm.11)
set m34_wide 0.40 ;# met3/met4 > 3 um wide to unrelated metal (met3.3d, met4.5b)
set margin 0.06   ;# safety over the rules, keeps grid snapping off the limits
set trk_w 0.40    ;# track and bus width: holds a 0.32 um via3 with >= 0.04 overlap (via3.5)
set trk_s 0.30    ;# met4.2 (tracks are narrow: no wide-metal rule between them)
set via 0.32      ;# via3 as Magic draws it (via3.1 + 2 * via3.4)
set bus_w 0.50

# Coordinates always carry "um": Magic may rescale its internal grid while cells load.
units microns
proc u {x} { return [format %.3fum $x] }
proc r2 {x} { return [expr {round($x * 100.0) / 100.0}] } ;# snap to 0.01 um
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc via3_at {x y} {   ;# via3 with met3/met4 pads centred at (x, y)
    global via trk_w
    set h [expr {$trk_w / 2.0}]
    rect metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set v [expr {$via / 2.0}]
    rect via3 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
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

# ---- the unit cell, once, from the kit's generator --------------------------------------------
load welkin_capunit_scratch -silent
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit0 w $unit_w l $unit_l
set gen [lindex [cellname list children welkin_capunit_scratch] 0]
cellname rename $gen welkin_capunit
load welkin_capunit
lassign [bbox_of metal3] m3l m3b m3r m3t
lassign [bbox_of mimcap] cml cmb cmr cmt
lassign [bbox_of metal4] m4l m4b m4r m4t
lassign [bbox_of via3] v3l v3b v3r v3t
set enc [expr {min($cmb - $m3b, $m3t - $cmt, $cml - $m3l)}]
# neighbouring plates: met3 of one unit >= capm11 from the capm of the next
set gap [r2 [expr {$capm11 - $enc + $margin}]]
set row_gap [r2 [expr {$gap - $row_gap_cut}]]
set py [r2 [expr {$m3t - $m3b + $row_gap}]]
# stub heights inside the unit: top plate stub above centre, bottom plate stub below
set ty [r2 [expr {max(0.5, 0.45 * $cmt)}]]
# first track's left edge past the left column's plate and via strip; top-stub landing (met3 pad)
# right edge capm11 clear of the right column's capm
set trk0 [r2 [expr {max($m3r, $m4r) + $m34_wide + $margin / 2}]]
set land_r [r2 [expr {$cml - $capm11 - $margin / 2}]]
set land_c [expr {$land_r - $trk_w / 2.0}]

proc chan_need {ntrk} {   ;# centre distance of two columns with ntrk tracks between them
    global gap m3l m3r trk0 trk_w trk_s land_r m34_wide
    set plain [expr {$m3r - $m3l + $gap}]
    if {$ntrk == 0} { return [r2 $plain] }
    set last_r [expr {$trk0 + $ntrk * ($trk_w + $trk_s) - $trk_s}]
    return [r2 [expr {max($plain, $last_r + $m34_wide + $trk_w - $land_r)}]]
}

proc build_array {name} {
    global cell caps ncols nrows grid py ty trk0 trk_w trk_s land_c land_r gap bus_w m34_wide margin
    global m3l m3b m3r m3t cml cmb cmr cmt m4l v3l capm11 enc
    set C $ncols($name); set R $nrows($name)
    # net per cell, ring included: ring and spare cells are "dummy"
    array set net {}
    for {set c -1} {$c <= $C} {incr c} {
        for {set r -1} {$r <= $R} {incr r} { set net($c,$r) dummy }
    }
    foreach g $grid($name) { lassign $g c r n; set net($c,$r) $n }
    # tracks per channel k (between column k-1 and k): bottoms of k-1, then tops of k
    for {set k 0} {$k <= $C} {incr k} {
        set bots {}; set tops {}
        for {set r 0} {$r < $R} {incr r} {
            set a $net([expr {$k - 1}],$r); set b $net($k,$r)
            if {$a ne "dummy" && "${a}_bot" ni $bots} { lappend bots ${a}_bot }
            if {$b ne "dummy" && "${b}_top" ni $tops} { lappend tops ${b}_top }
        }
        set trk($k) [concat [lsort $bots] [lsort $tops]]
    }
    set X(-1) 0.0
    for {set k 0} {$k <= $C} {incr k} {
        set X($k) [r2 [expr {$X([expr {$k - 1}]) + [chan_need [llength $trk($k)]]}]]
    }
    for {set r -1} {$r <= $R} {incr r} { set Y($r) [r2 [expr {($r + 1) * $py}]] }

    load $cell($name) -silent
    # units
    for {set c -1} {$c <= $C} {incr c} {
        for {set r -1} {$r <= $R} {incr r} {
            box [u [expr {$X($c) + $m3l}]] [u [expr {$Y($r) + $m3b}]] \
                       [u [expr {$X($c) + $m3l}]] [u [expr {$Y($r) + $m3b}]]
            getcell welkin_capunit
            identify u_$net($c,$r)_[expr {$c + 1}]_[expr {$r + 1}]
        }
    }
    # dummies: short top to bottom plate, merge met3 with neighbouring dummies
    for {set c -1} {$c <= $C} {incr c} {
        for {set r -1} {$r <= $R} {incr r} {
            if {$net($c,$r) ne "dummy"} continue
            rect metal4 [expr {$X($c) + $cmr - 0.6}] [expr {$Y($r) - 0.5}] \
                        [expr {$X($c) + $v3l}] [expr {$Y($r) + 0.5}]
            set c1 [expr {$c + 1}]; set r1 [expr {$r + 1}]
            set right [expr {$c < $C && $net($c1,$r) eq "dummy"}]
            set up [expr {$r < $R && $net($c,$r1) eq "dummy"}]
            if {$right} {
                rect metal3 [expr {$X($c) + $m3r - 0.1}] [expr {$Y($r) + $m3b}] \
                            [expr {$X($c1) + $m3l + 0.1}] [expr {$Y($r) + $m3t}]
            }
            if {$up} {
                rect metal3 [expr {$X($c) + $m3l}] [expr {$Y($r) + $m3t - 0.1}] \
                            [expr {$X($c) + $m3r}] [expr {$Y($r1) + $m3b + 0.1}]
            }
            if {$right && $up && $net($c1,$r1) eq "dummy"} {
                rect metal3 [expr {$X($c) + $m3r - 0.1}] [expr {$Y($r) + $m3t - 0.1}] \
                            [expr {$X($c1) + $m3l + 0.1}] [expr {$Y($r1) + $m3b + 0.1}]
            }
        }
    }
    # buses: top-plate nets above the ring, bottom-plate nets below; nearest first
    set xl [expr {$X(-1) + $m3l}]; set xr [expr {$X($C) + $m3r}]
    set tops {}; set bots {}
    foreach g $grid($name) {
        set n [lindex $g 2]
        if {$n ne "dummy" && "${n}_top" ni $tops} { lappend tops ${n}_top; lappend bots ${n}_bot }
    }
    set tops [lsort $tops]; set bots [lsort $bots]
    # bus edge capm11 clear of the ring's capm
    set b0 [expr {$capm11 - $enc + $margin}]
    set i 0
    foreach n $tops {
        set y1 [r2 [expr {$Y($R) + $m3t + $b0 + $i * ($bus_w + $m34_wide)}]]
        set busy($n) [expr {$y1 + $bus_w / 2.0}]
        rect metal3 $xl $y1 $xr [expr {$y1 + $bus_w}]
        incr i
    }
    set i 0
    foreach n $bots {
        set y2 [r2 [expr {$Y(-1) + $m3b - $b0 - $i * ($bus_w + $m34_wide)}]]
        set busy($n) [expr {$y2 - $bus_w / 2.0}]
        rect metal3 $xl [expr {$y2 - $bus_w}] $xr $y2
        incr i
    }
    # stubs and tracks
    for {set k 0} {$k <= $C} {incr k} {
        set i 0
        foreach t $trk($k) {
            set x [expr {$X([expr {$k - 1}]) + $trk0 + $i * ($trk_w + $trk_s)}]
            set xc [expr {$x + $trk_w / 2.0}]
            set ys {}
            for {set r 0} {$r < $R} {incr r} {
                if {[string match *_bot $t] && "$net([expr {$k - 1}],$r)_bot" eq $t} {
                    # bottom plate: met3 extension of the plate to the track
                    set y [expr {$Y($r) - $ty}]
                    rect metal3 [expr {$X([expr {$k - 1}]) + $m3r - 0.1}] [expr {$y - $trk_w / 2}] \
                                [expr {$xc + $trk_w / 2}] [expr {$y + $trk_w / 2}]
                    via3_at $xc $y
                    lappend ys $y
                }
                if {[string match *_top $t] && "$net($k,$r)_top" eq $t} {
                    # top plate: met4 stub out to a landing clear of capm, met3 back to the track
                    set y [expr {$Y($r) + $ty}]
                    set lc [expr {$X($k) + $land_c}]
                    rect metal4 [expr {$lc - $trk_w / 2}] [expr {$y - $trk_w / 2}] \
                                [expr {$X($k) + $m4l + 0.2}] [expr {$y + $trk_w / 2}]
                    via3_at $lc $y
                    rect metal3 [expr {$xc - $trk_w / 2}] [expr {$y - $trk_w / 2}] \
                                $lc [expr {$y + $trk_w / 2}]
                    via3_at $xc $y
                    lappend ys $y
                }
            }
            set yb $busy($t)
            set ya [expr {[string match *_top $t] ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
            rect metal4 $x [expr {min($ya, $yb) - $trk_w / 2}] [expr {$x + $trk_w}] \
                        [expr {max($ya, $yb) + $trk_w / 2}]
            via3_at $xc $yb
            incr i
        }
    }
    # ports: bus left ends, the dummy ring's lower-left corner
    set idx 1
    foreach n [concat $tops $bots] {
        set h [expr {$bus_w / 2.0}]
        box [u $xl] [u [expr {$busy($n) - $h}]] [u [expr {$xl + $bus_w}]] [u [expr {$busy($n) + $h}]]
        label $n c metal3
        port make $idx
        incr idx
    }
    # a met3 patch over the corner dummy's plate: a label needs paint of this cell
    rect metal3 $xl [expr {$Y(-1) + $m3b}] [expr {$xl + 1.0}] [expr {$Y(-1) + $m3b + 1.0}]
    label dummy c metal3
    port make $idx

    select top cell
    set b [box values]
    puts "BBOX $name [join [lmap v $b {format %.3f $v}] { }]"
    save $cell($name)
    if {$::write_gds} { gds write $cell($name).gds }
}

foreach a $arrays { build_array $a }
load welkin_capunit
save welkin_capunit
