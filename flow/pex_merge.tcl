#!/usr/bin/env tclsh
# PEX_MODE=rcc: R from Magic extresist, C from the C-only extraction of the same flattened layout.
# usage: pex_merge.tcl rc.spice conly.spice out.spice
# extresist keeps each net's lumped C (to substrate, marked **FLOATING) on the net's main node and
# adds the distributed C of its R network as well, so C is counted about twice on resistive nets
# (Magic issue #550). Here every C element of the R+C netlist is dropped and the C elements of the
# C-only netlist (flat names identical: xd.out, xg.n1 ...) are put on the main nodes; R network and
# devices (terminals on .tN sub-nodes) stay as extresist wrote them. Any C-only node missing from
# the R+C netlist is an error (names must match exactly).
lassign $argv frc fc fout
proc rd {fn} { set f [open $fn]; set t [read $f]; close $f; return [split $t \n] }
set rc [rd $frc]; set cc [rd $fc]
set nodes [dict create]
foreach l $rc {
    set w [regexp -all -inline {\S+} $l]
    if {![llength $w]} continue
    set k [string toupper [string index [lindex $w 0] 0]]
    if {[string tolower [lindex $w 0]] eq ".subckt"} { foreach n [lrange $w 2 end] {dict set nodes $n 1} }
    if {$k eq "R"} { foreach n [lrange $w 1 2] {dict set nodes $n 1} }
    if {$k eq "X"} { foreach n [lrange $w 1 end] { if {[string first = $n] < 0} {dict set nodes $n 1} } }
}
set caps {}; set i 0; set miss {}
foreach l $cc {
    if {[string toupper [string index $l 0]] ne "C"} continue
    lassign [regexp -all -inline {\S+} $l] - a b v
    set ab {}
    foreach n [list $a $b] {
        # generated names: a_n3947_15616# in the C-only netlist, a_n3947_15616 after extresist
        if {![dict exists $nodes $n] && [dict exists $nodes [string trimright $n #]]} {set n [string trimright $n #]}
        # a net whose R network has no main node left (only .t0 .t1): C on its first sub-node
        set t [string trimright $n #]
        if {![dict exists $nodes $n] && [dict exists $nodes $t.t0]} {set n $t.t0}
        if {![dict exists $nodes $n] && $n ni $miss} {lappend miss $n}
        lappend ab $n
    }
    lassign $ab a b
    lappend caps "Cm[incr i] $a $b $v"
}
if {[llength $miss]} { puts stderr "pex_merge: C-only nodes not in the R+C netlist: $miss"; exit 1 }
set out {}; set dropped 0; set done 0
foreach l $rc {
    if {[string toupper [string index $l 0]] eq "C"} { incr dropped; continue }
    if {!$done && [regexp -nocase {^\.ends} $l]} { lappend out {*}$caps; set done 1 }
    lappend out $l
}
if {!$done} { puts stderr "pex_merge: no .ends in $frc"; exit 1 }
set f [open $fout w]; puts $f [join $out \n]; close $f
puts "pex_merge: dropped $dropped C of the R+C netlist, added [llength $caps] C of the C-only one"
