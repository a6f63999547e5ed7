# diff_stage: MN1/MN2 common-centroid (ABBA BAAB) with dummy gates at both ends,
# tail MT below, PMOS load MP1/MP2 on top (n-well with n-tap), p-tap strip under MT.
# wider track pitch than the default 0.9: less coupling on d1/d2 (n1/n2), the slow nodes
set ::HK_PITCH 1.5
source [file join [file dirname [info script]] hk_lib.tcl]
hk_read_netlist
set CELL diff_stage
proc cc_order {n} {
    # common-centroid order for two devices of n fingers each (n even): ABBA BAAB ...
    set s ""
    for {set i 0} {$i < $n/2} {incr i} { append s [expr {$i % 2 ? "BAAB" : "ABBA"}] }
    return $s
}
hk_load $CELL
set A [hk_dev_fingers $CELL XMN1 A]; set B [hk_dev_fingers $CELL XMN2 B]
if {[llength $A] != [llength $B] || [llength $A] % 2} {error "MN1/MN2 need equal even nf"}
set ord [cc_order [llength $A]]
set fl {}; set ia 0; set ib 0
lassign [lindex $A 0] m w l
set DM [hk_dummy_fingers $CELL $w $l]
lappend fl [concat [lindex $DM 0] XMD_L D]
foreach c [split $ord ""] {
    if {$c eq "A"} {lappend fl [lindex $A $ia]; incr ia} else {lappend fl [lindex $B $ib]; incr ib}
}
lappend fl [concat [lindex $DM 1] XMD_R D]
set rT [hk_row 0 0 [hk_dev_fingers $CELL XMT T] {tail} {nb} {p vss}]
set y1 [hk_next_y0 [dict get $rT yhi] 3 1]
set rD [hk_row 0 $y1 $fl {out outd tail} {inp inn vss} {p vss}]
set y2 [hk_next_y0 [dict get $rD yhi] 2 1 1.0]
set P [concat [hk_dev_fingers $CELL XMP1 P] [hk_dev_fingers $CELL XMP2 Q]]
# load row right-aligned with the pair row: its out/outd tracks then run only to the ports
set xP [expr {[dict get $rD x2] - [hk_row_width $P]}]
set rP [hk_row $xP $y2 $P {out outd} {outd} {n vdd}]
hk_nwell_row $rP
hk_wire_cell $CELL [list $rT $rD $rP] {vdd vss inp inn nb out outd}
hk_tagprop hk_order_pair $rD
hk_finish $CELL
puts "diff_stage: pair order $ord bbox [hk_cellbbox]"
quit -noprompt
