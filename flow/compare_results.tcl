#!/usr/bin/env tclsh
# Compares the figures two result files share (same row, same conditions): exit 1 if any differs by
# more than a relative tolerance (or an absolute one of 1e-12 for figures near zero).
# usage: compare_results.tcl A.txt B.txt [reltol]
source [file join [file dirname [info script]] lib.tcl]
lassign $argv fa fb tol
if {$tol eq ""} { set tol 1e-3 }
foreach r [read_results $fa] { lassign $r p cd v; set a([list $p [lsort -stride 2 $cd]]) $v }
set n 0; set bad 0
foreach r [read_results $fb] {
    lassign $r p cd v
    set k [list $p [lsort -stride 2 $cd]]
    if {![info exists a($k)]} continue
    incr n
    foreach x $a($k) y $v {
        if {![string is double -strict $x] || ![string is double -strict $y] || abs($x-$y) > max($tol*abs($x), 1e-12)} {
            puts "differs: $p $cd: $a($k) vs $v"; incr bad; break
        }
    }
}
if {!$n} { puts "no figure in common"; exit 1 }
puts "$n figures compared, $bad differ by more than [expr {$tol*100}] %"
exit [expr {$bad ? 1 : 0}]
