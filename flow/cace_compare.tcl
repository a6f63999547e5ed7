#!/usr/bin/env tclsh
# Compares CACE's figures (summary.md, tt 1.8 V 27 C) with the Tcl runner's at the same conditions.
# usage: cace_compare.tcl DATASHEET CACE_SUMMARY RESULTS "rows"
# Agreement: within 1 % or within 1 % of the row's limit (a figure near zero, e.g. a trip error of
# 0.06 nA, differs by the bisection's last step), and the same status (CACE's Pass/Fail against the Tcl
# runner's figures at tt held against the same limits). Exit 1 on any disagreement.
source [file join [file dirname [info script]] lib.tcl]
lassign $argv fds fsum fres rows
set ds [read_datasheet $fds]
set fh [open $fsum]; set sum [read $fh]; close $fh
set res [read_results $fres]
set scale {nA 1e9 uA 1e6 ns 1e9 us 1e6 fJ 1e15 kohm 1e-3 ohm 1 V 1 V/V 1 {} 1}
set bad 0
foreach name $rows {
    set p [dict get $ds parameters $name]
    lassign [row_spec $name $p] rname spec
    set unit [expr {[dict exists $p unit] ? [dict get $p unit] : ""}]
    set sc [dict get $scale $unit]
    # CACE: the value in the row's Min Value or Max Value column (whichever the row has)
    if {![regexp -line "^\\| \[^|\]*\\| ngspice +\\| $rname +\\|(.*)$" $sum -> rest]} { puts "$name: not in CACE summary"; incr bad; continue }
    set cols [lmap c [split $rest |] {string trim $c}]
    # {side value} for each side CACE reports
    set vals {}
    foreach {side c} [list min [lindex $cols 1] max [lindex $cols 5]] { if {[regexp {^(-?[0-9.]+)} $c -> v]} { lappend vals $side $v } }
    if {![llength $vals]} { puts "$name: CACE gave no figure"; incr bad; continue }
    # ours: every line of the row at tt 1.8 27 (the worst on the limit's side, as CACE reports)
    set col [lsearch [dict get $p tool ngspice variables] $rname]
    set ours {}
    foreach r $res {
        lassign $r pn cd v
        if {$pn ne $name || [dict get $cd corner] ne "tt" || [dict get $cd Vvdd] != 1.8 || [dict get $cd temperature] != 27} continue
        lappend ours [expr {[lindex $v $col]*$sc}]
    }
    if {![llength $ours]} { puts "$name: no tt result from the Tcl runner"; incr bad; continue }
    set lim 0
    foreach k {minimum maximum} { if {[dict exists $spec $k value] && [string is double -strict [dict get $spec $k value]]} { set lim [expr {max($lim, abs([dict get $spec $k value]))}] } }
    set ok 1; set txt {}
    foreach {side c} $vals {
        set o [tcl::mathfunc::$side {*}$ours]
        if {abs($c-$o) > max(0.01*abs($o), 0.01*$lim)} { set ok 0 }
        lappend txt "$side: CACE $c, Tcl runner [format %.4g $o] $unit"
    }
    # status: ours at tt against the row's limits, beside CACE's
    set st Pass
    foreach o $ours {
        if {[dict exists $spec minimum value] && [string is double -strict [dict get $spec minimum value]] && $o < [dict get $spec minimum value]} { set st Fail }
        if {[dict exists $spec maximum value] && [string is double -strict [dict get $spec maximum value]] && $o > [dict get $spec maximum value]} { set st Fail }
    }
    set cst [expr {[regexp {Fail} $rest] ? "Fail" : ([regexp {Pass} $rest] ? "Pass" : "?")}]
    if {$cst ne $st} { set ok 0 }
    lappend txt "status: CACE $cst, Tcl runner $st"
    puts [format "%-14s %-60s %s" $name [join $txt "; "] [expr {$ok ? "agree" : "DISAGREE"}]]
    if {!$ok} { incr bad }
}
if {$bad} { puts "cace-compare: $bad row(s) disagree"; exit 1 }
puts "cace-compare: CACE and the Tcl runner agree on [llength $rows] rows at tt"
