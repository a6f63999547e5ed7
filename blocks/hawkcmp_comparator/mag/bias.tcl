# bias: constant-gm reference with start-up.
# NMOS row: MB1's units centred among MB2's (they set the 1:K ratio), dummy transistors at both ends,
# then the start-up devices MS2, MS3; p-tap. PMOS row: MP1/MP2 in common centroid, dummies at both
# ends, then MS1; n-well, n-tap. R1 (one resistor in the netlist: netgen adds series lengths back)
# as series high-po segments left of the rows, joined in metal1, its ends on the sr track and vss.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL bias
hk_load $CELL
# the row's dummies: XMD* of this model only (an nfet and a pfet unit may share W/L)
proc bias_dummies {model w l} {
    set all $::HK_DEVS(bias)
    set ::HK_DEVS(bias) [lmap d $all {expr {[string match -nocase XMD* [lindex $d 0]] && [lindex $d 1] ne $model ? [continue] : $d}}]
    try { return [hk_dummy_fingers bias $w $l] } finally { set ::HK_DEVS(bias) $all }
}
# matched pair as tags: equal even counts in common centroid (ABBA, ABABBABA ...), otherwise one
# device's units centred between two halves of the other's (BBABB), split preferably the larger
# count and an even one (the centroids then coincide); dummies D at both ends
proc bias_order {na nb} {
    if {$na == $nb && $na % 2 == 0} {
        return "D[string repeat AB [expr {$na/2}]][string repeat BA [expr {$na/2}]]D"
    }
    if {$na > $nb} {lassign {A B} o i; set no $na; set ni $nb} else {lassign {B A} o i; set no $nb; set ni $na}
    if {$no % 2 && $ni % 2 == 0} {lassign [list $i $o $ni $no] o i no ni}
    set h [expr {$no/2}]
    return "D[string repeat $o $h][string repeat $i $ni][string repeat $o [expr {$no-$h}]]D"
}
# tracks of a row from its fingers, in order of first use: source/drain nets below (but the tap's
# net, which the tap strip carries), gate nets above
proc bias_tracks {fl tapnet} {
    set bot {}; set top {}
    foreach f $fl {
        lassign $f model w l S G D
        foreach n [list $S $D] { if {$n ne $tapnet && $n ni $bot} {lappend bot $n} }
        if {$G ni $top} {lappend top $G}
    }
    return [list $bot $top]
}
proc bias_row {da db tail} {
    set A [hk_dev_fingers bias $da A]; set B [hk_dev_fingers bias $db B]
    lassign [lindex $A 0] model w l
    if {[lrange [lindex $B 0] 0 2] ne [list $model $w $l]} {error "$da/$db: not the same unit"}
    set DM [bias_dummies $model $w $l]
    set o [bias_order [llength $A] [llength $B]]
    # dummy instances numbered on across both rows (XMD_1 ...): names must be unique in the cell
    set fl {}; set ia 0; set ib 0; set id 0
    foreach c [split $o ""] {
        switch $c {
            A {lappend fl [lindex $A $ia]; incr ia}
            B {lappend fl [lindex $B $ib]; incr ib}
            D {lappend fl [concat [lindex $DM $id] XMD_[incr ::ND] D]; incr id}
        }
    }
    foreach d $tail { set fl [concat $fl [hk_dev_fingers bias $d S]] }
    return [list $fl $o]
}
set ::ND 0
lassign [bias_row XMB1 XMB2 {XMS2 XMS3}] FN oN
lassign [bias_row XMP1 XMP2 {XMS1}] FP oP
lassign [bias_tracks $FN vss] botN topN
lassign [bias_tracks $FP vdd] botP topP
set rN [hk_row 0 0 $FN $botN $topN {p vss}]
set yP [hk_next_y0 [dict get $rN yhi] [llength $botP] 1 1.0]
# li-only source/drain strips: a metal1 strip beside MS1's long gate pad (wider than 3 um) would
# need 0.28 um of spacing (met1.3b)
set ::HK_SDLI 1
set rP [hk_row 0 $yP $FP $botP $topP {n vdd}]
set ::HK_SDLI 0
hk_nwell_row $rP
# R1: its length split into an even number of segments of at most 10 um (both ends then come out at the
# bottom, next to the NMOS row's tracks); bottom contacts level with the NMOS diffusion, 2 um apart, 3 um
# left of the rows
set R [hk_res_series $CELL XR1 -3.0 0.0]
dict with R {}
if {$rsub ne "vss"} {error "R1 body on $rsub: the segments sit on the substrate (vss)"}
set xs [lindex $segx 0]
# ends down to the NMOS row's tracks (vss: its tap track); the signal track is drawn from the resistor
set ytr [dict create]
foreach t [dict get $rN tracks] { dict set ytr [lindex $t 0] [lindex $t 1] }
foreach i [list 0 [expr {$nseg-1}]] net [list $ra $rb] {
    if {![dict exists $ytr $net]} {error "R1 net $net has no track in the NMOS row"}
    set x [lindex $segx $i]; set yt [dict get $ytr $net]
    hk_rect m1 [expr {$x-0.2}] [expr {$oy+[lindex $B 3]}] [expr {$x+0.2}] $yt
    hk_via1 $x $yt
    hk_track_use $net $yt [expr {$x-0.2}]
}
hk_wire_cell $CELL [list $rN $rP] $::HK_PORTS($CELL) [expr {$xs - 1.0}]
hk_tagprop hk_order_n $rN
hk_tagprop hk_order_p $rP
property hk_res "$nseg x $lseg"
hk_finish $CELL
puts "bias: rows $oN (MB1 A, MB2 B) / $oP (MP1 A, MP2 B), R1 as $nseg x L=$lseg, bbox [hk_cellbbox]"
quit -noprompt
