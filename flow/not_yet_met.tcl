#!/usr/bin/env tclsh
# The one list of what is not yet met, generated (never typed), printed in full by CI:
#   1. every datasheet row that misses its limit in any source (schematic, pex, pex-full), with the limit, the
#      best and the worst figure; status `open`, or `out of reach` when the block's docs/attempts.md holds the
#      analysis and three measured attempts for the row (flow/lib.tcl attempts_gap);
#   2. every item of the brief (spec/brief_items.tsv) not built yet;
#   3. every planted fault that escapes a check that must catch it (the brief's faults by the checks the brief
#      names);
#   4. every block whose datasheet rows or fault outcomes are missing from the inputs;
#   then, apart, the issues' goals beyond the limits and the results the list holds (information).
# usage: not_yet_met.tcl -out FILE -rows "rows.tsv ..." -faults "summary.tsv ..." [-items spec/brief_items.tsv]
#        [-committed docs/not_yet_met.md] [-title text]
#   rows.tsv: flow/datasheet.tcl -summary; summary.tsv: a block's fault suite (fault, check, outcome, figure, brief).
#   -committed: print the committed list's rows that this run meets ("met in this run").
# A block's rows or fault outcomes missing are listed as lacking (a section of their own, which holds a release),
# never skipped: a list built from nothing would say nothing is missing. The list also says which results it holds
# (each rows file's first line names the PVT sets and Monte Carlo draws behind it).
source [file join [file dirname [info script]] lib.tcl]
set root [file dirname $::HK_FLOWDIR]
array set opt [list -out {} -rows {} -faults {} -items [file join $root spec brief_items.tsv] -committed {} \
    -title {sign-off results (make signoff)}]
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
if {$opt(-out) eq {}} { die "no -out given" }
proc lines {f} {
    if {![file exists $f]} { die "not_yet_met: $f not found (run the step that writes it first)" }
    set fh [open $f]; set l [split [string trim [read $fh]] \n]; close $fh
    return [lmap x $l {expr {[string index $x 0] eq "#" || $x eq "" ? [continue] : [split $x \t]}}]
}
# the block a rows or faults file belongs to, from its path (docs/<cell>_rows.tsv, docs/<cell>_faults.tsv,
# build/<cell>/faults/summary.tsv, build/test/<cell>_rows.tsv)
proc file_cell {f} {
    if {[regexp {([^/]+)_(rows|faults)\.tsv$} $f -> c]} { return $c }
    return [file tail [file dirname [file dirname $f]]]
}
# what each block's results are: held($cell,rows|faults) = "file: what", lacking = {cell what why}
array set held {}; set lacking {}
proc cellsafe {s} { string map {| /} $s }

# 1. rows (and what each block has results for)
set rows {}; set goals {}; array set have {}; set blocks {}
foreach f $opt(-rows) {
    if {![file exists $f]} {
        lappend lacking [list [file_cell $f] "datasheet rows" "no $f (make signoff BLOCK=[file_cell $f])"]; continue
    }
    set what [expr {[regexp {^# results: (.*)} [first_line $f] -> w] ? $w : "sets not recorded"}]
    set n 0; set fc [file_cell $f]
    foreach r [lines $f] {
        if {[llength $r] != 11} { die "malformed line in $f (11 columns expected): [join $r { | }]" }
        lassign $r cell row unit src lim brief best worst margin status gmet
        if {$cell ni $blocks} { lappend blocks $cell }
        incr n; set fc $cell
        set have($cell,$row) 1; set have($cell,$row,$src) 1
        if {$status eq "FAIL"} {
            set gap [attempts_gap [file join $root blocks $cell docs attempts.md] $row]
            set st [expr {$gap eq "" ? "out of reach" : "open"}]
            lappend rows [list $cell $row $lim $brief $best $worst $unit $src $st]
        } elseif {$status eq "goal" && $gmet eq "no"} {
            lappend goals [list $cell $row $brief $best $worst $unit $src]
        }
    }
    if {$n} { set held($fc,rows) "`$f`: $n row figure(s); $what" } else { lappend lacking [list $fc "datasheet rows" "$f holds no row"] }
}
# faults: what caught each (fault -> {check outcome figure})
array set fchecks {}; set faults {}
foreach f $opt(-faults) {
    set cell [file_cell $f]
    if {![file exists $f]} { lappend lacking [list $cell "planted-fault outcomes" "no $f (make signoff BLOCK=$cell)"]; continue }
    set held($cell,faults) "`$f`: [llength [lines $f]] check(s)"
    foreach r [lines $f] {
        lassign $r fault check outcome figure brief
        if {"$cell:$fault" ni $faults} { lappend faults "$cell:$fault" }
        lappend fchecks($cell:$fault) [list $check $outcome [cellsafe $figure]]
    }
}
# does a fault's record satisfy a needs expression ("a & b|c", globs over check names, CAUGHT only)?
proc needs_met {recs needs} {
    foreach group [split [string map {" & " \x01} $needs] \x01] {
        set ok 0
        foreach alt [split [string trim $group] |] {
            foreach rc $recs { if {[lindex $rc 1] eq "CAUGHT" && [string match [string trim $alt] [lindex $rc 0]]} { set ok 1 } }
        }
        if {!$ok} { return [string trim $group] }
    }
    return ""
}

# 2. and 3. the brief's items
set notbuilt {}; set fescapes {}; set briefFaults {}
foreach it [lines $opt(-items)] {
    if {[llength $it] != 4} { die "malformed line in $opt(-items): [join $it { | }]" }
    lassign $it item kind target needs
    set why ""
    switch -- $kind {
        - { set why "not built" }
        cell { lassign [split $target :] b c
               if {![file exists [file join $root blocks $b xschem $c.sch]]} { set why "not built (no blocks/$b/xschem/$c.sch)" } }
        file { if {![file exists [file join $root $target]]} { set why "not built (no $target)" } }
        block { if {![file exists [file join $root blocks $target Makefile]]} { set why "not built (no blocks/$target)" } }
        row { lassign [split $target :] b rl
              set ds [file join $root blocks $b cace $b.yaml]
              set names [expr {[file exists $ds] ? [dict keys [dict get [read_datasheet $ds] parameters]] : {}}]
              foreach r [split $rl ,] {
                  set phys [expr {$r in {drc_magic drc_klayout lvs layout_check}}]
                  if {!$phys && $r ni $names} { set why "not built (no row $r in $b's datasheet)"; break }
                  if {$b ni $blocks} { set why "no results for $b in this list's inputs"; break }
                  if {![info exists have($b,$r)]} { set why "no figure for $b $r in this run"; break }
              } }
        pex { set ds [file join $root blocks $target cace $target.yaml]
              if {![file exists $ds]} { set why "not built (no blocks/$target)" } elseif {$target ni $blocks} { set why "no results for $target in this list's inputs" } else {
                  set miss [lmap r [rows_with_limits [read_datasheet $ds]] {expr {[info exists have($target,$r,pex)] ? [continue] : $r}}]
                  if {[llength $miss]} { set why "not re-run on the extracted netlist: [join $miss {, }]" } } }
        fault { lappend briefFaults $target
                if {![info exists fchecks($target)]} { set why "not run in this list's inputs" } else {
                    set g [needs_met $fchecks($target) $needs]
                    if {$g ne ""} {
                        lappend fescapes [list {*}[split $target :] "the brief's: $item" $g \
                            [join [lmap rc $fchecks($target) {expr {[lindex $rc 1] ne "CAUGHT" ? "[lindex $rc 0] [lindex $rc 1]: [lindex $rc 2]" : [continue]}}] "; "] open]
                    } } }
        default { die "$opt(-items): unknown kind '$kind' for '$item'" }
    }
    if {$why ne ""} { lappend notbuilt [list $item $why] }
}
# the suites' own faults (not the brief's) that escape a check
foreach f $faults {
    if {$f in $briefFaults} continue
    foreach rc $fchecks($f) {
        if {[lindex $rc 1] eq "ESCAPED"} { lappend fescapes [list {*}[split $f :] "planted fault of the suite" [lindex $rc 0] [lindex $rc 2] open] }
    }
}

set md "# Not yet met\n\nGenerated by `flow/not_yet_met.tcl` from the $opt(-title) and `spec/brief_items.tsv`; do not edit. It is empty only when every item of the brief is built and every row and fault is met. `make release` refuses while it holds an `open` row, an item not built or an escaping fault; a row is `out of reach` only when its block's `docs/attempts.md` holds the analysis and three measured attempts.\n\n"
# a section: its heading, then a table of its lines, or "None."
proc section {title header lines} {
    set s "## $title\n\n"
    if {![llength $lines]} { return "${s}None.\n\n" }
    append s "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach r $lines { append s "| [join [lmap c $r {cellsafe $c}] { | }] |\n" }
    return "$s\n"
}
append md [section "Rows that miss their limit" {Block Row Limit Brief Best Worst Unit Source Status} $rows]
append md [section "Items of the brief not built" {{Item (the brief's words)} {Why listed}} $notbuilt]
append md [section "Planted faults that escape" {Block Fault Whose {Check that must catch it} {What the checks gave} Status} $fescapes]
append md [section "Goals beyond the limits (information: a goal is not a limit and holds no release)" {Block Row Goal Best Worst Unit Source} $goals]
append md [section "Blocks whose results this list lacks" {Block {Results} {Why listed}} $lacking]
set hl {}
foreach k [lsort [array names held *,rows]] {
    set c [lindex [split $k ,] 0]
    lappend hl [list $c $held($k) [expr {[info exists held($c,faults)] ? $held($c,faults) : "none"}]]
}
append md [section "Results this list holds (information)" {Block {Datasheet rows} {Planted-fault outcomes}} $hl]
file mkdir [file dirname $opt(-out)]
set fh [open $opt(-out) w]; puts -nonewline $fh $md; close $fh
set nopen [llength [lmap r $rows {expr {[lindex $r end] eq "open" ? 1 : [continue]}}]]
puts "not-yet-met: [llength $rows] row(s) ($nopen open, [expr {[llength $rows]-$nopen}] out of reach), [llength $notbuilt] item(s) not built, [llength $fescapes] fault check(s) escaping, [llength $lacking] result file(s) lacking, [llength $goals] goal(s) in $opt(-out)"
foreach l $lacking { puts "not-yet-met: lacks [lindex $l 0] [lindex $l 1]: [lindex $l 2]" }
# rows of the committed list that this run meets (same block, row and source, run here, not failing)
if {$opt(-committed) ne {}} {
    if {![file exists $opt(-committed)]} { die "committed list $opt(-committed) not found" }
    set now {}
    foreach r $rows { lappend now [join [lrange $r 0 1] ,],[lindex $r 7] }
    foreach c [nym_rows $opt(-committed)] {
        set k [dict get $c block],[dict get $c row],[dict get $c source]
        if {[info exists have($k)] && $k ni $now} {
            puts "met in this run: [dict get $c block] [dict get $c row] ([dict get $c source], listed at [dict get $c worst] [dict get $c unit]): make signoff takes it off"
        }
    }
}
