# bias: NMOS row (MNB, MNPB; p-tap), PMOS row (MPB; n-well + n-tap), and R1 as
# series xhigh_po segments (total L from the netlist) on the left, joined in metal1.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL bias
hk_load $CELL
set N {}; set P {}; set R {}
foreach d $::HK_DEVS($CELL) {
    set nm [lindex $d 0]
    if {[string match *res* [lindex $d 1]]} {set R $d; continue}
    if {[string match *pfet* [lindex $d 1]]} {
        set P [concat $P [hk_dev_fingers $CELL $nm P]]
    } else { set N [concat $N [hk_dev_fingers $CELL $nm N]] }
}
set rN [hk_row 0 3.0 $N {nb pb} {nb} {p vss}]
set y2 [hk_next_y0 [dict get $rN yhi] 1 1 1.0]
set rP [hk_row 0 $y2 $P {pb} {pb} {n vdd}]
hk_nwell_row $rP
# resistor: nets {a b sub}, L split into an even number of segments <= 20 um each
lassign $R rname rmodel rnets rp
lassign $rnets ra rb rsub
set L [dict get $rp l]
set nseg [expr {int(ceil($L/20.0))}]; if {$nseg % 2} {incr nseg}
set lseg [expr {$L/double($nseg)}]
set key res/$lseg
set here $::HK_CUR
load hk_scratch_gen
box 0um 0um 0um 0um
magic::gencell sky130::$rmodel gr w 0.35 l $lseg nx 1 m 1 guard 0 full_metal 1 vias 1
set rc [instance list celldef gr]
load $rc; save $rc; load $here
set g [hk_parse_mag $rc.mag]
set T {}; set B {}
foreach q [dict get $g metal1] { if {[lindex $q 1] > 0} {lappend T $q} else {lappend B $q} }
set T [hk_bbox $T]; set B [hk_bbox $B]
set ytrk1 -0.8; set ytrk2 -1.7
set oy [expr {0.0 - [lindex $B 1] + 0.45}]
set pitch 2.0
set xs [expr {-3.0 - ($nseg-1)*$pitch}]
for {set i 0} {$i < $nseg} {incr i} {
    set ox [expr {$xs + $i*$pitch}]
    hk_place $rc R1_$i $ox $oy
    lappend segx $ox
}
# series straps: top for (0,1),(2,3)..., bottom for (1,2),(3,4)...
for {set i 0} {$i < $nseg-1} {incr i} {
    set xa_ [expr {[lindex $segx $i] + [lindex $T 0]}]
    set xb_ [expr {[lindex $segx [expr {$i+1}]] + [lindex $T 2]}]
    if {$i % 2 == 0} { set q $T } else { set q $B }
    hk_rect m1 $xa_ [expr {$oy+[lindex $q 1]}] $xb_ [expr {$oy+[lindex $q 1]+0.4}]
}
# end terminals down to tracks: seg 0 -> net a (first), last seg -> net b
foreach i [list 0 [expr {$nseg-1}]] net [list $ra $rb] yt [list $ytrk1 $ytrk2] {
    set x [lindex $segx $i]
    hk_rect m1 [expr {$x-0.2}] [expr {$oy+[lindex $B 3]}] [expr {$x+0.2}] $yt
    hk_via1 $x $yt
}
set extra [dict create tracks [list [list $ra $ytrk1] [list $rb $ytrk2]] x1 0 x2 0]
hk_wire_cell $CELL [list $rN $rP $extra] $::HK_PORTS($CELL) [expr {$xs - 1.0}]
property hk_res "$nseg x $lseg"
hk_finish $CELL
puts "bias: R1 as $nseg x L=$lseg, bbox [hk_cellbbox]"
quit -noprompt
