# sh_boot: bootstrapped sampling switch S1 and its dummy SD, bootstrap capacitor CB.
# Rows, bottom to top:
#  B  M7B, M7C (the discharge stack's lower part, series node m7b), MNB, MNB2 (both bb to vss):
#     substrate nfets, p-tap vss
#  A  SD | island {S1 MNBI MNS M7A}: the four nfets whose body is bb sit in one deep-n-well
#     isolated p-well (own p-tap on bb), flattened into this cell so the p-well extracts as bb.
#     The dummy SD (body vss) is the row's first finger, just outside the island's n-well ring,
#     level with S1 (the island's first finger): both on the held node g, whose track is the
#     nearest one under the row (away from sg, the last track, and from the clocks above it).
#  C  MPC, MP2 in their own n-well on bt (n-tap bt), 4.5 um from the deep n-well
#  D  MPZ in a vdd n-well (n-tap vdd), 1.27 um above C's well
# CB (kit MiM 6 x 6, c0 = capm/metal4 = bt, c1 = metal3 = bb) right of the joiners, over the tracks:
# bb by a via2 from the island's bb tap track to the plate's metal3 beside the capm, bt in metal4.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL sh_boot
hk_load $CELL
proc F {d t} { return [hk_dev_fingers $::CELL $d $t] }
set rB [hk_row 0 0 [concat [F XM7B N] [F XM7C N] [F XMNB N] [F XMNB2 N]] {m7 m7b bb} {bn ad1 b2n} {p vss}]
# row A: the same track lists in both calls (shared tracks); the island 3.0 um right of SD
set botA {g d bb z m7 sg}; set topA {sg s ad2 vdd bn}
set yA [expr {[hk_next_y0 [dict get $rB yhi] [llength $botA] 1] + 2.0}]
set rSD [hk_row 0 $yA [F XSD D] $botA $topA]
set xI [expr {[dict get $rSD x2] + 3.0}]
# S1 with its g diffusion as the left strip (source and drain swapped in the finger; LVS permutes them):
# the g side faces SD, and S1's d strip lies between g's strip and the rest of the island
set fS1 [lmap f [F XS1 S] {lreplace $f 3 5 [lindex $f 5] [lindex $f 4] [lindex $f 3]}]
set rA [hk_row $xI $yA [concat $fS1 [F XMNBI I] [F XMNS I] [F XM7A I]] $botA $topA {p bb}]
# the bottom tracks (g first) are shared: both rows start at yA. The gate tracks sit above each row's
# tallest gate pad, so they differ when SD's W differs from the island's widest device: SD's gate
# stub is then carried on in metal1 to the island's track of its gate net (bn), via1 there.
foreach n $botA {
    set ys [lmap r [list $rSD $rA] {lindex [lsearch -inline -index 0 [dict get $r tracks] $n] 1}]
    if {abs([lindex $ys 0] - [lindex $ys 1]) > 1e-6} {error "row A: SD and island bottom track $n differ ($ys)"}
}
lassign [lindex [dict get $rSD fingers] 0] fSD gSD oxSD oySD
set nSD [lindex $fSD 4]
set ySD [lindex [lsearch -inline -index 0 [dict get $rSD tracks] $nSD] 1]
set yIS [lindex [lsearch -inline -index 0 [dict get $rA tracks] $nSD] 1]
if {abs($ySD - $yIS) > 1e-6} {
    lassign [dict get $gSD G] a b c d
    set xm [expr {$oxSD + ($a+$c)/2.0}]
    set hw [expr {max(($c-$a)/2.0, 0.15)}]
    hk_rect m1 [expr {$xm-$hw}] [expr {min($ySD,$yIS)-0.2}] [expr {$xm+$hw}] [expr {max($ySD,$yIS)+0.2}]
    hk_via1 $xm $yIS
    hk_track_use $nSD $yIS [expr {$xm-$hw}]
    # the via1 hk_row left on SD's own (undrawn) track: its cut and metal2 pad removed where clear of
    # the new one's pad (a pad left 0.2-0.4 away would be a metal2 notch); its metal1 stays as stub
    if {abs($ySD - $yIS) >= 0.3} {
        if {$ySD > $yIS} { set e1 [expr {max($ySD-0.2, $yIS+0.2)}]; set e2 [expr {$ySD+0.2}] } else {
            set e1 [expr {$ySD-0.2}]; set e2 [expr {min($ySD+0.2, $yIS-0.2)}] }
        box [hk_g [expr {$xm-0.2}]]um [hk_g $e1]um [hk_g [expr {$xm+0.2}]]um [hk_g $e2]um
        erase m2
        box [hk_g [expr {$xm-0.13}]]um [hk_g [expr {$ySD-0.13}]]um [hk_g [expr {$xm+0.13}]]um [hk_g [expr {$ySD+0.13}]]um
        erase via1
    }
    # the two via1 metal1 pads (0.4 wide, on a 0.3 stub) joined at full width: no notch between them
    hk_rect m1 [expr {$xm-0.2}] [expr {min($ySD,$yIS)}] [expr {$xm+0.2}] [expr {max($ySD,$yIS)}]
}
# SD's body: a p-tap strip on its left, down to row B's vss tap (latch-up tap distance)
foreach t [dict get $rB tracks] { if {[lindex $t 2] eq "tap"} { set yvs [lindex $t 1] } }
hk_tap_v p -1.2 [expr {$yvs-0.3}] [expr {$yA + 1.2}]
hk_tap_h p -1.5 0.5 $yvs
foreach e [dict get $rA fingers] { flatten -doinplace [lindex $e 0 6] }
foreach t [dict get $rA tracks] { if {[lindex $t 0] eq "vdd"} { set vy [lindex $t 1] } }
set isl [hk_dnw_island [expr {$xI - 0.9}] [dict get $rA ylo] [expr {[dict get $rA x2] + 0.9}] [dict get $rA yhi] [list $vy]]
property hk_island $isl
# S1's gate (flattened: no instance left) for the layout check: the first finger of the island row
lassign [lindex [dict get $rA fingers] 0] f g ox oy
lassign [dict get $g gate] a b c d
property hk_s1 [list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$c+$ox}] [expr {$d+$oy}]]
# row C (bt well) 4.5 um above the deep n-well (its well starts 0.3 below its lowest track)
set dnw_top [expr {[lindex $isl 3] - 0.4}]
set yC [expr {$dnw_top + 4.5 + 0.3 + 0.3 + 0.6 + $::HK_PITCH*2 + 0.2 + $::HK_PITCH + 0.2 + 0.1}]
set rC [hk_row 0 $yC [concat [F XMPC P] [F XMP2 P]] {vdd sg bt} {sg z} {n bt}]
hk_nwell_row $rC
set rD [hk_row 0 [hk_next_y0 [dict get $rC yhi] 1 1 1.3] [F XMPZ P] {z} {ad2} {n vdd}]
hk_nwell_row $rD
set tracks {}
foreach r [list $rB $rA $rC $rD] { set tracks [concat $tracks [dict get $r tracks]] }
set xr [expr {max([lindex $isl 2], [dict get $rB x2], [dict get $rC x2], [dict get $rD x2])}]
set xj [expr {$xr + 1.0}]
set nj 0; set cnt [dict create]
foreach t $tracks { dict incr cnt [lindex $t 0] }
dict for {n c} $cnt { if {$c > 1} {incr nj} }
# CB: kit MiM, its metal3 plate 2.0 right of the last joiner
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCB w 6 l 6
set cbc [instance list celldef XCB]
load $cbc; save $cbc; load $CELL
set cb [hk_parse_mag [file join $::HK_MAG $cbc.mag]]
lassign [hk_bbox [dict get $cb metal3]] px1 py1 px2 py2
lassign [hk_bbox [dict get $cb mimcap]] cx1 cy1 cx2 cy2
# plate beside the capm (right): the island's bb tap track runs under it, via2 there
foreach t [dict get $rA tracks] { if {[lindex $t 0] eq "bb" && [lindex $t 2] eq "tap"} { set ybb [lindex $t 1] } }
set ox [expr {$xj + $nj*1.0 + 2.0 - $px1}]
set oy [expr {$ybb - ($cy1+$cy2)/2.0}]
select cell XCB; delete
hk_place $cbc XCB $ox $oy
set xvb [expr {$ox + $cx2 + 0.1 + 0.3}]
hk_via2 $xvb $ybb
# the port edge 1.2 right of CB's plate: room for a vdd metal4 shield between CB's bb strip (metal4, its
# right side) and the top cell's g (XCH's top plate, the g strap), which it would face otherwise
set xb [expr {$ox + $px2 + 1.2}]
# the held node g is no metal2 track through the row: its track ends at S1's g strip (SD's strips and
# S1's, metal2), a via2 there takes it up to a 0.34 wide metal3 run to the port edge, which is shielded
# on vdd all round: a metal2 shield under it on the track's place (via1 onto the island's vdd ring) and a
# metal3 line each side (0.3 clear of g), joined around g's start and via2'd onto the metal2 shield along
# its top side (free of metal2 there). The island's stubs (d bb z m7 sg), the joiners and bt's crossing
# pass under the shield; CB's bb plate and bt's vias face the side lines, not g (Magic couples an edge to
# the nearest facing edge only). At the port edge a via2 brings g back to a metal2 pad, the port, for the
# top cell's stub.
foreach t [dict get $rA tracks] { if {[lindex $t 0] eq "g"} { set yg [lindex $t 1] } }
lassign [lindex [dict get $rA fingers] 0] fS1g gS1g oxS1 oyS1
lassign [lindex [dict get $gS1g terms] 0] tS1 bS1
if {[lindex $fS1g 3] ne "g" || $tS1 ne "S"} {error "S1's left strip is not on g"}
set xgv [expr {[lindex $bS1 2] + $oxS1 - 0.2}]
# row A's plain bb track carries no stub (the island's bb strips go to its bb tap track, the row's tap net)
# and would face g's start below SD and S1: not drawn. d's track (the next one below g, d is not switching
# at the hold start) is carried on to the left end under SD and S1 instead.
set ntracks {}
foreach t $tracks {
    lassign $t n y
    if {$n eq "g"} continue
    if {$n eq "bb" && [lindex $t 2] ne "tap" && ![info exists ::HK_TXMIN(bb,[hk_g $y])]} continue
    if {$n eq "d" && abs($y - ($yg - $::HK_PITCH)) < 1e-6} { hk_track_use d $y -0.4 }
    lappend ntracks $t
}
proc via2s {x y} {
    hk_rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    hk_rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}
set gx0 [expr {$::HK_TXMIN(g,[hk_g $yg]) - 0.1}]
hk_rect m2 $gx0 [expr {$yg-$::HK_TW/2}] $xgv [expr {$yg+$::HK_TW/2}]
via2s $xgv $yg
set xge [expr {$xb-0.3}]
hk_rect m3 $xgv [expr {$yg-0.17}] $xge [expr {$yg+0.17}]
via2s $xge $yg
hk_rect m2 [expr {$xb-0.6}] [expr {$yg-0.2}] $xb [expr {$yg+0.2}]
# metal2 shield
set xsh1 [expr {$xgv + 0.2 + 0.2}]; set xsh2 [expr {$xb - 0.6 - 0.34}]
hk_rect m2 $xsh1 [expr {$yg-0.5}] $xsh2 [expr {$yg+0.92}]
hk_via1 [lindex $isl 4] $yg
# metal3 side lines, 0.4 wide, 0.3 clear of g's run and pads; the left bar 0.3 clear of g's first via
set xs0 [expr {$xgv - 0.17 - 0.3 - 0.4}]; set xs1 [expr {$xb - 0.15}]
hk_rect m3 $xs0 [expr {$yg+0.47}] $xs1 [expr {$yg+0.87}]
hk_rect m3 $xs0 [expr {$yg-0.87}] $xs1 [expr {$yg-0.47}]
hk_rect m3 $xs0 [expr {$yg-0.87}] [expr {$xs0+0.4}] [expr {$yg+0.87}]
for {set x [expr {$xsh1 + 0.5}]} {$x < $xsh2 - 0.4} {set x [expr {$x + 3.0}]} {
    hk_rect via2 [expr {$x-0.14}] [expr {$yg+0.53}] [expr {$x+0.14}] [expr {$yg+0.81}]
}
# g's metal2 and its first pads where they cross the island's p-well (bb): over a local-interconnect
# tab of the vdd ring (0.17 clear of S1's strips), not over the well
set xr1 [expr {[lindex $isl 0] + (1.03+0.4)/2.0}]
lassign [lindex [dict get $gS1g terms] 1] _ bS1d
hk_rect li [expr {$xr1 - 0.17}] [expr {$yg-2.5}] [expr {[lindex $bS1d 0] + $oxS1 - 0.17}] [expr {$yg+0.45}]
# and on up the left of S1 (0.2 clear of its diffusion) to its gate contact's height
lassign [dict get $gS1g diff] dx1 dy1 dx2 dy2
lassign [dict get $gS1g G] gx1_ gy1_ gx2_ gy2_
hk_rect li [expr {$xr1 - 0.17}] $yg [expr {$dx1 + $oxS1 - 0.2}] [expr {$gy2_ + $oyS1}]
# the metal4 shield at the port edge: from below CB up to g's upper side line (via3 onto it)
set xm4 [expr {$xb - 0.6}]
hk_rect m4 [expr {$xm4-0.2}] [expr {$oy + $cy1 - 0.5}] [expr {$xm4+0.2}] [expr {$yg+0.87}]
hk_rect via3 [expr {$xm4-0.16}] [expr {$yg+0.51}] [expr {$xm4+0.16}] [expr {$yg+0.83}]
lassign [hk_tracks $ntracks -0.5 $xb $xj] bynet _
dict set bynet g [list $yg]
# bt: via2 + via3 on row C's bt tap track 1.7 left of the plate, metal4 down to above g's shield; it
# crosses g's run in metal1 under the shield (a via stack each side: the lower one between row B's top
# tracks and the island's bb tap track) and goes on in metal4 onto the top plate
foreach t [dict get $rC tracks] { if {[lindex $t 0] eq "bt" && [lindex $t 2] eq "tap"} { set ybt [lindex $t 1] } }
set xbt [expr {$ox + $px1 - 1.7}]
hk_via2 $xbt $ybt; hk_via3 $xbt $ybt
set ym [expr {$oy + ($cy1+$cy2)/2.0}]
set yx1 [expr {$yg + 1.5}]
foreach t [dict get $rB tracks] { if {[lindex $t 0] eq "b2n"} { set yb2n [lindex $t 1] } }
set yx2 [expr {($yb2n + 0.1 + $ybb - 0.2)/2.0}]
if {$yx2 - 0.3 < $yb2n + 0.1 + 0.14 || $yx2 + 0.3 > $ybb - 0.2 - 0.14} {error "bt: no room for its lower via stack"}
hk_rect m4 [expr {$xbt-0.3}] $yx1 [expr {$xbt+0.3}] $ybt
foreach y [list $yx1 $yx2] { hk_via1 $xbt $y; hk_via2 $xbt $y; hk_via3 $xbt $y }
hk_rect m1 [expr {$xbt-0.2}] $yx2 [expr {$xbt+0.2}] $yx1
hk_rect m4 [expr {$xbt-0.3}] [expr {$yx2-0.3}] [expr {$ox+$cx1+1.0}] [expr {$yx2+0.3}]
box [hk_g [expr {$xbt-0.1}]]um [hk_g [expr {$yx2-0.1}]]um [hk_g [expr {$xbt+0.1}]]um [hk_g [expr {$yx2+0.1}]]um
label bt FreeSans 0.1 0 0 0 c metal4
hk_ports $CELL $::HK_PORTS($CELL) $bynet -0.5 $xb
hk_finish $CELL
puts "sh_boot: island [lmap v $isl {format %.2f $v}] bbox [hk_cellbbox]"
quit -noprompt
