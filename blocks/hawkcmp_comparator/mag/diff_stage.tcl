# diff_stage: MN1/MN2 common-centroid (units of 2 fingers ABBA, fingers AABBBBAA) with dummy
# transistors at both ends,
# tail MT below, PMOS load MP1/MP2 on top (n-well with n-tap), p-tap strip under MT.
# wider track pitch than the default 0.9: less coupling on d1/d2 (n1/n2), the slow nodes
set ::HK_PITCH 1.5
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL diff_stage
# Pair fingers in units of two fingers of one device (kit device nf=2: S D S, the drain strip
# shared by both fingers, so d1/d2 see half the drain diffusion of single fingers). Unit order
# AB BA ... mirrored (n=4 per device: A B B A units = AABBBBAA fingers): common centroid.
proc cc_order {nu} {
    # common-centroid order of 2*nu units, nu per device (nu even): ABBA BAAB ...
    if {$nu % 2} {error "MN1/MN2: nf must be a multiple of 4 for nf=2 units in common centroid"}
    set s ""
    for {set i 0} {$i < $nu/2} {incr i} { append s [expr {$i % 2 ? "BAAB" : "ABBA"}] }
    return $s
}
hk_load $CELL
set A [hk_dev_fingers $CELL XMN1 A]; set B [hk_dev_fingers $CELL XMN2 B]
if {[llength $A] != [llength $B] || [llength $A] % 2} {error "MN1/MN2 need equal even nf"}
set nu [expr {[llength $A]/2}]
set ord [cc_order $nu]
if {[string length $ord] != 2*$nu} {error "unit order $ord for $nu units per device"}
set fl {}; set ia 0; set ib 0
lassign [lindex $A 0] m w l
set DM [hk_dummy_fingers $CELL $w $l]
lappend fl [concat [lindex $DM 0] XMD_L D]
foreach c [split $ord ""] {
    if {$c eq "A"} {set f [lindex $A 0]; incr ia; set dn XMN1} else {set f [lindex $B 0]; incr ib; set dn XMN2}
    lassign $f model fw fl_ S G D
    lappend fl [list $model $fw $fl_ $S $G $D ${dn}_[expr {$c eq "A" ? $ia : $ib}] $c 2]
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
puts "diff_stage: pair unit order $ord (nf=2 units) bbox [hk_cellbbox]"
quit -noprompt
