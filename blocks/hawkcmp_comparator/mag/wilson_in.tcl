# wilson_in: Wilson input mirror. Row 1: M1/M2 interdigitated (dummies at ends),
# row 2: M4/M3 interdigitated (dummies at ends); p-tap guard ring around the mirror.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL wilson_in
# finger list for device name with given nets {S G D}
proc fingers_of {cell dname} {
    lassign [hk_dev $cell $dname] n model nets p
    lassign $nets d g s b
    set nf [dict get $p nf]; set W [dict get $p w]; set L [dict get $p l]
    set w [expr {$W/double($nf)}]
    return [list $model $w $L $nf $s $g $d]
}
# order string: A/B = device fingers, D = dummy; each A/B finger consumes one finger
proc build_order {cell order devA devB prefix} {
    lassign [fingers_of $cell $devA] mA wA lA nA sA gA dA
    lassign [fingers_of $cell $devB] mB wB lB nB sB gB dB
    set DM [hk_dummy_fingers $cell $wA $lA [regexp -all D $order]]
    set fl {}; set ia 0; set ib 0; set id 0
    foreach c [split $order ""] {
        switch $c {
            A {lappend fl [list $mA $wA $lA $sA $gA $dA ${prefix}A[incr ia] A]}
            B {lappend fl [list $mB $wB $lB $sB $gB $dB ${prefix}B[incr ib] B]}
            D {lappend fl [concat [lindex $DM $id] ${prefix}D[incr id] D]}
        }
    }
    if {$ia != $nA || $ib != $nB} {error "order $order does not match nf $nA/$nB"}
    return $fl
}
proc wilson_order {na nb} {
    # B fingers centred among A fingers: A..A B.. A..A (symmetric), dummies at ends
    set h [expr {$na/2}]
    return "D[string repeat A $h][string repeat B $nb][string repeat A [expr {$na-$h}]]D"
}
hk_load $CELL
set nM1 [lindex [fingers_of $CELL XM1] 3]; set nM2 [lindex [fingers_of $CELL XM2] 3]
set nM4 [lindex [fingers_of $CELL XM4] 3]; set nM3 [lindex [fingers_of $CELL XM3] 3]
set o1 [wilson_order $nM1 $nM2]
set o2 [wilson_order $nM4 $nM3]
set r1 [hk_row 0 0 [build_order $CELL $o1 XM1 XM2 r1] {a y vss} {y vss}]
set nb2 5
set y2 [expr {[dict get $r1 yhi] + 0.6 + 0.6 + 0.9*($nb2-1) + 0.2}]
set r2 [hk_row 0 $y2 [build_order $CELL $o2 XM4 XM3 r2] {in a y vdd vss} {in vss}]
set xr [expr {max([dict get $r1 x2], [dict get $r2 x2])}]
set tracks [concat [dict get $r1 tracks] [dict get $r2 tracks]]
set xringL -1.5
set xj [expr {$xr + 1.0}]
# first pass to know the joiner count
set nj 0
set cnt [dict create]
foreach t $tracks { dict incr cnt [lindex $t 0] }
dict for {n c} $cnt { if {$c > 1} {incr nj} }
set xringR [expr {$xj + ($nj-1)*1.0 + 1.2}]
set xb [expr {$xringR + 1.2}]
lassign [hk_tracks $tracks $xringL $xb $xj] bynet _
set yb [expr {[dict get $r1 ylo] - 0.8}]
set yt [expr {[dict get $r2 yhi] + 0.8}]
hk_ring $xringL $yb $xringR $yt
foreach y [dict get $bynet vss] { hk_via1 $xringL $y }
property hk_ring [list $xringL $yb $xringR $yt]
hk_tagprop hk_order_m12 $r1
hk_tagprop hk_order_m43 $r2
hk_ports $CELL {vdd vss in y} $bynet $xringL $xb
hk_finish $CELL
puts "wilson_in: order M1/M2 $o1, M4/M3 $o2, bbox [box values]"
quit -noprompt
