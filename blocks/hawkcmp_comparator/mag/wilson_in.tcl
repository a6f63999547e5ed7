# wilson_in: improved Wilson input mirror.
# Row 1: M1/M2 interdigitated (M2's finger centred among M1's), dummy transistors at the ends.
# Row 2: M4, the MOS capacitor MC and the bias sink MK (M1/M2's row keeps its order; the
# layout check and the fault recipes name its fingers). A p-tap guard ring around rows 1-2.
# Row 3: M3 in a deep-n-well island (isolated p-well, body and p-tap on its source y), above the ring;
# its fingers are flattened into this cell so that the isolated p-well extracts as y.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL wilson_in
proc wilson_order {na nb} {
    # B fingers centred among A fingers: A..A B.. A..A (symmetric), dummies at ends
    set h [expr {$na/2}]
    return "D[string repeat A $h][string repeat B $nb][string repeat A [expr {$na-$h}]]D"
}
hk_load $CELL
set A [hk_dev_fingers $CELL XM1 A]; set B [hk_dev_fingers $CELL XM2 B]
lassign [lindex $A 0] m w l
set DM [hk_dummy_fingers $CELL $w $l]
set o1 [wilson_order [llength $A] [llength $B]]
set fl {}; set ia 0; set ib 0; set id 0
foreach c [split $o1 ""] {
    switch $c {
        A {lappend fl [lreplace [lindex $A $ia] 6 6 r1A[incr ia]]}
        B {lappend fl [lreplace [lindex $B $ib] 6 6 r1B[incr ib]]}
        D {lappend fl [concat [lindex $DM $id] r1D[incr id] D]}
    }
}
set r1 [hk_row 0 0 $fl {a y vss} {y vss}]
# MK rightmost: its y and nb tracks start there and run only to the ports
set F2 [concat [hk_dev_fingers $CELL XM4 A] [hk_dev_fingers $CELL XMC C] [hk_dev_fingers $CELL XMK K]]
set y2 [hk_next_y0 [dict get $r1 yhi] 4]
set r2 [hk_row 0 $y2 $F2 {in a y vss} {in nb}]
# guard ring around rows 1-2 (p-tap on vss)
set xr [expr {max([dict get $r1 x2], [dict get $r2 x2])}]
set xringL -1.5; set xringR [expr {$xr + 1.2}]
set yb [expr {[dict get $r1 ylo] - 0.8}]; set yt [expr {[dict get $r2 yhi] + 0.8}]
hk_ring $xringL $yb $xringR $yt
property hk_ring [list $xringL $yb $xringR $yt]
# M3 island above the ring: its n-well ring (1.43 wide, 0.2 of p-well margin) 0.13 clear of the ring's
# p-tap (diff/tap.11); the row's tracks and tap reach 3.1 below its diffusion (2 bottom tracks + tap)
set below [expr {0.6 + $::HK_PITCH + 0.2 + $::HK_PITCH + 0.2 + 0.3}]
set y3 [expr {$yt + 0.3 + 0.13 + 1.43 + 0.2 + $below + 0.1}]
set r3 [hk_row 0 $y3 [hk_dev_fingers $CELL XM3 C] {y vdd} {in} {p y}]
foreach e [dict get $r3 fingers] { flatten -doinplace [lindex $e 0 6] }
foreach t [dict get $r3 tracks] { if {[lindex $t 0] eq "vdd"} { set vy [lindex $t 1] } }
set isl [hk_dnw_island [expr {[dict get $r3 x1] - 0.9}] [dict get $r3 ylo] [expr {[dict get $r3 x2] + 0.9}] [dict get $r3 yhi] [list $vy]]
property hk_island $isl
set xj [expr {max($xringR, [lindex $isl 2]) + 1.0}]
# tracks of all rows; the ring's vss taps join the vss tracks at the ring's left side
set tracks [concat [dict get $r1 tracks] [dict get $r2 tracks] [dict get $r3 tracks]]
set nj 0; set cnt [dict create]
foreach t $tracks { dict incr cnt [lindex $t 0] }
dict for {n c} $cnt { if {$c > 1} {incr nj} }
set xb [expr {$xj + $nj*1.0 + 0.5}]
lassign [hk_tracks $tracks [expr {min($xringL, [lindex $isl 0]) - 0.5}] $xb $xj] bynet _
foreach y [dict get $bynet vss] { hk_via1 $xringL $y }
hk_tagprop hk_order_m12 $r1
hk_ports $CELL $::HK_PORTS($CELL) $bynet [expr {min($xringL, [lindex $isl 0]) - 0.5}] $xb
hk_finish $CELL
puts "wilson_in: order M1/M2 $o1, M3 island [lmap v $isl {format %.2f $v}], bbox [box values]"
quit -noprompt
