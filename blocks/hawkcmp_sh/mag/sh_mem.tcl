# sh_mem: memory transistor M1, regulated cascode MC, steering gates S2 (d-in) and S3 (d-out).
# Rows, bottom to top: M1, MC, S2P/S3P (one n-well on vdd for all PMOS rows), S2N/S3N (p-tap vss).
# M1 (gate g, the held node) is the bottom row, nearest the hold capacitor XCH in the top cell, inside
# a closed n-tap guard ring on vdd in the n-well (substrate/well noise from the switching rows below
# stops at the ring); the b2/b2n steering clocks are two rows away.
# MC and M1 use multi-finger kit devices (shared diffusion: MC's 30 fingers in one row).
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL sh_mem
hk_load $CELL
# M1 row first (bottom: the top cell places this cell with M1 nearest sh_boot's g port, under XCH):
# sources on vdd (the ring's supply track), drains on x, gates on g (its top track: x and vdd lie
# between g and the rows above); the guard ring 0.7 outside its tracks
set rM [hk_row 0 0 [hk_dev_units $CELL XM1 M 10] {x vdd} {g}]
set gx1 -1.2; set gx2 [expr {[dict get $rM x2] + 1.2}]
set gy1 [expr {[dict get $rM ylo] - 0.7}]; set gy2 [expr {[dict get $rM yhi] + 0.7}]
set rC [hk_row 0 [expr {[hk_next_y0 $gy2 2 1] + 0.3}] [hk_dev_units $CELL XMC C 10] {x d} {c2} {n vdd}]
# S3P (W 8) as four parallel fingers of W 2 (netgen adds them back to W 8): the row no taller than
# S2P's. (A kit device of nf > 1 at L = 0.15 staggers its gate contacts: separate fingers here.)
proc split_w {f wmax} {
    lassign $f model w l S G D iname tag
    set n [expr {int(ceil($w/$wmax - 1e-9))}]
    set r {}
    for {set i 1} {$i <= $n} {incr i} { lappend r [list $model [expr {$w/$n}] $l $S $G $D ${iname}_$i $tag] }
    return $r
}
set rP [hk_row 0 [hk_next_y0 [dict get $rC yhi] 3 1] \
    [concat [hk_dev_fingers $CELL XS2P P] [concat {*}[lmap f [hk_dev_fingers $CELL XS3P P] {split_w $f 2.0}]]] {d in out} {b2n b2} {n vdd}]
# one n-well from below the ring up to the S2P/S3P row; the nfets 1.0 above it
set nwtop [expr {[dict get $rP yhi] - 0.3}]
foreach e [dict get $rP fingers] { lassign $e f g ox oy; set nwtop [expr {max($nwtop, $oy + [lindex [dict get $g nwell] 3])}] }
set rN [hk_row 0 [hk_next_y0 [expr {max($nwtop, [dict get $rP yhi])}] 3 1 1.0] [concat [hk_dev_fingers $CELL XS2N N] [hk_dev_fingers $CELL XS3N N]] {d in out} {b2 b2n} {p vss}]
set xr [expr {max([dict get $rP x2], [dict get $rC x2], [dict get $rM x2])}]
hk_ring_t n $gx1 $gy1 $gx2 $gy2
property hk_ring [list $gx1 $gy1 $gx2 $gy2]
hk_rect nwell [expr {min($gx1-0.5, [dict get $rP x1]-1.0)}] [expr {$gy1-0.5}] [expr {max($gx2+0.5, $xr+1.0)}] $nwtop
set xa [expr {$gx1 - 1.0}]
set xj [expr {max($gx2, $xr) + 1.2}]
set tracks {}
foreach r [list $rN $rP $rC $rM] { set tracks [concat $tracks [dict get $r tracks]] }
set nj 0; set cnt [dict create]
foreach t $tracks { dict incr cnt [lindex $t 0] }
dict for {n c} $cnt { if {$c > 1} {incr nj} }
set xb [expr {$xj + $nj*1.0 + 0.5}]
lassign [hk_tracks $tracks $xa $xb $xj] bynet _
# the ring on vdd: via1 where the M1 row's vdd track crosses its two vertical sides
foreach t [dict get $rM tracks] { if {[lindex $t 0] eq "vdd"} { hk_via1 $gx1 [lindex $t 1]; hk_via1 $gx2 [lindex $t 1] } }
hk_ports $CELL $::HK_PORTS($CELL) $bynet $xa $xb
hk_finish $CELL
puts "sh_mem: bbox [hk_cellbbox]"
quit -noprompt
