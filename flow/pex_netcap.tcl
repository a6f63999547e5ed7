#!/usr/bin/env tclsh
# Per-net total wiring capacitance from the extracted netlist (every C element with one terminal
# on the net, R-network sub-nodes <net>.tN/.nN folded into the net; coupling counted in full).
# Output: one line per net: name, flat name, total fF, largest parts. A net not found is an error (exit 1).
# usage: pex_netcap.tcl netlist.spice NETS, NETS a Tcl dict {net {flat names tried in order}} from the
# block's Makefile (PEX_NETS): the flat name Magic gives a net is the subcell label of its driving port.
lassign $argv fnet nets
set f [open $fnet]; set lines [split [read $f] \n]; close $f
proc val {v} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)} $v -> m u]} {error "bad value $v"}
    switch -- [string tolower $u] { f {return $m} p {return [expr {$m*1e3}]} a {return [expr {$m*1e-3}]}
        "" {return [expr {$m*1e15}]} default {error "unit $u"} }
}
set names [dict create]
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    if {![llength $w]} continue
    set k [string index [lindex $w 0] 0]
    if {[string tolower [lindex $w 0]] eq ".subckt"} { foreach n [lrange $w 2 end] {dict set names $n 1} }
    if {$k in {C R}} { foreach n [lrange $w 1 2] {dict set names $n 1} }
    if {$k eq "X"} { foreach n [lrange $w 1 end] { if {[string first = $n] < 0} {dict set names $n 1} } }
}
# R-network sub-nodes fold into their net: <net>.nK / <net>.tK, repeatedly (xg.n1.n0 -> xg.n1). A suffix is
# stripped only when what remains is itself a node or a net asked for, so a net whose own name ends in .nK
# (xg.n1, the gain stage's n1) is not folded into its instance's name; a net asked for may have no main node
# left, only sub-nodes (x.n41 after PEX_RMIN merged its segments).
set asked [dict create]
foreach {n alts} $nets { foreach a $alts { dict set asked $a 1 } }
proc base {n} {
    while {[regexp {^(.*)\.[tn][0-9]+$} $n -> b] && ([dict exists $::names $b] || [dict exists $::asked $b])} { set n $b }
    return $n
}
set tot [dict create]; set part [dict create]
foreach l $lines {
    if {[string index $l 0] ne "C"} continue
    lassign [regexp -all -inline {\S+} $l] - a b v
    set a [base $a]; set b [base $b]; set x [val $v]
    foreach {p q} [list $a $b $b $a] {
        dict set tot $p [expr {([dict exists $tot $p] ? [dict get $tot $p] : 0) + $x}]
        if {$p ne $q} { dict set part $p $q [expr {([dict exists $part $p $q] ? [dict get $part $p $q] : 0) + $x}] }
        if {$p eq $q} break
    }
}
puts [format "%-5s %-9s %8s  %s" net flat "C/fF" "largest parts (fF; vss includes substrate)"]
foreach {n alts} $nets {
    set fl [lindex $alts 0]
    foreach a $alts { if {[dict exists $tot $a]} {set fl $a; break} }
    # a net asked for that the netlist does not hold fails the step (a report of n/a would go unnoticed)
    if {![dict exists $tot $fl]} { puts stderr "ERROR: pex_netcap: net $n ([join $alts {, }]) not found in $fnet"; exit 1 }
    set ps [lsort -real -decreasing -stride 2 -index 1 [dict get $part $fl]]
    set s ""
    foreach {q x} [lrange $ps 0 7] { append s [format "%s %.1f, " $q $x] }
    puts [format "%-5s %-9s %8.2f  %s" $n $fl [dict get $tot $fl] [string trimright $s ", "]]
}
