#!/usr/bin/env tclsh
# One committed figure a digit off, for the stale-document cases: copies IN to OUT with the last digit of the first
# decimal number outside comment lines (#) changed (d -> d+1 mod 10), and prints the change.
# usage: tclsh tests/one_digit.tcl IN OUT
proc one_digit {in out} {
    set fh [open $in rb]; set t [read $fh]; close $fh
    set off 0
    foreach l [split $t \n] {
        if {[string index $l 0] ne "#" && [regexp -indices {[0-9]+\.[0-9]+} $l r]} {
            set i [expr {$off + [lindex $r 1]}]; set d [string index $t $i]; set nd [expr {($d + 1) % 10}]
            set was [string range $t [expr {$off + [lindex $r 0]}] $i]
            set fh [open $out wb]; puts -nonewline $fh [string replace $t $i $i $nd]; close $fh
            return "[file tail $in]: $was -> [string range $was 0 end-1]$nd"
        }
        incr off [expr {[string length $l] + 1}]
    }
    error "one_digit: no decimal figure in $in"
}
if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} { puts stderr "usage: one_digit.tcl IN OUT"; exit 2 }
    puts [one_digit {*}$argv]
}
