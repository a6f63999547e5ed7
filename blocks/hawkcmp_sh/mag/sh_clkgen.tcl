# sh_clkgen: inverter chain and NAND2, drawn as columns (one nfet below, one pfet above, common gate
# x), like a standard-cell row: vss p-tap at the bottom, vdd n-tap on top, nfet gate pads up and
# pfet gate pads down (pfets mirrored), the two pads joined by a metal1 stripe; drains joined by
# one metal2 vertical per column; each stage's input is a short metal1 feed from the drain of the
# column on its left. Columns: i1 i2 d1..d8 nand(cd) nand(a) i8; the NAND's series node nm is a
# metal1 bridge between its two nfets, sb joins the pfet drains in metal2.
# Outputs leave upwards in metal2 to horizontal metal2 tracks above the cell (leftmost column on
# the top track, so nothing crosses), which end at the right edge as the cell's ports; the two gates
# fed from far away (clk at i1, a at the NAND) drop from their track in metal3.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL sh_clkgen
hk_load $CELL
set cols {{XMNi1 XMPi1} {XMNi2 XMPi2} {XMNd1 XMPd1} {XMNd2 XMPd2} {XMNd3 XMPd3} {XMNd4 XMPd4}
          {XMNd5 XMPd5} {XMNd6 XMPd6} {XMNd7 XMPd7} {XMNd8 XMPd8} {XMNA2 XMPA2} {XMNA1 XMPA1} {XMNi8 XMPi8}}
if {[llength $::HK_DEVS($CELL)] != 2*[llength $cols]} {error "sh_clkgen device list changed"}
set ports $::HK_PORTS($CELL)
# geometry and nets per device
foreach c $cols {
    foreach nm $c {
        lassign [hk_dev $CELL $nm] n model nets p
        if {[dict get $p nf] != 1 || ([dict exists $p m] && [dict get $p m] != 1)} {error "$nm: one finger expected"}
        set G($nm) [hk_mosgen $model [dict get $p w] [dict get $p l]]
        lassign $nets NET($nm,D) NET($nm,G) NET($nm,S)
    }
    lassign $c nn pn
    if {$NET($nn,G) ne $NET($pn,G)} {error "column $c: gates differ"}
}
proc rel {nm key i} { return [lindex [dict get $::G($nm) $key] $i] }
# x: gate centres, diffusions 0.7 apart
set x 0.0; set XG {}
foreach c $cols {
    set hw 0
    foreach nm $c { set hw [expr {max($hw, -[rel $nm diff 0], [rel $nm diff 2])}] }
    lappend XG [expr {$x + $hw}]
    set x [expr {$x + 2*$hw + 0.7}]
}
set xR [expr {$x - 0.7 + 0.6}]
# y plan: vss tap at 0, nfet diffusion bottoms at 1.2, feeds just above the highest nfet gate pad,
# pfet gate pads 0.5 above the feeds, vdd tap above the pfets
set yN0 1.2; set yNg -1e9
foreach c $cols { set nn [lindex $c 0]; set yNg [expr {max($yNg, $yN0 - [rel $nn diff 1] + [rel $nn G 3])}] }
set yin [expr {$yNg + 0.35}]
set yPg [expr {$yin + 0.5}]
set yPtop -1e9; set yPbot 1e9
foreach c $cols xg $XG {
    lassign $c nn pn
    set OX($nn) $xg; set OY($nn) [expr {$yN0 - [rel $nn diff 1]}]
    hk_place [dict get $G($nn) cell] $nn $xg $OY($nn)
    # pfet mirrored about y: its pad bottom (was top, y3) at yPg
    set OX($pn) $xg; set OY($pn) [expr {$yPg + [rel $pn G 3]}]
    box 0um 0um 0um 0um
    getcell [dict get $G($pn) cell] v child 0 0 parent [hk_g $xg]um [hk_g $OY($pn)]um
    identify $pn
    set yPtop [expr {max($yPtop, $OY($pn) - [rel $pn diff 1])}]
    set yPbot [expr {min($yPbot, $OY($pn) - [rel $pn diff 3])}]
}
# absolute boxes: nfets as placed, pfets mirrored
proc abox {nm key} {
    lassign [dict get $::G($nm) $key] a b c d
    if {[string match XMP* $nm]} { return [list [expr {$::OX($nm)+$a}] [expr {$::OY($nm)-$d}] [expr {$::OX($nm)+$c}] [expr {$::OY($nm)-$b}]] }
    return [list [expr {$::OX($nm)+$a}] [expr {$::OY($nm)+$b}] [expr {$::OX($nm)+$c}] [expr {$::OY($nm)+$d}]]
}
set yvdd [expr {$yPtop + 0.65}]
hk_tap_h p -0.6 $xR 0
hk_tap_h n -0.6 $xR $yvdd
hk_rect nwell -1.0 [expr {$yPbot - 0.5}] [expr {$xR + 0.4}] [expr {$yvdd + 0.5}]
# port tracks above the vdd tap: a net's track x start = its leftmost use; leftmost on top
set pitch 0.8
set i 0; set DV {}
foreach c $cols xg $XG {
    lassign $c nn pn
    lassign [abox $nn S] a b cc d
    # sources: vss down / vdd up; the NAND's upper nfet source (nm) bridges to its neighbour's drain
    if {$NET($nn,S) eq "vss"} { hk_rect m1 $a 0 $cc $b } else {
        set ln [lindex $cols $i-1 0]
        if {$NET($ln,D) ne $NET($nn,S)} {error "$nn: source $NET($nn,S) not on the left drain"}
        lassign [abox $ln D] la lb lc ld
        set ym [expr {($b+$d)/2.0}]
        hk_rect m1 $la [expr {$ym-0.15}] $cc [expr {$ym+0.15}]
    }
    lassign [abox $pn S] a b cc d
    hk_rect m1 $a $d $cc $yvdd
    # gate: metal1 stripe from the nfet pad to the pfet pad
    lassign [abox $nn G] a b cc d
    lassign [abox $pn G] pa pb pc pd
    hk_rect m1 [expr {$xg-0.15}] $b [expr {$xg+0.15}] $pd
    # drains: one metal2 vertical when both are on the same net
    lassign [abox $nn D] a b cc d; set xd [expr {($a+$cc)/2.0 + 0.1}]; set ynd [expr {($b+$d)/2.0}]
    lassign [abox $pn D] a b cc d; set ypd [expr {($b+$d)/2.0}]
    if {$NET($nn,D) eq $NET($pn,D)} {
        hk_via1 $xd $ynd; hk_via1 $xd $ypd
        hk_rect m2 [expr {$xd-0.1}] $ynd [expr {$xd+0.1}] $ypd
        lappend DV [list $NET($nn,D) $xd $ypd]
        set XD($NET($nn,D)) $xd
    }
    set XDP($i) [list $xd $ypd]
    incr i
}
# pfet drains on sb: the NAND's first pfet joins the second's drain in metal2
set i 0
foreach c $cols {
    lassign $c nn pn
    if {$NET($nn,D) ne $NET($pn,D)} {
        set rn [lindex $cols $i+1 1]
        if {$NET($rn,D) ne $NET($pn,D)} {error "$pn: drain $NET($pn,D) not shared with its right neighbour"}
        lassign $XDP($i) xd ypd; lassign $XDP([expr {$i+1}]) xd2 ypd2
        hk_via1 $xd $ypd
        hk_rect m2 [expr {$xd-0.1}] [expr {$ypd-0.1}] $xd2 [expr {$ypd+0.1}]
    }
    incr i
}
# inputs: a feed from the left column's drain, or a drop from the net's track
set i 0; set DROPS {}
foreach c $cols xg $XG {
    lassign $c nn pn
    set gnet $NET($nn,G)
    if {$i > 0 && [info exists XD($gnet)] && abs($XD($gnet) - [lindex $XDP([expr {$i-1}]) 0]) < 1e-6} {
        set xf [expr {$XD($gnet) + 0.2}]
        hk_via1 $xf $yin
        hk_rect m1 [expr {$xf-0.2}] [expr {$yin-0.15}] $xg [expr {$yin+0.15}]
    } else {
        if {$gnet ni $ports} {error "$nn: gate $gnet has no driver on the left and is no port"}
        set xf [expr {$xg - 0.6}]
        hk_via1 $xf $yin; hk_via2 $xf $yin
        hk_rect m1 [expr {$xf-0.2}] [expr {$yin-0.15}] $xg [expr {$yin+0.15}]
        lappend DROPS [list $gnet $xf]
    }
    incr i
}
# tracks: ports ordered by leftmost use (drain vertical or drop)
set use [dict create]
foreach v $DV { lassign $v n x y; if {$n in $ports && (![dict exists $use $n] || $x < [dict get $use $n])} {dict set use $n $x} }
foreach v $DROPS { lassign $v n x; if {![dict exists $use $n] || $x < [dict get $use $n]} {dict set use $n $x} }
set order [lsort -real -stride 2 -index 1 $use]
set nt [expr {[llength $order]/2}]
set xb [expr {$xR + 1.6}]
set y0 [expr {$yvdd + 0.5 + 0.6}]
set k 0; set bynet [dict create]
foreach {n x} $order {
    set yt [expr {$y0 + ($nt-1-$k)*$pitch}]
    dict set bynet $n $yt
    hk_rect m2 [expr {$x-0.3}] [expr {$yt-0.1}] $xb [expr {$yt+0.1}]
    foreach v $DV { lassign $v vn vx vy; if {$vn eq $n} { hk_rect m2 [expr {$vx-0.1}] $vy [expr {$vx+0.1}] [expr {$yt+0.1}] } }
    foreach v $DROPS {
        lassign $v vn vx
        if {$vn eq $n} { hk_via2 $vx $yt; hk_rect m3 [expr {$vx-0.15}] $yin [expr {$vx+0.15}] $yt }
    }
    incr k
}
# supplies: via1 beyond the tap strips' right ends (clear of the last drain vertical) to metal2 stubs
foreach {n y} [list vss 0 vdd $yvdd] {
    hk_rect m1 [expr {$xR-0.5}] [expr {$y-0.2}] [expr {$xR+0.9}] [expr {$y+0.2}]
    hk_via1 [expr {$xR+0.7}] $y
    hk_rect m2 [expr {$xR+0.5}] [expr {$y-0.2}] $xb [expr {$y+0.2}]
    dict set bynet $n $y
}
foreach p $ports { if {![dict exists $bynet $p]} {error "port $p has no track"} }
hk_ports $CELL $ports $bynet -0.6 $xb
hk_finish $CELL
puts "sh_clkgen: bbox [hk_cellbbox]"
quit -noprompt
