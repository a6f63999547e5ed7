#!/usr/bin/env tclsh
# make release VERSION=x.y: tags the clean, signed-off tree (nobody tags by hand), and refuses (exit 1, naming
# them) while the not-yet-met list holds an `open` row, an item of the brief not built or an escaping fault, or an
# `out of reach` row whose block's docs/attempts.md lacks the analysis or three measured attempts (checked again
# here: the list may be older than the record).
# usage: release.tcl -list docs/not_yet_met.md -version x.y [-dry-run 1] [-blocks DIR]
#   -dry-run 1: every check, no tag; -blocks: where <block>/docs/attempts.md lie (default blocks/; test cases)
source [file join [file dirname [info script]] lib.tcl]
set root [file dirname $::HK_FLOWDIR]
array set opt [list -list {} -version {} -dry-run 0 -blocks [file join $root blocks]]
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
set f $opt(-list); set version $opt(-version)
if {![file exists $f]} { puts stderr "release: $f missing: run make signoff first"; exit 2 }
set fh [open $f]; set t [read $fh]; close $fh
set refuse {}
foreach r [nym_rows $f] {
    set what "[dict get $r block] [dict get $r row] ([dict get $r source]): worst [dict get $r worst] [dict get $r unit] against [dict get $r limit]"
    if {[dict get $r status] eq "out of reach"} {
        set gap [attempts_gap [file join $opt(-blocks) [dict get $r block] docs attempts.md] [dict get $r row]]
        if {$gap ne ""} { lappend refuse "$what: marked out of reach, but $gap" }
    } else { lappend refuse "$what: [dict get $r status]" }
}
# the other sections: any table line is a refusal
foreach sec {"Items of the brief not built" "Planted faults that escape" "Blocks whose results this list lacks"} {
    set body [lindex [regexp -inline "## $sec\n(.*?)(\n## |\$)" $t] 1]
    set head 1
    foreach l [split $body \n] {
        if {![string match "|*" $l] || [string match "|---*" $l]} continue
        # the table's first line is its header
        if {$head} { set head 0; continue }
        lappend refuse "$sec: [string trim $l {| }]"
    }
}
if {[llength $refuse]} {
    puts stderr "release refused: $f holds [llength $refuse] item(s) not met:"
    foreach r $refuse { puts stderr "  $r" }
    exit 1
}
if {$version eq ""} { puts stderr "release: give VERSION=x.y"; exit 2 }
if {$opt(-dry-run)} { puts "release: v$version would be tagged (dry run)"; exit 0 }
if {[exec git status --porcelain] ne ""} { puts stderr "release: the tree has uncommitted changes"; exit 2 }
exec git tag -a v$version -m "hawkcmp v$version: signed off; the not-yet-met list holds only rows shown out of reach"
puts "release: tagged v$version"
