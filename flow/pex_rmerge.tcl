#!/usr/bin/env tclsh
# PEX_RMIN (block Makefile, ohms; default 0 = off): shorts every extracted resistor below it, merging its two
# nodes (a port name survives a merge). extresist writes hundreds of sub-ohm to few-ohm segments on wide
# metal (plates, supply straps); with nA-uA currents they drop microvolts, but their ps time constants make
# the transient solver crawl. Measured on hawkcmp_sh (1043 resistors, 471 below 10 ohm): a hold deck at ff
# ran 2x faster and moved 1.6 nA (of 120); merging below 100 ohm moved it 10 nA, so 10 is the setting there.
# usage: pex_rmerge.tcl IN.spice OUT.spice RMIN
lassign $argv fin fout rmin
if {$rmin eq "" || ![string is double -strict $rmin]} { puts stderr "usage: pex_rmerge.tcl IN OUT RMIN"; exit 2 }
set f [open $fin]; set txt [regsub -all {\n\+} [read $f] " "]; close $f
proc val {v} {
    if {![regexp -nocase {^([0-9.eE+-]+)(meg|[kmunpf])?} $v -> x s]} { error "bad value $v" }
    return [expr {$x * [dict get {"" 1 k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $s]]}]
}
array set par {}
proc root {x} { global par; while {[info exists par($x)]} { set x $par($x) }; return $x }
proc rank {x} {
    global ports
    if {$x in $ports} { return 3 }
    if {![string match *.t* $x] && ![string match a_* $x]} { return 2 }
    return 1
}
set ports {}
set lines [split $txt \n]
foreach l $lines { if {[regexp -nocase {^\.subckt \S+ (.*)$} $l -> p]} { set ports $p } }
set n 0
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    if {[string toupper [string index [lindex $w 0] 0]] ne "R" || [val [lindex $w 3]] >= $rmin} continue
    set a [root [lindex $w 1]]; set b [root [lindex $w 2]]
    if {$a eq $b} continue
    # the surviving name: a port, else a plain net name (g, d, xbt/sg) over extresist's sub-nodes (g.t3) and
    # Magic's generated names (a_123_45#), so benches that probe named nets still find them
    if {[rank $b] > [rank $a]} { lassign [list $b $a] a b }
    set par($b) $a; incr n
}
set out {}
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    set k [string toupper [string index [lindex $w 0] 0]]
    if {$k in {R C}} {
        if {$k eq "R" && [val [lindex $w 3]] < $rmin} continue
        set a [root [lindex $w 1]]; set b [root [lindex $w 2]]
        if {$a eq $b} continue
        lappend out [join [lreplace $w 1 2 $a $b]]
    } elseif {$k eq "X"} {
        set nw [list [lindex $w 0]]
        foreach t [lrange $w 1 end-1] { lappend nw [expr {[string first = $t] < 0 ? [root $t] : $t}] }
        lappend out [join [concat $nw [lindex $w end]]]
    } else { lappend out $l }
}
set f [open $fout w]; puts $f [join $out \n]; close $f
puts "pex_rmerge: $n resistors below $rmin ohm shorted"
