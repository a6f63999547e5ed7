#!/usr/bin/env tclsh
# Are the generated documents CI regenerates the committed ones? (a stale committed document fails CI)
#   docs_fresh.tcl snapshot DIR FILE...   copy each committed file (path from the repository's root) into DIR
#   docs_fresh.tcl compare DIR FILE...    each regenerated file must equal its copy in DIR byte for byte;
#                                         otherwise its first differing lines and exit 1
# FILE lists come from each block's Makefile (make print-ci-docs: flow/block.mk CI_DOCS): the documents that do
# not depend on the PVT set CI runs (physical note, LEF, CACE summary, the Verilog model's tt figures).
source [file join [file dirname [info script]] lib.tcl]
set root [file dirname $::HK_FLOWDIR]
lassign $argv mode dir
set files [lrange $argv 2 end]
if {$mode ni {snapshot compare} || $dir eq "" || ![llength $files]} { die "usage: docs_fresh.tcl snapshot|compare DIR FILE..." }
proc slurp {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
set bad 0
foreach f $files {
    set src [file join $root $f]; set cp [file join $dir $f]
    if {$mode eq "snapshot"} {
        if {![file exists $src]} { die "docs_fresh: $f is not committed (a document CI regenerates must be)" }
        file mkdir [file dirname $cp]; file copy -force $src $cp
        continue
    }
    if {![file exists $cp]} { die "docs_fresh: no snapshot of $f in $dir (run snapshot first)" }
    if {![file exists $src]} { puts "ERROR: $f was not regenerated (missing)"; incr bad; continue }
    set a [slurp $cp]; set b [slurp $src]
    if {$a eq $b} { puts "same: $f"; continue }
    incr bad
    puts "ERROR: $f differs from the committed one: regenerate it with the sign-off and commit it"
    # the first differing lines, committed (-) and regenerated (+)
    set la [split $a \n]; set lb [split $b \n]; set shown 0
    for {set i 0} {$i < max([llength $la], [llength $lb]) && $shown < 6} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            puts "  line [expr {$i+1}]:\n  - [lindex $la $i]\n  + [lindex $lb $i]"; incr shown
        }
    }
}
if {$mode eq "snapshot"} { puts "docs_fresh: [llength $files] committed document(s) kept in $dir"; exit 0 }
puts "docs_fresh: [expr {[llength $files]-$bad}] of [llength $files] regenerated document(s) equal the committed ones"
exit [expr {$bad ? 1 : 0}]
