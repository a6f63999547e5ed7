# sh_clkgen: inverter chain of starved delay stages and NAND2, drawn as columns, like a standard-cell
# row: vss p-tap at the bottom, vdd n-tap on top, nfet gate pads up and pfet gate pads down (pfets
# mirrored), the two pads of a column joined by a metal1 stripe (common gate x); drains joined by one
# metal2 vertical per column; each column's input is a short metal1 feed from the drain vertical of
# the column on its left. Columns: i1 i2 d1..d8 nand(a) nand(cd) i8.
# A starved stage dk is one column of four devices: its switching pair MNdk/MPdk as above, with the
# current limiters (L = 2) stacked outside them, turned 90 degrees so that the long gate runs up the
# column: MNsk under MNdk (source bar down onto the vss tap, drain bar up into MNdk's source strip:
# node nnk), MPsk over MPdk (likewise onto the vdd tap, node npk). Their gate pads sit on the column's
# left, each tied across the column in metal2: MNsk's (vdd) up to the vdd tap, MPsk's (vss) down to the
# vss tap, two verticals side by side.
# The NAND's series node nm is a metal1 bridge between its two nfets (a, the lower one, on the left),
# sb joins the pfet drains in metal2.
# MOS load capacitors MC_<node> (nfets with drain/source on vss): a row of mirrored nfets under the vss
# tap (gate pads down, both diffusions straight up to the tap), each centred under its node's drain
# vertical, which carries on down over the tap to the cap's gate pad; MC_nn1 sits left of MC_ad1, on a
# metal2 drop from d1's nn1 bar with a jog under the tap. MC_np1 (pfet on vdd) sits above the vdd tap on
# a metal2 rise from d1's np1 bar, in an extension of the n-well.
# Outputs leave upwards in metal2 to horizontal metal2 tracks above the cell (leftmost use on the top
# track, so nothing crosses), which end at the right edge as the cell's ports; the gates fed from far
# away (clk at i1; a and cd at the NAND, internal tracks) drop from their track in metal3.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL sh_clkgen
hk_load $CELL
set cols {{XMNi1 XMPi1} {XMNi2 XMPi2}}
for {set k 1} {$k <= 8} {incr k} { lappend cols [list XMNd$k XMPd$k XMNs$k XMPs$k] }
lappend cols {XMNA2 XMPA1} {XMNA1 XMPA2} {XMNi8 XMPi8}
set caps {}
foreach d $::HK_DEVS($CELL) { if {[string match -nocase XMC_* [lindex $d 0]]} { lappend caps [lindex $d 0] } }
set ndev 0; foreach c $cols { incr ndev [llength $c] }
if {[llength $::HK_DEVS($CELL)] != $ndev + [llength $caps]} {error "sh_clkgen device list changed"}
set ports $::HK_PORTS($CELL)
set ncol [llength $cols]
# geometry and nets per device; a column's first two devices are its common-gate pair, a stage column
# has its two limiters after them (nfet gate vdd, source vss; pfet gate vss, source vdd)
set i 0
foreach c $cols {
    foreach nm $c {
        lassign [hk_dev $CELL $nm] n model nets p
        if {[dict get $p nf] != 1 || ([dict exists $p m] && [dict get $p m] != 1)} {error "$nm: one finger expected"}
        set G($nm) [hk_mosgen $model [dict get $p w] [dict get $p l]]
        lassign $nets NET($nm,D) NET($nm,G) NET($nm,S)
    }
    lassign $c nn pn ns ps
    if {$NET($nn,G) ne $NET($pn,G)} {error "column $c: gates differ"}
    set VERT($i) [expr {$NET($nn,D) eq $NET($pn,D) ? $NET($nn,D) : ""}]
    if {[llength $c] == 4} {
        if {$NET($ns,G) ne "vdd" || $NET($ns,S) ne "vss" || $NET($ns,D) ne $NET($nn,S) ||
            $NET($ps,G) ne "vss" || $NET($ps,S) ne "vdd" || $NET($ps,D) ne $NET($pn,S)} {
            error "stage column $c: limiters not between the pair's sources and the rails" }
        if {$VERT($i) eq ""} {error "stage column $c: drains on two nets"}
    }
    incr i
}
proc rel {nm key i} { return [lindex [dict get $::G($nm) $key] $i] }
proc scen {nm key} { return [expr {([rel $nm $key 0] + [rel $nm $key 2])/2.0}] }
# common-gate pairs: sources on the rail or bridged to the left column's drain; drains on a vertical,
# bridged to the right column's source, or (pfet) joined to its right neighbour's vertical
for {set i 0} {$i < $ncol} {incr i} {
    set c [lindex $cols $i]
    if {[llength $c] == 4} continue
    foreach d [lrange $c 0 1] rail {vss vdd} k {0 1} {
        if {$NET($d,S) ne $rail && ($i == 0 || [llength [lindex $cols $i-1]] == 4 || $NET([lindex $cols $i-1 $k],D) ne $NET($d,S))} {
            error "$d: source $NET($d,S) neither $rail nor the left column's drain" }
        if {$VERT($i) eq "" && $i+1 < $ncol} {
            set r [lindex $cols $i+1 $k]
            if {$NET($r,S) ne $NET($d,D) && !($k == 1 && $NET($r,D) eq $NET($d,D) && $VERT([expr {$i+1}]) eq $NET($d,D))} {
                error "$d: drain $NET($d,D) not reachable from the right column" }
        }
    }
}
# inputs: fed from the drain vertical of the column on the left, else dropped from a track
set TRK {}
for {set i 0} {$i < $ncol} {incr i} {
    set gnet $NET([lindex $cols $i 0],G)
    set FEED($i) [expr {$i > 0 && $VERT([expr {$i-1}]) eq $gnet ? $i-1 : -1}]
    if {$FEED($i) < 0 && $gnet ni $TRK} { lappend TRK $gnet }
}
for {set i 0} {$i < $ncol} {incr i} { if {$VERT($i) ne ""} { set VCOL($VERT($i)) $i } }
foreach n $ports { if {$n ni {vdd vss} && ![info exists VCOL($n)] && $n ni $TRK} {error "port $n: no vertical and no drop"} }

# ---- stage column geometry, relative to the pair's gate x (xs) and the limiters' diffusion edges ------
# MNs turned 270 (x' = -y, y' = x): source bar at the bottom, drain bar at the top, gate pad on the left;
# MPs turned 90h (x' = -y, y' = -x): source bar at the top, drain bar at the bottom, pad on the left.
# Each is shifted so that its drain bar covers the pair's source strip (metal1 straight between them).
set sc [lindex $cols 2]
lassign $sc nn pn ns ps
foreach d [lrange $sc 0 3] { foreach c2 [lrange $cols 2 9] { set d2 [lindex $c2 [lsearch $sc $d]]
    if {[dict get $G($d2) cell] ne [dict get $G($d) cell]} {error "stage columns differ in size ($d2)"} } }
lassign [dict get $G($nn) S] sx1 sy1 sx2 sy2
lassign [dict get $G($ns) D] a b c d
set SDXN [expr {$sx1 + $d - 0.02}]                        ;# MNs origin x: its drain bar x' = [-d,-b] + SDXN
lassign [dict get $G($ns) G] gx1 gy1 gx2 gy2
set XTN [expr {$SDXN - ($gy1+$gy2)/2.0}]                 ;# MNs tie (vdd) vertical
lassign [dict get $G($ps) G] pgx1 pgy1 pgx2 pgy2
set XTP [expr {$XTN - 0.48}]                               ;# MPs tie (vss) vertical, clear of MNs's
set SDXP [expr {$XTP + ($pgy1+$pgy2)/2.0}]                 ;# MPs origin x
lassign [dict get $G($ps) D] a b c d
if {$SDXP - $d > $sx1 + 1e-6 || $SDXP - $b < $sx2 - 1e-6} {error "MPs drain bar does not cover MPd's source strip"}
lassign [dict get $G($nn) S] a b c d
set XNODE [expr {($a+$c)/2.0 + 0.075}]                    ;# via1 on the limiters' drain bars (nnk, npk)
set SL [expr {max($pgy2 - $SDXP, 0.2 - $XTP)}]             ;# left extent (MPs pad, tie via pads)
set GAPS 0.4                                               ;# limiter diffusion to the pair's diffusion

# ---- caps: {name net row(b|t) column offset-from-gate-x geometry how} ------------------------------------
set CAPS {}
foreach cn $caps {
    lassign [hk_dev $CELL $cn] n model nets p
    lassign $nets d g s b
    set rail [expr {[string match *pfet* $model] ? "vdd" : "vss"}]
    if {$d ne $rail || $s ne $rail || $b ne $rail} {error "$cn: drain/source/body not all on $rail"}
    set cg [hk_mosgen $model [dict get $p w] [dict get $p l]]
    if {$rail eq "vss" && [info exists VCOL($g)]} {
        set ci $VCOL($g)
        lappend CAPS [list $cn $g b $ci [expr {[scen [lindex $cols $ci 0] D] + 0.1}] $cg vert]
        continue
    }
    # a limiter's drain node (nnk for an nfet cap, npk for a pfet cap)
    set k [expr {$rail eq "vss" ? 2 : 3}]; set ci -1
    for {set i 0} {$i < $ncol} {incr i} { set c [lindex $cols $i]; if {[llength $c] == 4 && $NET([lindex $c $k],D) eq $g} { set ci $i; break } }
    if {$ci < 0} {error "$cn: $g is neither a drain vertical nor a limiter's drain"}
    lappend CAPS [list $cn $g [expr {$k == 2 ? "b" : "t"}] $ci $XNODE $cg strip]
}
proc chw {cg} { return [expr {max(-[lindex [dict get $cg diff] 0], [lindex [dict get $cg diff] 2])}] }
# x: gate centres, 0.7 between columns (diffusions, or a stage column's pads); the bottom-row caps of a
# column in x order (a limiter's node cap left of the column's output cap), each 0.7 from the next;
# a drop 0.6 left of its gate clear of a drain vertical on the left
set x 0.0; set xc -1e9; set XG {}
for {set i 0} {$i < $ncol} {incr i} {
    set c [lindex $cols $i]
    set hw 0
    foreach nm [lrange $c 0 1] { set hw [expr {max($hw, -[rel $nm diff 0], [rel $nm diff 2])}] }
    set hl [expr {[llength $c] == 4 ? max($hw, $SL) : $hw}]
    set xg [expr {$x + $hl}]
    if {$FEED($i) < 0 && $i > 0 && $VERT([expr {$i-1}]) ne ""} {
        set xg [expr {max($xg, [lindex $XG end] + [scen [lindex $cols $i-1 0] D] + 0.1 + 1.14)}]
    }
    # this column's bottom caps, right to left from its output cap
    set vc {}; set sc2 {}
    foreach cp $CAPS { lassign $cp cn net row ci off cg how
        if {$ci == $i && $row eq "b"} { if {$how eq "vert"} {lappend vc $cp} else {lappend sc2 $cp} } }
    set mine {}; set xr ""
    foreach cp [concat $vc $sc2] {
        lassign $cp cn net row ci off cg how
        set w [chw $cg]
        set o [expr {$xr eq "" ? $off : min($off, $xr - 0.7 - $w)}]
        set xr [expr {$o - $w}]
        set CAPX($cn) $o
        lappend mine [list $o $w]
    }
    foreach m $mine { lassign $m o w; set xg [expr {max($xg, $xc + $w - $o)}] }
    if {[llength $mine]} { lassign [lindex $mine 0] o w; set xc [expr {$xg + $o + $w + 0.7}] }
    lappend XG $xg
    set x [expr {$xg + $hw + 0.7}]
}
set xR [expr {max($x, $xc) - 0.7 + 0.6}]

# ---- y plan: vss tap at 0; limiter (turned) diffusions from 1.2, the pair's nfets GAPS above them (the
# other columns' nfets at 1.2); feeds 0.35 above the highest nfet gate pad, pfet gate pads 0.5 above
# the feeds, the pfet limiters GAPS above their pair, vdd tap 0.65 above the highest pfet diffusion
set yN0 1.2
lassign [dict get $G($ns) diff] dx1 dy1 dx2 dy2
set hNs [expr {$dx2 - $dx1}]
set yNg -1e9
for {set i 0} {$i < $ncol} {incr i} {
    set nn [lindex $cols $i 0]
    set yb [expr {[llength [lindex $cols $i]] == 4 ? $yN0 + $hNs + $GAPS : $yN0}]
    set OY($nn) [expr {$yb - [rel $nn diff 1]}]
    set yNg [expr {max($yNg, $OY($nn) + [rel $nn G 3])}]
}
set yin [expr {$yNg + 0.35}]
set yPg [expr {$yin + 0.5}]
set yPtop -1e9; set yPbot 1e9
foreach c $cols xg $XG {
    lassign $c nn pn ns ps
    set OX($nn) $xg
    hk_place [dict get $G($nn) cell] $nn $xg $OY($nn)
    # pfet mirrored about y: its pad bottom (was top, y3) at yPg
    set OX($pn) $xg; set OY($pn) [expr {$yPg + [rel $pn G 3]}]
    box 0um 0um 0um 0um
    getcell [dict get $G($pn) cell] v child 0 0 parent [hk_g $xg]um [hk_g $OY($pn)]um
    identify $pn
    set yPtop [expr {max($yPtop, $OY($pn) - [rel $pn diff 1])}]
    set yPbot [expr {min($yPbot, $OY($pn) - [rel $pn diff 3])}]
    if {$ns eq ""} continue
    set OX($ns) [expr {$xg + $SDXN}]; set OY($ns) [expr {$yN0 - [rel $ns diff 0]}]
    box 0um 0um 0um 0um
    getcell [dict get $G($ns) cell] 270 child 0 0 parent [hk_g $OX($ns)]um [hk_g $OY($ns)]um
    identify $ns
    set OX($ps) [expr {$xg + $SDXP}]
    set OY($ps) [expr {$OY($pn) - [rel $pn diff 1] + $GAPS + [rel $ps diff 2]}]
    box 0um 0um 0um 0um
    getcell [dict get $G($ps) cell] 90h child 0 0 parent [hk_g $OX($ps)]um [hk_g $OY($ps)]um
    identify $ps
    set yPtop [expr {max($yPtop, $OY($ps) - [rel $ps diff 0])}]
}
# absolute boxes: pair nfets as placed, pair pfets mirrored, limiters turned
proc abox {nm key} {
    lassign [dict get $::G($nm) $key] a b c d
    set x $::OX($nm); set y $::OY($nm)
    if {[string match XMNs* $nm]} { return [list [expr {$x-$d}] [expr {$y+$a}] [expr {$x-$b}] [expr {$y+$c}]] }
    if {[string match XMPs* $nm]} { return [list [expr {$x-$d}] [expr {$y-$c}] [expr {$x-$b}] [expr {$y-$a}]] }
    if {[string match XMP* $nm]} { return [list [expr {$x+$a}] [expr {$y-$d}] [expr {$x+$c}] [expr {$y-$b}]] }
    return [list [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]]
}
proc ymid {nm key} { lassign [abox $nm $key] a b c d; return [expr {($b+$d)/2.0}] }
set yvdd [expr {$yPtop + 0.65}]
hk_tap_h p -0.6 $xR 0
hk_tap_h n -0.6 $xR $yvdd
hk_rect nwell -1.0 [expr {$yPbot - 0.5}] [expr {$xR + 0.4}] [expr {$yvdd + 0.5}]

# ---- columns ------------------------------------------------------------------------------------
for {set i 0} {$i < $ncol} {incr i} {
    lassign [lindex $cols $i] nn pn ns ps
    set xg [lindex $XG $i]
    if {$ns eq ""} {
        # sources: rail, or a metal1 bridge from the left column's drain at mid height of this source
        foreach d [list $nn $pn] k {0 1} rail {vss vdd} {
            lassign [abox $d S] a b cc e
            if {$NET($d,S) eq $rail} {
                if {$k} { hk_rect m1 $a $e $cc $yvdd } else { hk_rect m1 $a 0 $cc $b }
            } else {
                lassign [abox [lindex $cols $i-1 $k] D] la lb lc ld
                set ym [expr {($b+$e)/2.0}]
                hk_rect m1 $la [expr {$ym-0.15}] $cc [expr {$ym+0.15}]
            }
        }
    } else {
        # limiters: source bars onto the taps, drain bars straight into the pair's source strips
        lassign [abox $ns S] a b cc e; hk_rect m1 $a 0 $cc $b
        lassign [abox $ps S] a b cc e; hk_rect m1 $a $e $cc $yvdd
        lassign [abox $nn S] a b cc e; lassign [abox $ns D] p q r s; hk_rect m1 $a $q $cc $b
        lassign [abox $pn S] a b cc e; lassign [abox $ps D] p q r s; hk_rect m1 $a $e $cc $s
        # their gates across the column: MNs's pad (vdd) up to the vdd tap, MPs's pad (vss) down to the vss tap
        set x1 [expr {$xg + $XTN}]; set yn [ymid $ns G]
        hk_via1 $x1 $yn; hk_via1 $x1 $yvdd; hk_rect m2 [expr {$x1-0.1}] $yn [expr {$x1+0.1}] $yvdd
        set x2 [expr {$xg + $XTP}]; set yp [ymid $ps G]
        hk_via1 $x2 $yp; hk_via1 $x2 0; hk_rect m2 [expr {$x2-0.1}] 0 [expr {$x2+0.1}] $yp
        set YNN($i) [ymid $ns D]; set YNP($i) [ymid $ps D]
    }
    # gate: metal1 stripe from the nfet pad to the pfet pad
    lassign [abox $nn G] a b cc d
    lassign [abox $pn G] pa pb pc pd
    hk_rect m1 [expr {$xg-0.15}] $b [expr {$xg+0.15}] $pd
    set XD($i) [expr {[scen $nn D] + $xg + 0.1}]
    set YND($i) [ymid $nn D]; set YPD($i) [ymid $pn D]
    if {$VERT($i) ne ""} {
        hk_via1 $XD($i) $YND($i); hk_via1 $XD($i) $YPD($i)
        hk_rect m2 [expr {$XD($i)-0.1}] $YND($i) [expr {$XD($i)+0.1}] $YPD($i)
    }
}
# pfet drains on sb: the NAND's first pfet joins the second's drain vertical in metal2
for {set i 0} {$i < $ncol-1} {incr i} {
    lassign [lindex $cols $i] nn pn
    set r [lindex $cols $i+1 1]
    if {$VERT($i) eq "" && $NET($r,D) eq $NET($pn,D)} {
        hk_via1 $XD($i) $YPD($i)
        hk_rect m2 [expr {$XD($i)-0.1}] [expr {$YPD($i)-0.1}] $XD([expr {$i+1}]) [expr {$YPD($i)+0.1}]
    }
}
# inputs: a feed from the driving column's drain vertical, or a drop from the net's track
set DROPS {}
for {set i 0} {$i < $ncol} {incr i} {
    set xg [lindex $XG $i]
    set gnet $NET([lindex $cols $i 0],G)
    if {$FEED($i) >= 0} {
        set xf [expr {$XD($FEED($i)) + 0.2}]
        hk_via1 $xf $yin
        hk_rect m1 [expr {$xf-0.2}] [expr {$yin-0.15}] $xg [expr {$yin+0.15}]
    } else {
        set xf [expr {$xg - 0.6}]
        hk_via1 $xf $yin; hk_via2 $xf $yin
        hk_rect m1 [expr {$xf-0.2}] [expr {$yin-0.15}] $xg [expr {$yin+0.15}]
        lappend DROPS [list $gnet $xf]
    }
}
# ---- MOS load capacitors --------------------------------------------------------------------------
# bottom row: mirrored nfets, diffusion tops 1.2 under the vss tap (as the nfets above it), both
# diffusions up to the tap in metal1, via1 on the gate pad's inner half; top row: the pfet above the
# vdd tap the same way up. The node's metal2 runs from its drain vertical (or a via1 on the limiter's
# drain bar, with a jog 0.6 under the vss tap to its cap) to the cap's via1.
set yCapTop -1e9
foreach cp $CAPS {
    lassign $cp cn net row ci off cg how
    set xn [expr {[lindex $XG $ci] + $off}]
    lassign [dict get $cg diff] dx1 dy1 dx2 dy2
    lassign [dict get $cg G] gx1 gy1 gx2 gy2
    box 0um 0um 0um 0um
    if {$row eq "b"} {
        set xcap [expr {[lindex $XG $ci] + $CAPX($cn)}]
        set oy [expr {-1.2 + $dy1}]
        getcell [dict get $cg cell] v child 0 0 parent [hk_g $xcap]um [hk_g $oy]um
        identify $cn
        foreach t {S D} { lassign [dict get $cg $t] a b c d; hk_rect m1 [expr {$xcap+$a}] [expr {$oy-$d}] [expr {$xcap+$c}] 0 }
        set yv [expr {$oy - $gy1 - 0.2}]
        set ys [expr {$how eq "vert" ? $YND($ci) : $YNN($ci)}]
    } else {
        set xcap $xn
        set oy [expr {$yvdd + 1.2 - $dy1}]
        hk_place [dict get $cg cell] $cn $xcap $oy
        foreach t {S D} { lassign [dict get $cg $t] a b c d; hk_rect m1 [expr {$xcap+$a}] $yvdd [expr {$xcap+$c}] [expr {$oy+$b}] }
        set yv [expr {$oy + $gy1 + 0.2}]
        set ys $YNP($ci)
        hk_rect nwell [expr {$xcap+$dx1-0.4}] $yvdd [expr {$xcap+$dx2+0.4}] [expr {$oy+$dy2+0.4}]
        set yCapTop [expr {max($yCapTop, $yv + 0.2)}]
    }
    hk_via1 $xcap $yv
    if {$how eq "strip"} { hk_via1 $xn $ys }
    if {abs($xcap - $xn) < 1e-6} {
        hk_rect m2 [expr {$xcap-0.1}] $yv [expr {$xcap+0.1}] $ys
    } else {
        set yj -0.6
        hk_rect m2 [expr {$xn-0.1}] $yj [expr {$xn+0.1}] $ys
        hk_rect m2 [expr {$xcap-0.1}] [expr {$yj-0.1}] [expr {$xn+0.1}] [expr {$yj+0.1}]
        hk_rect m2 [expr {$xcap-0.1}] $yv [expr {$xcap+0.1}] $yj
    }
}
# ---- tracks: ports and the internal drop nets, ordered by leftmost use (drain vertical or drop) -----------
set use [dict create]; set last [dict create]; set DV {}
for {set i 0} {$i < $ncol} {incr i} {
    set n $VERT($i)
    if {$n ne "" && ($n in $ports || $n in $TRK)} { lappend DV [list $n $XD($i) $YPD($i)] }
}
foreach v [concat $DV $DROPS] {
    lassign $v n x
    if {![dict exists $use $n] || $x < [dict get $use $n]} {dict set use $n $x}
    if {![dict exists $last $n] || $x > [dict get $last $n]} {dict set last $n $x}
}
set order [lsort -real -stride 2 -index 1 $use]
set nt [expr {[llength $order]/2}]
set pitch 0.8
set xb [expr {$xR + 1.6}]
set y0 [expr {max($yvdd + 0.5 + 0.6, $yCapTop + 0.14 + 0.2)}]
set k 0; set bynet [dict create]
foreach {n x} $order {
    set yt [expr {$y0 + ($nt-1-$k)*$pitch}]
    # port tracks end at the right edge; an internal one 0.3 past its last use
    set xe [expr {$n in $ports ? $xb : [dict get $last $n] + 0.3}]
    hk_rect m2 [expr {$x-0.3}] [expr {$yt-0.1}] $xe [expr {$yt+0.1}]
    if {$n in $ports} { dict set bynet $n $yt } else {
        box [hk_g [expr {$xe-0.4}]]um [hk_g [expr {$yt-0.1}]]um [hk_g $xe]um [hk_g [expr {$yt+0.1}]]um
        label $n FreeSans 0.2 0 0 0 c metal2
    }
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
