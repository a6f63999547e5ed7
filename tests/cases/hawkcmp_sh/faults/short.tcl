# Plants: the held node g shorted to its neighbour d (the switch S1's other side): a metal2 bridge in the top cell between sh_boot's g and d port stubs, 0.3 um right of sh_boot's port edge.
# Magic Tcl, run by blocks/hawkcmp_sh/tests/faults.sh in the copy's mag/ after `make layout`; the edited hawkcmp_sh is saved.
snap internal
units microns
load sh_boot
set pp [property hk_ports]; set xb [property hk_xb]
if {![dict exists $pp g] || ![dict exists $pp d] || $xb eq ""} { puts "HK_ERROR: sh_boot has no hk_ports g/d or hk_xb"; quit -noprompt }
load hawkcmp_sh
# sh_boot's instance (xbt): where its origin lies in the top cell (unmirrored placement)
set fh [open hawkcmp_sh.mag]; set txt [read $fh]; close $fh
if {![regexp -line {^use sh_boot\s+xbt\n(?:timestamp.*\n)?transform (\S+) \S+ (\S+) \S+ (\S+) (\S+)$} $txt -> a c e f] || $a != 1 || $e != 1} {
    puts "HK_ERROR: sh_boot instance xbt not found unmirrored in hawkcmp_sh.mag"; quit -noprompt }
set sc [expr {[regexp -line {^magscale 1 2$} $txt] ? 0.005 : 0.01}]
set ox [expr {$c*$sc}]; set oy [expr {$f*$sc}]
set yg [expr {$oy + [dict get $pp g]}]; set yd [expr {$oy + [dict get $pp d]}]
set x [expr {$ox + $xb + 0.3}]
select clear
box [format %.3f [expr {$x-0.1}]]um [format %.3f [expr {min($yg,$yd)-0.1}]]um [format %.3f [expr {$x+0.1}]]um [format %.3f [expr {max($yg,$yd)+0.1}]]um
paint metal2
puts "HK_FAULT short: metal2 bridge g (y [format %.3f $yg]) to d (y [format %.3f $yd]) at x [format %.3f $x] in hawkcmp_sh"
save hawkcmp_sh
quit -noprompt
