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
set rA [hk_row $xI $yA [concat [F XS1 S] [F XMNBI I] [F XMNS I] [F XM7A I]] $botA $topA {p bb}]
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
set xb [expr {$ox + $px2 + 0.5}]
lassign [hk_tracks $tracks -0.5 $xb $xj] bynet _
# bt: via2 + via3 on row C's bt tap track 1.7 left of the plate, metal4 down and onto the top plate
foreach t [dict get $rC tracks] { if {[lindex $t 0] eq "bt" && [lindex $t 2] eq "tap"} { set ybt [lindex $t 1] } }
set xbt [expr {$ox + $px1 - 1.7}]
hk_via2 $xbt $ybt; hk_via3 $xbt $ybt
set ym [expr {$oy + ($cy1+$cy2)/2.0}]
hk_rect m4 [expr {$xbt-0.3}] $ym [expr {$xbt+0.3}] $ybt
hk_rect m4 [expr {$xbt-0.3}] [expr {$ym-0.3}] [expr {$ox+$cx1+1.0}] [expr {$ym+0.3}]
box [hk_g [expr {$xbt-0.1}]]um [hk_g [expr {$ym-0.1}]]um [hk_g [expr {$xbt+0.1}]]um [hk_g [expr {$ym+0.1}]]um
label bt FreeSans 0.1 0 0 0 c metal4
hk_ports $CELL $::HK_PORTS($CELL) $bynet -0.5 $xb
hk_finish $CELL
puts "sh_boot: island [lmap v $isl {format %.2f $v}] bbox [hk_cellbbox]"
quit -noprompt
