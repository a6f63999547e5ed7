#!/usr/bin/env tclsh
# Are the generated documents CI regenerates the committed ones? (a stale committed document fails CI)
#   docs_fresh.tcl snapshot DIR FILE...   copy each committed file (path from the repository's root) into DIR
#   docs_fresh.tcl compare DIR FILE...    each regenerated file must equal its copy in DIR byte for byte;
#                                         otherwise its first differing lines and exit 1
#   docs_fresh.tcl same-results COMMITTED_ROWS RUN_ROWS [COMMITTED GENERATED]...
#                                         when the run's rows come from the same results as the committed rows
#                                         (their first line: the PVT sets and Monte Carlo draws), each pair must be
#                                         equal byte for byte (rows, datasheet, fault outcomes); otherwise it says
#                                         why it does not compare (a block signed off at a larger set than CI's)
# FILE lists come from each block's Makefile (make print-ci-docs: flow/block.mk CI_DOCS): the documents that do
# not depend on the PVT set CI runs (physical note, LEF, CACE summary, the Verilog model's tt figures).
source [file join [file dirname [info script]] lib.tcl]
set root [file dirname $::HK_FLOWDIR]
lassign $argv mode dir
set files [lrange $argv 2 end]
proc slurp {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
# is the regenerated file G the committed C? If not: the message and their first differing lines (committed -, new +)
proc same {c g msg} {
    set a [slurp $c]; set b [slurp $g]
    if {$a eq $b} { return 1 }
    puts "ERROR: $msg"
    set la [split $a \n]; set lb [split $b \n]; set shown 0
    for {set i 0} {$i < max([llength $la], [llength $lb]) && $shown < 6} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { puts "  line [expr {$i+1}]:\n  - [lindex $la $i]\n  + [lindex $lb $i]"; incr shown }
    }
    return 0
}
if {$mode eq "same-results"} {
    lassign $argv - crows rrows
    set pairs [list $crows $rrows {*}[lrange $argv 3 end]]
    foreach f $pairs { if {![file exists $f]} { die "docs_fresh: $f not found" } }
    if {[first_line $crows] ne [first_line $rrows]} {
        puts "docs_fresh: not compared: the committed rows come from other results than this run's\n  committed: [first_line $crows]\n  this run:  [first_line $rrows]"
        exit 0
    }
    set bad 0
    foreach {c g} $pairs {
        if {[same $c $g "$c differs from this run's $g (same results behind both): regenerate it with the sign-off"]} { puts "same: $c" } else { incr bad }
    }
    puts "docs_fresh: [expr {[llength $pairs]/2 - $bad}] of [expr {[llength $pairs]/2}] committed document(s) equal this run's (same results: [first_line $crows])"
    exit [expr {$bad ? 1 : 0}]
}
if {$mode ni {snapshot compare} || $dir eq "" || ![llength $files]} { die "usage: docs_fresh.tcl snapshot|compare DIR FILE... | same-results ROWS ROWS [FILE FILE]..." }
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
    if {[same $cp $src "$f differs from the committed one: regenerate it with the sign-off and commit it"]} { puts "same: $f" } else { incr bad }
}
if {$mode eq "snapshot"} { puts "docs_fresh: [llength $files] committed document(s) kept in $dir"; exit 0 }
puts "docs_fresh: [expr {[llength $files]-$bad}] of [llength $files] regenerated document(s) equal the committed ones"
exit [expr {$bad ? 1 : 0}]
