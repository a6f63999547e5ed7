# gain_stage: NMOS row (p-tap strip) below, PMOS row (n-well, n-tap strip) above.
# wider track pitch than the default 0.9: less coupling on d1/d2 (n1/n2), the slow nodes
set ::HK_PITCH 1.5
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL gain_stage
hk_load $CELL
set N {}; set P {}
# finger order: the high-impedance input side (MP18 on in, n1 = MP18/MN19 drains, MN20 gate) at
# the right, next to the ports, so in/n1 tracks are short; output inverter at the far left
set ord {}
foreach nm {XMP22 XMP21 XMP18R XMP18 XMN23 XMN19R XMN20 XMN19} {
    foreach d $::HK_DEVS($CELL) { if {[string equal -nocase [lindex $d 0] $nm]} {lappend ord $d} }
}
if {[llength $ord] != [llength $::HK_DEVS($CELL)]} {error "gain_stage device list changed"}
foreach d $ord {
    set nm [lindex $d 0]
    if {[string match *pfet* [lindex $d 1]]} {
        set P [concat $P [hk_dev_fingers $CELL $nm P]]
    } else { set N [concat $N [hk_dev_fingers $CELL $nm N]] }
}
# track lists from the nets actually used
proc nets_of {fl which} {
    set s {}
    foreach f $fl {
        lassign $f m w l S G D
        if {$which eq "sd"} {set l2 [list $S $D]} else {set l2 [list $G]}
        foreach n $l2 { if {[lsearch $s $n] < 0} {lappend s $n} }
    }
    return $s
}
set nbN [lsearch -all -inline -not [nets_of $N sd] vss]
set rN [hk_row 0 0 $N $nbN [nets_of $N g] {p vss}]
set nbP [lsearch -all -inline -not [nets_of $P sd] vdd]
set y2 [hk_next_y0 [dict get $rN yhi] [llength $nbP] 1 1.0]
set rP [hk_row 0 $y2 $P $nbP [nets_of $P g] {n vdd}]
hk_nwell_row $rP
hk_wire_cell $CELL [list $rN $rP] $::HK_PORTS($CELL)
hk_finish $CELL
puts "gain_stage: bbox [hk_cellbbox]"
quit -noprompt
