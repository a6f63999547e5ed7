# diff_stage: pair MN1/MN2 as single-finger units (a short-L kit device of nf=2 staggers its gate
# contacts top and bottom), two rows in a cross-coupled common centroid (row 1 ABBA.., row 2 BAAB..), real dummy
# transistors at both ends of each row; tail MT below, PMOS load MP1/MP2 on top (n-well, n-tap).
# wider track pitch than the default 0.9: less coupling on d1/d2 (out/outd), the slow nodes
set ::HK_PITCH 1.5
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL diff_stage
hk_load $CELL
set A [hk_dev_fingers $CELL XMN1 A]; set B [hk_dev_fingers $CELL XMN2 B]
set nu [llength $A]
if {$nu != [llength $B] || $nu % 4} {error "MN1/MN2: finger counts must be equal and a multiple of 4 (two rows of ABBA groups)"}
lassign [lindex $A 0] m w l
set DM [hk_dummy_fingers $CELL $w $l 4]
# row 1: ABBA ABBA ..., row 2: BAAB BAAB ... (each row symmetric; the two rows mirror each other)
set rows {}; set ia 0; set ib 0; set idm 0
foreach pat {ABBA BAAB} {
    set fl [list [concat [lindex $DM $idm] XMD_[incr idm] D]]
    foreach c [split [string repeat $pat [expr {$nu/4}]] ""] {
        if {$c eq "A"} { lappend fl [lindex $A $ia]; incr ia } else { lappend fl [lindex $B $ib]; incr ib }
    }
    lappend fl [concat [lindex $DM $idm] XMD_[incr idm] D]
    lappend rows $fl
}
# tail: MT and MT2, both gates on tg (the bias), interleaved
set T1 [hk_dev_fingers $CELL XMT T]; set T2 [hk_dev_fingers $CELL XMT2 T]
set TF {}; foreach a $T1 b $T2 { if {$a ne ""} {lappend TF $a}; if {$b ne ""} {lappend TF $b} }
# two rows (the tail's long units would otherwise set the cell's width)
set h [expr {[llength $TF]/2}]
set rT0 [hk_row 0 0 [lrange $TF 0 $h-1] {tail} {tg} {p vss}]
set rT [hk_row 0 [hk_next_y0 [dict get $rT0 yhi] 1 1] [lrange $TF $h end] {tail} {tg} {p vss}]
set y1 [hk_next_y0 [dict get $rT yhi] 3 1]
# pair fingers with li-only strips: most of d1/d2's wiring C was drain-to-source metal1 inside them
set ::HK_SDLI 1
set rD1 [hk_row 0 $y1 [lindex $rows 0] {tail out outd} {inp inn vss} {p vss}]
set y2 [hk_next_y0 [dict get $rD1 yhi] 3 1]
set rD2 [hk_row 0 $y2 [lindex $rows 1] {tail out outd} {inp inn vss} {p vss}]
set ::HK_SDLI 0
set y3 [hk_next_y0 [dict get $rD2 yhi] 2 1 1.0]
set P [concat [hk_dev_fingers $CELL XMP1 P] [hk_dev_fingers $CELL XMP2 Q]]
# load row right-aligned with the pair rows: its out/outd tracks then run only to the ports
set xP [expr {max([dict get $rD1 x1], [dict get $rD1 x2] - [hk_row_width $P])}]
set rP [hk_row $xP $y3 $P {out outd} {outd} {n vdd}]
hk_nwell_row $rP
# RX, the clamp between the pair's outputs (when the netlist has one): series segments above the load row, each end
# taken down in metal3 (over the row) to the row's out/outd tracks below it: metal1 or metal2 there would cross the
# row's own wiring
if {[lsearch -nocase -index 0 $::HK_DEVS($CELL) XRX] >= 0} {
    set R [hk_res_series $CELL XRX [expr {[dict get $rP x2] - 1.0}] [expr {[dict get $rP yhi] + 0.8}] 7.0]
    dict with R {}
    if {$rsub ne "vss"} {error "RX body on $rsub: the segments sit on the substrate (vss)"}
    set ytr [dict create]
    foreach t [dict get $rP tracks] { dict set ytr [lindex $t 0] [lindex $t 1] }
    set yc [expr {$oy + ([lindex $B 1] + [lindex $B 3])/2.0}]
    foreach i [list 0 [expr {$nseg-1}]] net [list $ra $rb] {
        if {![dict exists $ytr $net]} {error "RX net $net has no track in the load row"}
        set x [lindex $segx $i]; set yt [dict get $ytr $net]
        hk_via1 $x $yc; hk_via2 $x $yc
        hk_rect m3 [expr {$x-0.15}] $yt [expr {$x+0.15}] $yc
        hk_via2 $x $yt
    }
    puts "diff_stage: RX as $nseg x L=$lseg at x [format %.2f [lindex $segx 0]] .. [format %.2f [lindex $segx end]]"
}
hk_wire_cell $CELL [list $rT0 $rT $rD1 $rD2 $rP] {vdd vss inp inn tg out outd}
hk_tagprop hk_order_pair1 $rD1
hk_tagprop hk_order_pair2 $rD2
hk_finish $CELL
puts "diff_stage: pair rows [string repeat ABBA [expr {$nu/4}]] / [string repeat BAAB [expr {$nu/4}]] bbox [hk_cellbbox]"
quit -noprompt
