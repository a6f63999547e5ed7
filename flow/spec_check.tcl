#!/usr/bin/env tclsh
# Compares the project against the brief's table as data (spec/brief.tsv, whose header explains each kind): the
# datasheets' limits and brief keys, the PVT and Monte Carlo sets, and the bench conditions behind the figures.
# Limits the brief does not fix come from spec/project_limits.tsv (set once, when the row was made): every datasheet
# limit must be on one of the two files, at the same figure.
# usage: spec_check.tcl [-brief spec/brief.tsv] [-own spec/project_limits.tsv] [-lib flow/lib.tcl] [-datasheet <yaml>]...
#   (default: every blocks/<cell>/cace/<cell>.yaml; a datasheet's benches are read from its templates/ folder)
# One line per check, "ok" or "MISMATCH" with the brief's value and the project's; exit 0 when everything matches,
# 1 on any mismatch, 2 on bad input.
set root [file dirname [file dirname [file normalize [info script]]]]
# the library first (a copy may be given): it brings die, read_datasheet, pvt_set and mc_set
set lib $root/flow/lib.tcl
foreach {k v} $argv { if {$k eq "-lib"} { set lib $v } }
if {![file exists $lib]} { puts stderr "ERROR: flow library $lib not found"; exit 2 }
source $lib
set brief $root/spec/brief.tsv; set own $root/spec/project_limits.tsv; set yamls {}
if {[llength $argv] % 2} { die "options take one value each: $argv" }
foreach {k v} $argv {
    switch -- $k { -brief { set brief $v } -own { set own $v } -lib {} -datasheet { lappend yamls $v } default { die "unknown option $k" } }
}
if {![llength $yamls]} { set yamls [lmap d [lsort [glob -nocomplain -type d $root/blocks/*]] {
    expr {[file exists [set y $d/cace/[file tail $d].yaml]] ? $y : [continue]} }] }
foreach y $yamls {
    set ds [read_datasheet $y]; set b [dict get $ds name]
    if {[info exists DS($b)]} { die "two datasheets for block $b" }
    set DS($b) $ds; set DIR($b) [file dirname $y]
}
set blocks [lsort [array names DS]]

# a value or "missing"; equal as numbers when both are numbers; a row's bench template as text
proc dget {d args} { expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : "missing"} }
proc num {x} { string is double -strict $x }
proc same {a b} { expr {[num $a] && [num $b] ? $a == $b : $a eq $b} }
# PVT points {corner vdd temp} (anything after them ignored)
proc point_eq {a b} { expr {[lindex $a 0] eq [lindex $b 0] && [same [lindex $a 1] [lindex $b 1]] && [same [lindex $a 2] [lindex $b 2]]} }
proc template {b p} {
    set f $::DIR($b)/templates/[dget $p tool ngspice template]
    if {![file exists $f]} { die "$b: template $f not found" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
# a condition that enumerates several values is a list: max() and min() take lists too in bench expressions
proc tcl::mathfunc::max {args} { lindex [lsort -real [concat {*}$args]] end }
proc tcl::mathfunc::min {args} { lindex [lsort -real [concat {*}$args]] 0 }
set nchecks 0; set bad 0
proc check {ok what want have {words ""}} {
    incr ::nchecks
    if {$ok} { puts [format "%-9s %s: brief %s, project %s" ok $what $want $have]; return }
    incr ::bad
    puts [format "%-9s %s: brief %s, project %s%s" MISMATCH $what $want $have [expr {$words eq "" ? "" : "  (brief: \"$words\")"}]]
}

# --- the brief table: fixed columns per kind (the last is the brief's words); anything else is bad input
if {![file exists $brief]} { die "brief table $brief not found" }
set fh [open $brief]; set lines [split [read $fh] \n]; close $fh
set ncol {limit 7 corner 5 range 6 mc 4 bench 7}
foreach k [dict keys $ncol] { set B($k) {} }
set n 0
foreach line $lines {
    incr n
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set f [split $line \t]; set kind [lindex $f 0]; set f [lrange $f 1 end]; set at "$brief:$n"
    if {![dict exists $ncol $kind] || [llength $f] != [dict get $ncol $kind] - 1 || [string trim [lindex $f end]] eq ""} {
        die "$at: malformed line (kind and tab-separated columns: $ncol, the brief's words last): $line" }
    lassign $f a b c d
    switch -- $kind {
        limit - bench {
            if {![info exists DS($a)]} { die "$at: unknown block '$a' (datasheets: $blocks)" }
            if {![dict exists $DS($a) parameters $b]} { die "$at: block $a has no row '$b'" }
            if {$kind eq "limit" && ($c ni {minimum maximum} || ![num $d])} { die "$at: malformed limit: $line" }
        }
        corner { if {$a ni [all_corners]} { die "$at: unknown corner '$a' (valid: [all_corners])" }
            foreach x [list $b $c] { if {$x ne "typical" && ![num $x]} { die "$at: '$x' is not a number or typical" } } }
        range { if {$a ni {supply temperature} || ![num $b] || ![num $c]} { die "$at: malformed range: $line" }
            set RANGE($a) [list $b $c] }
        mc { if {!($a eq "runs" && [string is integer -strict $b]) && "$a $b" ne "seed fixed"} {
                die "$at: an mc line is 'runs N' or 'seed fixed': $line" }
            set MC($a) $b; set MCW($a) [lindex $f end] }
    }
    lappend B($kind) $f
}
foreach {v l} {RANGE(supply) "range supply" RANGE(temperature) "range temperature" MC(runs) "mc runs" MC(seed) "mc seed"} {
    if {![info exists $v]} { die "$brief has no '$l' line" } }
if {![llength $B(corner)]} { die "$brief has no corner lines" }

# --- limits, and the brief keys both ways (a row's brief figure: its maximum when it has one, else its one side)
set fig {}
foreach l $B(limit) {
    lassign $l b row side val unit words
    set spec [lindex [row_spec $row [dict get $DS($b) parameters $row]] 1]
    check [same [dget $spec $side value] $val] "limit $b $row $side" "$val $unit" [dget $spec $side value] $words
    if {$side eq "maximum" || ![dict exists $fig $b $row]} { dict set fig $b $row [list $val $words] }
}
foreach b $blocks {
    dict for {row p} [dict get $DS($b) parameters] {
        if {![dict exists $p brief] && ![dict exists $fig $b $row]} continue
        lassign [dget $fig $b $row] want words
        if {$want eq "missing"} { set want "no limit line" }
        check [same $want [dget $p brief]] "brief key $b $row" $want [dget $p brief] $words
    }
}

# --- limits the brief does not fix: each on the project's own list at the figure it was made with, and every
# datasheet limit on one of the two lists (a new row registers its limit once; a limit eased later is a mismatch)
if {![file exists $own]} { die "project limits $own not found" }
set fh [open $own]; set n 0; set OWN {}
foreach line [split [read $fh] \n] {
    incr n
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set f [split $line \t]
    if {[llength $f] != 6 || [lindex $f 2] ni {minimum maximum} || ![num [lindex $f 3]]} { die "$own:$n: malformed line (block row side value unit why): $line" }
    lassign $f b row side val unit why
    if {![info exists DS($b)] || ![dict exists $DS($b) parameters $row]} { die "$own:$n: no datasheet row $b $row" }
    dict set OWN $b $row $side [list $val $unit $why]
}
close $fh
set INBRIEF {}; foreach l $B(limit) { lassign $l b row side; dict set INBRIEF $b $row $side 1 }
foreach b $blocks {
    dict for {row p} [dict get $DS($b) parameters] {
        if {![dict exists $p spec]} continue
        set spec [lindex [row_spec $row $p] 1]
        foreach side {minimum maximum} {
            set have [dget $spec $side value]
            if {[dict exists $INBRIEF $b $row $side]} continue
            if {[dict exists $OWN $b $row $side]} {
                lassign [dict get $OWN $b $row $side] val unit why
                check [same $have $val] "own limit $b $row $side" "$val $unit (set with the row)" $have $why
            } elseif {[num $have]} {
                check 0 "own limit $b $row $side" "none on spec/project_limits.tsv" $have
            }
        }
    }
}

# --- corners: the short and Monte Carlo sets are exactly the brief's corners (tt at the first datasheet's typical
# point; each datasheet's typical is checked below); the full set holds them and spans exactly the ranges
set d0 [dict get $DS([lindex $blocks 0]) default_conditions]
set want [lmap l $B(corner) { lassign $l c v t words
    list $c [expr {$v eq "typical" ? [dget $d0 Vvdd typical] : $v}] \
        [expr {$t eq "typical" ? [dget $d0 temperature typical] : $t}] $words }]
foreach {set pts} [list "pvt_set short" [pvt_set short] mc_set [mc_set]] {
    foreach w $want {
        set got [lsearch -all -inline -index 0 $pts [lindex $w 0]]
        check [expr {[llength $got] == 1 && [point_eq [lindex $got 0] $w]}] "corner [lindex $w 0] in $set" [lrange $w 1 2] \
            [expr {[llength $got] ? [join [lmap g $got {lrange $g 1 end}] ", "] : "none"}] [lindex $w 3]
    }
    check [expr {[llength $pts] == [llength $want]}] "number of points in $set" [llength $want] [llength $pts]
}
set full [pvt_set full]
foreach w $want {
    set in [llength [lmap p $full { expr {[point_eq $p $w] ? 1 : [continue]} }]]
    check $in "corner [lindex $w 0] in pvt_set full" [lrange $w 1 2] [expr {$in ? "present" : "absent"}] [lindex $w 3]
}
foreach l $B(range) {
    lassign $l what lo hi unit words
    set vals [lsort -real [lmap p $full {lindex $p [dict get {supply 1 temperature 2} $what]}]]
    check [expr {[same [lindex $vals 0] $lo] && [same [lindex $vals end] $hi]}] "range $what of pvt_set full" \
        "$lo..$hi $unit" "[lindex $vals 0]..[lindex $vals end]" $words
}
proc within {x r} { expr {[num $x] && $x >= [lindex $r 0] && $x <= [lindex $r 1]} }
set tt [lsearch -inline -index 0 [pvt_set short] tt]
foreach b $blocks {
    set v [dget $DS($b) default_conditions Vvdd typical]; set t [dget $DS($b) default_conditions temperature typical]
    check [expr {[within $v $RANGE(supply)] && [within $t $RANGE(temperature)] && [point_eq [list tt $v $t] $tt]}] \
        "typical Vvdd, temperature of $b (in the ranges, = tt of pvt_set short)" [lrange $tt 1 end] "$v $t"
}

# --- Monte Carlo: every monte_carlo row runs the brief's draws from one fixed seed, and its bench uses both
set nmc 0
foreach b $blocks {
    dict for {row p} [dict get $DS($b) parameters] {
        if {[dget $p monte_carlo] ne "1"} continue
        incr nmc
        set it [dget $p conditions iterations enumerate]; set sd [dget $p conditions seed enumerate]
        check [expr {[llength $it] == 1 && [same $it $MC(runs)]}] "mc $b $row iterations" $MC(runs) $it $MCW(runs)
        check [expr {[llength $sd] == 1 && [string is integer -strict $sd]}] "mc $b $row seed" "one integer" $sd $MCW(seed)
        set tpl [template $b $p]
        set lack [lmap s [list setseed "CACE\\{seed\\}" "CACE\\{iterations\\}"] { expr {[string first $s $tpl] < 0 ? $s : [continue]} }]
        check [expr {![llength $lack]}] "mc $b $row template" "setseed, seed, iterations" \
            [expr {[llength $lack] ? "lacks $lack" : "all used"}] $MCW(seed)
    }
}
check [expr {$nmc > 0}] "monte_carlo rows" "at least one" $nmc

# --- bench conditions: the expression over the row's conditions and limits, and the template uses each condition
foreach l $B(bench) {
    lassign $l b row e val unit words
    set p [dict get $DS($b) parameters $row]
    set vars {}
    dict for {k c} [dget $DS($b) default_conditions] { if {[dict exists $c typical]} { dict set vars $k [dict get $c typical] } }
    dict for {k c} [expr {[dict exists $p conditions] ? [dict get $p conditions] : {}}] {
        if {[dict exists $c enumerate]} { dict set vars $k [dict get $c enumerate] } }
    set spec [lindex [row_spec $row $p] 1]
    foreach s {minimum maximum} { if {[dict exists $spec $s value]} { dict set vars $s [dict get $spec $s value] } }
    set tpl [template $b $p]; set notes {}
    foreach {- c} [regexp -all -inline {\$(\w+)} $e] {
        if {![dict exists $vars $c]} { lappend notes "no condition $c" } elseif {
            $c ni {corner Vvdd temperature minimum maximum} && [string first "CACE\\{$c\\}" $tpl] < 0} {
            lappend notes "[dget $p tool ngspice template] ignores $c" }
    }
    if {![llength $notes] && [catch {apply {{__v __e} { dict with __v {}; expr $__e }} $vars $e} got]} { lappend notes $got }
    check [expr {![llength $notes] && [same $got $val]}] "bench $b $row: $e" "$val $unit" \
        [expr {[llength $notes] ? [join $notes "; "] : $got}] $words
}

puts "spec check: $nchecks checks, $bad mismatches"
exit [expr {$bad > 0}]
