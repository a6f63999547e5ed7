# sh_reg: regulation amplifier (MA common gate against MB, MNL/MN2/MP2 comparison, c2 out) and its
# bias (MP0 long device with gate on vss, MN0/MNB/MNP/MPP mirrors, MCVB decoupling vb).
# Two NMOS rows (p-tap vss) below two PMOS rows sharing one n-well (n-tap vdd under each row).
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL sh_reg
hk_load $CELL
proc F {d t} { return [hk_dev_units $::CELL $d $t 10] }
set rN2 [hk_row 0 0 [concat [F XMN0 N] [F XMNB N]] {nb vb} {nb} {p vss}]
set rN1 [hk_row 0 [hk_next_y0 [dict get $rN2 yhi] 3 1] [concat [F XMNP N] [F XMNL N] [F XMN2 N]] {pb c c2} {nb c} {p vss}]
set rP1 [hk_row 0 [hk_next_y0 [dict get $rN1 yhi] 3 1 1.0] [concat [F XMA P] [F XMB P] [F XMCVB P]] {c x vb} {vb} {n vdd}]
set rP2 [hk_row 0 [hk_next_y0 [dict get $rP1 yhi] 3 1] [concat [F XMP0 P] [F XMPP P] [F XMP2 P]] {nb pb c2} {vss pb} {n vdd}]
# one n-well over both PMOS rows
set xr [expr {max([dict get $rP1 x2], [dict get $rP2 x2])}]
set yt -1e9
foreach r [list $rP1 $rP2] { foreach e [dict get $r fingers] { lassign $e f g ox oy
    if {[dict exists $g nwell]} { set yt [expr {max($yt, $oy + [lindex [dict get $g nwell] 3])}] } } }
hk_rect nwell -1.0 [expr {[dict get $rP1 ylo]-0.3}] [expr {$xr+1.0}] [expr {max($yt, [dict get $rP2 yhi])}]
hk_wire_cell $CELL [list $rN2 $rN1 $rP1 $rP2] $::HK_PORTS($CELL)
hk_finish $CELL
puts "sh_reg: bbox [hk_cellbbox]"
quit -noprompt
