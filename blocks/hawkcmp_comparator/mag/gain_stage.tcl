# gain_stage: four inverter-like columns, PMOS above NMOS, drains joined by one short metal2 each.
# The row-and-track style of the other cells put 7 fF of wiring on n1 (3 tracks, a tall joiner);
# n1 sat on the critical path (extracted delay -7 ns with it removed), so this cell is drawn by hand:
#   c1 MP18/MN19   drain n1, P gate in,  N gate r (poly to c2)
#   c2 MP18R/MN19R drain r,  P gate ref (poly to c3), N gate r (diode: drain to gate in metal1)
#   c3 MP21/MN20   drain n2, P gate ref, N gate n1 (one metal1 track from c1)
#   c4 MP22/MN23   drain out, both gates n2 (one poly stripe; metal1 track from c3)
# vss p-tap below the NMOS row, vdd n-tap between the rows (PMOS sources down to it, gates up).
# Sizes come from the netlist; the column pitch leaves room for the widest device.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL gain_stage
hk_load $CELL
set cols {{XMP18 XMN19} {XMP18R XMN19R} {XMP21 XMN20} {XMP22 XMN23}}
if {[llength $::HK_DEVS($CELL)] != 8} {error "gain_stage device list changed"}
# device geometry (hk_mosgen dicts) per column
set pitch 0
foreach c $cols {
    foreach nm $c {
        lassign [hk_dev $CELL $nm] n model nets p
        if {[dict get $p nf] != 1 || ([dict exists $p m] && [dict get $p m] != 1)} {error "$nm: one finger expected"}
        set G($nm) [hk_mosgen $model [dict get $p w] [dict get $p l]]
        set NETS($nm) $nets
        lassign [dict get $G($nm) diff] a b cc d
        set pitch [expr {max($pitch, $cc-$a + 1.2)}]
    }
}
set pitch [expr {max($pitch, 2.2)}]
# vertical plan (um): the tracks between the rows start above the tallest NMOS gate pad
set yN0 1.2; set padtop 0
foreach c $cols {
    set g $G([lindex $c 1])
    set padtop [expr {max($padtop, $yN0 - [lindex [dict get $g diff] 1] + [lindex [dict get $g G] 3])}]
}
set yn1 [expr {$padtop + 0.56}]; set yn2 [expr {$yn1 + 0.6}]; set yvdd [expr {$yn2 + 0.7}]; set yP0 [expr {$yvdd + 0.6}]
set OX {}
for {set i 0} {$i < 4} {incr i} { lappend OX [expr {1.0 + $i*$pitch}] }
# place: diffusion bottoms aligned at yN0 / yP0
foreach c $cols ox $OX {
    lassign $c pn nn
    foreach nm [list $pn $nn] y0 [list $yP0 $yN0] {
        set g $G($nm)
        set oy [expr {$y0 - [lindex [dict get $g diff] 1]}]
        hk_place [dict get $g cell] $nm $ox $oy
        set OY($nm) $oy
    }
}
proc rel {nm key idx} { return [lindex [dict get $::G($nm) $key] $idx] }
proc ax {nm key i} { return [expr {$::OXd($nm) + [rel $nm $key $i]}] }
proc ay {nm key i} { return [expr {$::OY($nm) + [rel $nm $key $i]}] }
foreach c $cols ox $OX { foreach nm $c { set OXd($nm) $ox } }
# the tap strips and the cell edge reach past the outer columns' diffusion (long devices are wider than the
# 1 um the column origin leaves)
set dl 0; set dr 0
foreach c $cols { foreach nm $c { set dl [expr {min($dl, [rel $nm diff 0])}]; set dr [expr {max($dr, [rel $nm diff 2])}] } }
set xL [expr {min([lindex $OX 0] - 1.0, [lindex $OX 0] + $dl - 0.4)}]
set xR [expr {max([lindex $OX 3] + 1.0, [lindex $OX 3] + $dr + 0.4)}]
set xb [expr {$xR + 1.6}]
# vss tap strip at y 0, vdd tap strip between the rows (diffusion stops short of c4's poly stripe)
hk_tap_h p $xL $xR 0
set xvt [expr {[lindex $OX 3] - 0.45}]
hk_tap_h n $xL $xvt $yvdd
hk_rect m1 [expr {$xvt-0.2}] [expr {$yvdd-0.2}] [expr {$xb-1.0}] [expr {$yvdd+0.2}]
# sources: NMOS down to vss, PMOS down to the vdd strip
foreach c $cols {
    lassign $c pn nn
    hk_rect m1 [ax $nn S 0] 0 [ax $nn S 2] [ay $nn S 1]
    hk_rect m1 [ax $pn S 0] $yvdd [ax $pn S 2] [ay $pn S 1]
}
# drains: via1 on each strip, one metal2 vertical per column
set DX {}
foreach c $cols {
    lassign $c pn nn
    # via pads sit 0.1 outward of the drain strip: clear of the source strip at L = 0.15
    set xd [expr {([ax $nn D 0] + [ax $nn D 2])/2.0 + 0.1}]
    set xdp [expr {([ax $pn D 0] + [ax $pn D 2])/2.0 + 0.1}]
    if {abs($xd-$xdp) > 0.3} {error "column $c: drains not aligned ($xd, $xdp)"}
    set yn [expr {([ay $nn D 1] + [ay $nn D 3])/2.0}]
    set yp [expr {([ay $pn D 1] + [ay $pn D 3])/2.0}]
    hk_via1 $xd $yn; hk_via1 $xdp $yp
    hk_rect m2 [expr {$xd-0.1}] $yn [expr {$xd+0.1}] $yp
    hk_rect m2 [expr {min($xd,$xdp)-0.1}] [expr {$yp-0.1}] [expr {max($xd,$xdp)+0.1}] [expr {$yp+0.1}]
    lappend DX $xd
}
lassign $cols c1 c2 c3 c4
lassign $c1 p1 n1d; lassign $c2 p2 n2d; lassign $c3 p3 n3d; lassign $c4 p4 n4d
# gate head as a poly box (contact pad centre) and its metal1 pad
proc ghead {nm} {
    lassign [dict get $::G($nm) G] a b c d
    return [list [expr {$::OXd($nm)+$a}] [expr {$::OY($nm)+$b}] [expr {$::OXd($nm)+$c}] [expr {$::OY($nm)+$d}]]
}
# r: N gates of c1 and c2 joined in poly over their heads; c2's drain to its own gate in metal1
lassign [ghead $n1d] a1 b1 c1x d1
lassign [ghead $n2d] a2 b2 c2x d2
hk_rect poly $a1 [expr {$b1-0.03}] $c2x [expr {$d1+0.03}]
hk_rect m1 $a2 $b2 [ax $n2d D 2] $d2
hk_rect m1 [ax $n2d D 0] [ay $n2d D 3] [ax $n2d D 2] $d2
# n1: c1 drain (metal2) -> via1 -> metal1 track at yn1 -> down to c3's N gate pad
lassign [ghead $n3d] a3 b3 c3x d3
set xg3 [expr {($a3+$c3x)/2.0}]
hk_via1 [lindex $DX 0] $yn1
hk_rect m1 [expr {[lindex $DX 0]-0.2}] [expr {$yn1-0.15}] [expr {$xg3+0.15}] [expr {$yn1+0.15}]
hk_rect m1 [expr {$xg3-0.15}] $b3 [expr {$xg3+0.15}] [expr {$yn1+0.15}]
# n2: c3 drain -> via1 -> metal1 track at yn2 -> down to c4's N gate pad; c4's P gate by a poly stripe
lassign [ghead $n4d] a4 b4 c4x d4
set xg4 [expr {($a4+$c4x)/2.0}]
hk_via1 [lindex $DX 2] $yn2
hk_rect m1 [expr {[lindex $DX 2]-0.2}] [expr {$yn2-0.15}] [expr {$xg4+0.15}] [expr {$yn2+0.15}]
hk_rect m1 [expr {$xg4-0.15}] $b4 [expr {$xg4+0.15}] [expr {$yn2+0.15}]
set lp4 [expr {([ax $p4 gate 2] - [ax $p4 gate 0])/2.0}]
hk_rect poly [expr {$xg4-$lp4}] [expr {$d4-0.05}] [expr {$xg4+$lp4}] [expr {[ay $p4 gate 1]+0.01}]
# c4's P gate pad connects only through poly: give its metal1 the minimum area
lassign [ghead $p4] qa qb qc qd
hk_rect m1 [expr {($qa+$qc)/2.0-0.15}] $qb [expr {($qa+$qc)/2.0+0.15}] [expr {$qb+0.3}]
# ref: P gates of c2 and c3 joined in poly; via1 on c2's pad to the ref metal2 track
lassign [ghead $p2] pa2 pb2 pc2 pd2
lassign [ghead $p3] pa3 pb3 pc3 pd3
hk_rect poly $pa2 [expr {$pb2-0.03}] $pc3 [expr {$pd2+0.03}]
# (c3's head sits lower when MP18R is the longer device: a poly stub over it joins the two heights)
hk_rect poly $pa3 [expr {min($pb2,$pb3)-0.03}] $pc3 [expr {max($pd2,$pd3)+0.03}]
set yref [expr {($pb2+$pd2)/2.0}]
set xg2 [expr {($pa2+$pc2)/2.0}]
hk_via1 $xg2 $yref
# in: c1's P gate pad up in metal1 to the in metal2 track
lassign [ghead $p1] pa1 pb1 pc1 pd1
set xg1 [expr {($pa1+$pc1)/2.0}]
set yin [expr {$pd2 + 0.8}]
hk_rect m1 [expr {$xg1-0.15}] $pb1 [expr {$xg1+0.15}] [expr {$yin+0.2}]
hk_via1 $xg1 $yin
# port tracks in metal2 to the right edge (the top cell connects there)
set TW [expr {$::HK_TW/2.0}]
hk_rect m2 [expr {$xg1-0.2}] [expr {$yin-$TW}] $xb [expr {$yin+$TW}]
hk_rect m2 [expr {$xg2-0.2}] [expr {$yref-$TW}] $xb [expr {$yref+$TW}]
set yout $yn1
hk_rect m2 [lindex $DX 3] [expr {$yout-$TW}] $xb [expr {$yout+$TW}]
hk_rect m2 [expr {$xL-0.3}] -0.2 $xb 0.2
for {set x [expr {$xL+0.3}]} {$x < $xR-0.3} {set x [expr {$x+1.0}]} { hk_rect via1 [expr {$x-0.13}] -0.13 [expr {$x+0.13}] 0.13 }
set xv [expr {$xb-1.4}]
hk_rect m2 $xv [expr {$yvdd-0.2}] $xb [expr {$yvdd+0.2}]
hk_via1 [expr {$xv+0.2}] $yvdd
# n-well over the PMOS row and the vdd strip
set ytop -1e9
foreach nm [list $p1 $p2 $p3 $p4] { set ytop [expr {max($ytop, [ay $nm nwell 3])}] }
hk_rect nwell [expr {$xL-0.5}] [expr {$yvdd-0.5}] [expr {$xR+0.2}] [expr {max($ytop, $yin-0.3)}]
# internal net names for the extracted netlist (xg.n1, xg.n2, xg.r)
foreach {n x y} [list n1 $xg3 $yn1 n2 $xg4 $yn2 r [expr {($a2+$c2x)/2.0}] [expr {($b2+$d2)/2.0}]] {
    box [hk_g [expr {$x-0.1}]]um [hk_g [expr {$y-0.1}]]um [hk_g [expr {$x+0.1}]]um [hk_g [expr {$y+0.1}]]um
    label $n FreeSans 0.1 0 0 0 c metal1
}
set bynet [dict create vdd $yvdd vss 0.0 in $yin ref $yref out $yout]
hk_ports $CELL $::HK_PORTS($CELL) $bynet $xL $xb
hk_finish $CELL
puts "gain_stage: bbox [hk_cellbbox]"
quit -noprompt
