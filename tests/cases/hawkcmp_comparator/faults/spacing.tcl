# Plants: in wilson_in (M1/M2 row) the end dummy finger r1D2 moved left so its gate poly is 0.15 um from finger r1A8's gate poly (poly.2 needs 0.21 um).
# Magic Tcl, run by blocks/hawkcmp_comparator/tests/faults.sh in the copy's mag/ after `make layout`; the edited wilson_in is saved.
snap internal
load wilson_in
# gate length of the row from the LVS netlist (M1 of wilson_in); internal unit = 0.005 um
set L ""
set f [open $::env(HK_NETLIST)]; set cur ""
while {[gets $f line] >= 0} {
    if {[regexp {^\.subckt (\S+)} $line -> cur]} continue
    if {$cur eq "wilson_in" && [regexp -nocase {^XM1 .* L=([0-9.]+)} $line -> L]} break
}
close $f
select cell r1A8; lassign [box values] ax1 ay1 ax2 ay2
select cell r1D2; lassign [box values] dx1 dy1 dx2 dy2
if {$L eq "" || $dx1 <= $ax1} { puts "HK_ERROR: spacing recipe could not find XM1 L or r1A8/r1D2" ; quit -noprompt }
set pitch [expr {$dx1 - $ax1}]
set move [expr {$pitch - round($L*200) - 30}]
move w $move
select cell r1D2; lassign [box values] nx1 ny1 nx2 ny2
puts "HK_FAULT spacing: r1D2 moved left by [expr {$move*0.005}] um; gate-to-gate gap now [expr {($nx1-$ax1-round($L*200))*0.005}] um"
select clear
save wilson_in
quit -noprompt
