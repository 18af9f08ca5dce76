# Shared Magic helper: a one-row transistor cell from a flat device list, with two routing channels.
# Sourced by layout/welkin_tgate.tcl and layout/welkin_clkgen.tcl after the param file (written by
# welkin.layout.cells) has set:
#   cell     cell name;  pins  subckt pin names in order (become ports 1..n)
#   devices  {{name nfet|pfet w l d g s} ...} in placement order
# Bulk is avss for nfets and avdd for pfets (true of every cell this serves).
#
# Structure (um, device centres on y = 0):
# - each device is the kit's generator (magic::gencell ..., guard ring, li-only ring: full_metal 0,
#   gate contact on top only), so every device has its own substrate / n-well tap;
# - gates leave upwards on met1 to the TOP channel, source/drain and the ring tap (mcon on the
#   ring's left li strip) leave downwards to the BOTTOM channel; each terminal owns one x column;
# - channels: horizontal met2 tracks (left-edge packing: nets with disjoint spans share a track),
#   via1 where a column meets its net's track;
# - a net with terminals in both channels gets a met1 feed-through column in the gap after the
#   first device that uses it;
# - one n-well painted over each run of adjacent pfets (merges the generators' wells);
# - ports: labels on the net's track (met2).

units microns
proc u {x} { return [format %.3fum $x] }
proc r2 {x} { return [expr {round($x * 100.0) / 100.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

set stub_w 0.26    ;# met1 column: holds a 0.26 via1 (via1 + 0.055 enclosure)
set via1_w 0.26
set trk_w 0.30     ;# met2 track
set trk_p 0.56     ;# track pitch (met2.2 0.14 with margin)
set ft_p 0.60      ;# feed-through column pitch
set ch_gap 0.45    ;# device row to first track
if {![info exists type_gap]} { set type_gap 1.2 } ;# nfet well box to pfet well box

# rects of a saved .mag per layer, in um (magscale 1 2: 1 unit = 5 nm)
proc mag_rects {file} {
    set f [open $file]; set txt [read $f]; close $f
    set layer ""; set out [dict create]; set fb {}
    foreach line [split $txt "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                                         [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set fb [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    dict set out FIXED $fb
    return $out
}
proc bb {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# generate one device type once; returns a dict of its local geometry
proc devtype {type w l} {
    global DT
    set key "$type $w $l"
    if {[info exists DT($key)]} { return $DT($key) }
    load welkin_rr_scratch -silent
    box 0um 0um 0um 0um
    set before [cellname list children welkin_rr_scratch]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 d[array size DT] w $w l $l nf 1 \
        guard 1 topc 1 botc 0 full_metal 0
    set new ""
    foreach c [cellname list children welkin_rr_scratch] { if {$c ni $before} { set new $c } }
    load $new
    save $new
    set R [mag_rects $new.mag]
    set ch [bb [dict get $R [expr {$type eq "nfet" ? "nmos" : "pmos"}]]]
    lassign $ch cx1 cy1 cx2 cy2
    set g {}; set s {}; set d {}
    foreach r [dict get $R metal1] {
        lassign $r a b c e
        if {$b >= $cy2} { lappend g $r } elseif {($a + $c) < 0} { lappend s $r } else { lappend d $r }
    }
    set ring {}
    # the ring's left contact strip (tap contacts carry the li)
    foreach r [dict get $R [expr {$type eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]] {
        lassign $r a b c e
        if {$b < 0 && $e > 0 && (($ring eq "") || $a < [lindex $ring 0])} { set ring $r }
    }
    set all {}
    dict for {k v} $R { if {$k ni {checkpaint FIXED}} { lappend all {*}$v } }
    set DT($key) [dict create cell $new fixed [dict get $R FIXED] bbox [bb $all] \
        g [bb $g] s [bb $s] d [bb $d] ring $ring]
    return $DT($key)
}

proc build_row {} {
    global cell pins devices stub_w via1_w trk_w trk_p ft_p ch_gap
    # which nets appear in which channel
    array set inT {}; array set inB {}
    foreach dv $devices {
        lassign $dv name type w l dn gn sn
        set inT($gn) 1; set inB($dn) 1; set inB($sn) 1
        set inB([expr {$type eq "nfet" ? "avss" : "avdd"}]) 1
    }
    foreach p $pins { if {![info exists inT($p)] && ![info exists inB($p)]} { error "GENERATOR_ERROR pin $p unused" } }
    # feed-throughs: gap after the first device using the net
    set seen {}; array set ftafter {}
    set i 0
    foreach dv $devices {
        lassign $dv name type w l dn gn sn
        set bn [expr {$type eq "nfet" ? "avss" : "avdd"}]
        foreach n [list $gn $dn $sn $bn] {
            if {$n in $seen} continue
            lappend seen $n
            if {[info exists inT($n)] && [info exists inB($n)]} { lappend ftafter($i) $n }
        }
        incr i
    }
    # device types first: generating one loads it as the edit cell
    foreach dv $devices { devtype [lindex $dv 1] [lindex $dv 2] [lindex $dv 3] }
    # place
    load $cell -silent
    set x 0.0; set prev ""; set i 0
    set cols {}   ;# {x net chan ystart}
    set ymax -1e9; set ymin 1e9; set runs {}; set pyb {}
    foreach dv $devices {
        lassign $dv name type w l dn gn sn
        set T [devtype $type $w $l]
        lassign [dict get $T bbox] bx1 by1 bx2 by2
        lassign [dict get $T fixed] fx1 fy1
        if {$prev ne "" && $prev ne $type} { set x [expr {$x + $::type_gap}] }
        set ox [r2 [expr {$x - $bx1}]]
        box [u [expr {$ox + $fx1}]] [u $fy1] [u [expr {$ox + $fx1}]] [u $fy1]
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 \
            guard 1 topc 1 botc 0 full_metal 0
        set ymax [expr {max($ymax, $by2)}]; set ymin [expr {min($ymin, $by1)}]
        if {$type eq "pfet"} {   ;# runs of adjacent pfets: one n-well each
            if {$prev ne "pfet"} { lappend runs [expr {$ox + $bx1}] 0 }
            lset runs end [expr {$ox + $bx2}]
            lappend pyb $by1 $by2
        }
        # terminals
        lassign [dict get $T g] a b c e
        lappend cols [list [expr {$ox + ($a + $c) / 2}] $gn T $b]
        lassign [dict get $T s] a b c e
        lappend cols [list [expr {$ox + ($a + $c) / 2}] $sn B $e]
        lassign [dict get $T d] a b c e
        lappend cols [list [expr {$ox + ($a + $c) / 2}] $dn B $e]
        # ring tap: mcon on the left li strip, met1 pad around it
        lassign [dict get $T ring] a b c e
        set rx [expr {$ox + ($a + $c) / 2}]; set ry [expr {$b + 0.2}]
        rect viali [expr {$rx - 0.085}] [expr {$ry - 0.085}] [expr {$rx + 0.085}] [expr {$ry + 0.085}]
        rect metal1 [expr {$rx - $stub_w / 2}] [expr {$ry - 0.15}] [expr {$rx + $stub_w / 2}] [expr {$ry + 0.15}]
        lappend cols [list $rx [expr {$type eq "nfet" ? "avss" : "avdd"}] B [expr {$ry + 0.15}]]
        set x [expr {$ox + $bx2}]
        # feed-throughs after this device
        if {[info exists ftafter($i)]} {
            set k 0
            foreach n $ftafter($i) {
                lappend cols [list [expr {$x + $ft_p * ($k + 1)}] $n F 0]
                incr k
            }
            set x [expr {$x + 0.3 + $ft_p * $k}]
        }
        set prev $type; incr i
    }
    foreach {a b} $runs {
        rect nwell $a [tcl::mathfunc::min {*}$pyb] $b [tcl::mathfunc::max {*}$pyb]
    }
    # tracks: per channel, left-edge packing of net spans
    set yt0 [expr {$ymax + $ch_gap + $trk_w / 2}]
    set yb0 [expr {$ymin - $ch_gap - $trk_w / 2}]
    foreach ch {T B} {
        array unset span
        foreach c $cols {
            lassign $c cx n k
            if {$k ne $ch && $k ne "F"} continue
            if {$k eq "F" && !([info exists inT($n)] && [info exists inB($n)])} continue
            if {![info exists span($n)]} { set span($n) [list $cx $cx] }
            lassign $span($n) a b
            set span($n) [list [expr {min($a, $cx)}] [expr {max($b, $cx)}]]
        }
        set order [lsort -real -index 1 [lmap n [array names span] {list $n [lindex $span($n) 0]}]]
        set ends {}
        foreach o $order {
            set n [lindex $o 0]
            lassign $span($n) a b
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + 0.8 > $a} { incr t }
            if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
            set y [expr {$ch eq "T" ? $yt0 + $t * $trk_p : $yb0 - $t * $trk_p}]
            set trk($ch,$n) $y
            rect metal2 [expr {$a - 0.25}] [expr {$y - $trk_w / 2}] [expr {$b + 0.25}] [expr {$y + $trk_w / 2}]
            set tx($ch,$n) [list [expr {$a - 0.25}] [expr {$b + 0.25}]]
        }
    }
    # columns: met1 stub from the pad to the track, via1 on the track
    set h [expr {$stub_w / 2}]; set v [expr {$via1_w / 2}]
    foreach c $cols {
        lassign $c cx n k y0
        set ends {}
        if {$k eq "T"} { set ends [list [list $y0 $trk(T,$n)]] }
        if {$k eq "B"} { set ends [list [list $y0 $trk(B,$n)]] }
        if {$k eq "F"} { set ends [list [list $trk(B,$n) $trk(T,$n)]]; set y0 $trk(B,$n) }
        foreach e $ends {
            lassign $e ya yb
            set lo [expr {min($ya, $yb) - ($ya > $yb || $k eq "F" ? $v + 0.04 : 0)}]
            set hi [expr {max($ya, $yb) + ($yb > $ya ? $v + 0.04 : 0)}]
            rect metal1 [expr {$cx - $h}] $lo [expr {$cx + $h}] $hi
        }
        foreach tk [expr {$k eq "F" ? {T B} : $k}] {
            set ty $trk($tk,$n)
            rect via1 [expr {$cx - $v}] [expr {$ty - $v}] [expr {$cx + $v}] [expr {$ty + $v}]
        }
    }
    # ports on the tracks (top channel preferred for gate-only nets)
    set idx 1
    foreach p $pins {
        set ch [expr {[info exists trk(B,$p)] ? "B" : "T"}]
        set y $trk($ch,$p); lassign $tx($ch,$p) a b
        box [u $a] [u [expr {$y - $trk_w / 2}]] [u [expr {$a + 0.3}]] [u [expr {$y + $trk_w / 2}]]
        label $p c metal2
        port make $idx
        incr idx
    }
    select top cell
    set b [box values]
    puts "BBOX $cell [join [lmap q $b {format %.3f $q}] { }]"
    save $cell
    if {$::write_gds} { gds write $cell.gds }
}
