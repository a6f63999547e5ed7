#!/usr/bin/env tclsh
# make release VERSION=x.y: refuses (exit 1, naming the rows) while the not-yet-met list holds a row;
# otherwise tags the clean, signed-off tree (nobody tags by hand).
lassign $argv f version
if {![file exists $f]} { puts stderr "release: $f missing: run make signoff first"; exit 2 }
set fh [open $f]; set t [read $fh]; close $fh
set rows [lmap l [split $t \n] {expr {[string match "| *" $l] && ![string match "| Block |*" $l] ? $l : [continue]}}]
if {[llength $rows]} {
    puts stderr "release refused: $f holds [llength $rows] figure(s) not yet met:"
    foreach r $rows { puts stderr "  $r" }
    exit 1
}
if {![string match "*None: every brief figure*" $t]} { puts stderr "release: $f is not a generated list"; exit 2 }
if {$version eq ""} { puts stderr "release: give VERSION=x.y"; exit 2 }
if {[exec git status --porcelain] ne ""} { puts stderr "release: the tree has uncommitted changes"; exit 2 }
exec git tag -a v$version -m "hawkcmp v$version: signed off, nothing on the not-yet-met list"
puts "release: tagged v$version"
