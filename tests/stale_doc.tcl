#!/usr/bin/env tclsh
# Just-past case of the stale-document check (flow/docs_fresh.tcl): a copy of the committed snapshot with ONE
# figure of FILE changed by one digit (tests/one_digit.tcl: the last digit of its first decimal number) must fail the comparison
# against the regenerated tree. Exits with the checker's code; prints what was changed.
# usage: tclsh tests/stale_doc.tcl SNAPSHOT_DIR FILE [FILE...]   (FILE: the one mutated, then the rest compared)
set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv snap target
set files [lrange $argv 1 end]
set tmp [file join [file dirname $snap] [file tail $snap].stale]
file delete -force $tmp; file copy $snap $tmp
source [file join $root tests one_digit.tcl]
set p [file join $tmp $target]
puts "stale_doc: [one_digit $p $p]"
set rc [catch {exec tclsh [file join $root flow docs_fresh.tcl] compare $tmp {*}$files 2>@1} out opts]
puts [regsub {\nchild process exited abnormally$} $out ""]
exit [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
