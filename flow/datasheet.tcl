#!/usr/bin/env tclsh
# Holds every measured figure against the datasheet's limits and writes the Markdown datasheet.
# usage: datasheet.tcl -block blocks/<cell> -results "schematic results [pex results]" [-datasheet yaml]
#        [-area area.txt] [-reports dir] [-plots dir] [-out <cell>_datasheet.md] [-summary rows.tsv]
#        [-listed docs/not_yet_met.md] [-baseline docs/<cell>_baseline.tsv]
# -summary: one line per row and source (limit, brief, best, worst, margin, status, goal met) for the
# not-yet-met list (flow/not_yet_met.tcl) and the test log's table.
# Exit 1 if any row fails (a missing figure is a failure), 2 on bad input.
# -listed LIST (flow/test.sh: the committed not-yet-met list): a row that misses its limit and that the list
# already holds for the same block, row and source is still marked FAIL and written to the summary, but does
# not set the exit status, unless its worst figure is more than 5 % of the limit worse than the list's (a
# regression). A row missing that is not on the list, a bench without a figure, a bad input or a physical
# check always does. The block's datasheet step passes it: a sign-off with listed rows succeeds, a regression not.
# -baseline ROWS: the row summary of an earlier design (a committed <cell>_rows.tsv, its first line naming it): the
# datasheet adds a table of each row's worst figure then and now, per source (the rows of the earlier design kept
# for comparison, never as limits).
source [file join [file dirname [info script]] lib.tcl]
array set opt {-block {} -datasheet {} -results {} -area {} -reports {} -plots {} -out {} -summary {} -listed {} -baseline {}}
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
if {$opt(-results) eq {}} { die "no -results given" }
if {$opt(-baseline) ne {} && ![file exists $opt(-baseline)]} { die "baseline rows $opt(-baseline) not found" }
# the committed list's failing rows: block,row,source -> listed worst figure
array set listed {}
if {$opt(-listed) ne {}} {
    if {![file exists $opt(-listed)]} { die "not-yet-met list $opt(-listed) not found" }
    foreach r [nym_rows $opt(-listed)] { set listed([dict get $r block],[dict get $r row],[dict get $r source]) [dict get $r worst] }
}
if {$opt(-datasheet) eq {}} {
    if {$opt(-block) eq {}} { die "no -block (or -datasheet) given" }
    set opt(-datasheet) [file join $opt(-block) cace [file tail [file normalize $opt(-block)]].yaml]
}
set ds [read_datasheet $opt(-datasheet)]
set cell [dict get $ds name]
set tsv ""

# benches write SI units (as CACE expects); rows are shown in their display unit
proc unit_scale {unit} {
    set t {nA 1e9 uA 1e6 ns 1e9 us 1e6 fJ 1e15 kohm 1e-3 ohm 1 V 1 V/V 1 x 1 um^2 1 {} 1}
    if {![dict exists $t $unit]} { die "unknown unit '$unit' in the datasheet" }
    return [dict get $t $unit]
}
proc median {l} { set s [lsort -real $l]; set n [llength $s]
    expr {$n % 2 ? [lindex $s [expr {$n/2}]] : ([lindex $s [expr {$n/2-1}]] + [lindex $s [expr {$n/2}]]) / 2.0} }
proc fmt {x} { if {![string is double -strict $x]} { return $x }; if {abs($x) >= 100} { return [format %.0f $x] }; return [format %.3g $x] }

# figure of one parameter over one results set: returns dict {worst min typ max n notes} or {} if no rows
proc evaluate {name p rows} {
    lassign [row_spec $name $p] rname spec
    set col [lsearch [dict get $p tool ngspice variables] $rname]
    set scale [unit_scale [expr {[dict exists $p unit] ? [dict get $p unit] : ""}]]
    set calc ""
    foreach k {maximum minimum} { if {[dict exists $spec $k calculation]} { set calc [dict get $spec $k calculation] } }
    set vals {}; set typ {}; set missing 0; set groups {}
    foreach r $rows {
        lassign $r pn cd v
        if {$pn ne $name} continue
        if {$v eq "MISSING" || ![string is double -strict [lindex $v $col]]} { incr missing; continue }
        set key [dict get $cd corner]
        if {$calc eq "3sigma"} {
            # a Monte Carlo line carries every draw of its corner
            foreach x $v { set x [expr {$x*$scale}]; lappend vals $x; dict lappend groups $key $x }
            continue
        }
        set x [expr {[lindex $v $col]*$scale}]
        lappend vals $x
        dict lappend groups $key $x
        if {[dict get $cd corner] eq "tt" && [dict get $cd Vvdd] == 1.8 && [dict get $cd temperature] == 27} { lappend typ $x }
    }
    if {![llength $vals] && !$missing} { return {} }
    set res [dict create n [llength $vals] missing $missing notes ""]
    if {![llength $vals]} { return $res }
    if {$calc eq "3sigma"} {
        # Monte Carlo: per corner mean, sigma (population), 3 sigma, worst |offset|
        set worst 0; set notes {}; set typv {}
        dict for {c l} $groups {
            set n [llength $l]; set m [expr {[tcl::mathop::+ {*}$l] / double($n)}]
            set s 0; foreach x $l { set s [expr {$s + ($x-$m)**2}] }; set s [expr {sqrt($s/$n)}]
            set w 0; foreach x $l { if {abs($x) > $w} { set w [expr {abs($x)}] } }
            lappend notes "$c: n=$n mean=[fmt $m] sigma=[fmt $s] 3sigma=[fmt [expr {3*$s}]] worst=[fmt $w]"
            if {3*$s > $worst} { set worst [expr {3*$s}] }
            if {![info exists bestv] || 3*$s < $bestv} { set bestv [expr {3*$s}] }
            if {$c eq "tt"} { set typv [expr {3*$s}] }
            dict set res sigma_$c $s
        }
        dict set res worst $worst; dict set res min {}; dict set res max $worst; dict set res typ $typv; dict set res bestv $bestv
        dict set res notes [join $notes "; "]
        return $res
    }
    if {$calc eq "maxabs"} { set l {}; foreach x $vals { lappend l [expr {abs($x)}] }; set vals $l; if {[llength $typ]} { set typ [lmap x $typ {expr {abs($x)}}] } }
    set mn [tcl::mathfunc::min {*}$vals]; set mx [tcl::mathfunc::max {*}$vals]
    dict set res min $mn; dict set res max $mx
    dict set res typ [expr {[llength $typ] ? [median $typ] : [median $vals]}]
    dict set res worst [expr {[dict exists $spec minimum value] && [dict get $spec minimum value] ne "any" ? $mn : $mx}]
    return $res
}

# the figure of the row farthest inside its limits (the best): the other end of the list from the worst
proc best_of {r lo hi} {
    if {[dict exists $r bestv]} { return [dict get $r bestv] }
    set mn [dict get $r min]; set mx [dict get $r max]
    if {$lo ne "" && $hi ne ""} { return [expr {$hi - $mx <= $mn - $lo ? $mn : $mx}] }
    if {$hi ne ""} { return $mn }
    return $mx
}
# does a worst-case figure meet an issue's goal? (same direction as the row's limit; two-sided: +-goal)
proc goal_met {goal lo hi mn mx} {
    if {![string is double -strict $goal]} { return - }
    if {$lo ne "" && $hi ne ""} { return [expr {$mx <= $goal && $mn >= -$goal ? "yes" : "no"}] }
    if {$hi ne ""} { return [expr {$mx <= $goal ? "yes" : "no"}] }
    if {$lo ne ""} { return [expr {$mn >= $goal ? "yes" : "no"}] }
    return -
}
proc tsv_row {args} { global tsv cell; append tsv [join [linsert $args 0 $cell] \t] \n }
set sets {}; set srcdesc {}
foreach f $opt(-results) {
    # a ratio row's figures become ratios to its reference point (ratio_to, flow/lib.tcl)
    set rows [apply_ratios $ds [read_results $f]]
    # label: the netlist source; an extracted run at the full set is a check beyond the sign-off (which runs
    # the extracted netlist at the short set): labelled pex-full, shown and listed, not counted in the exit status
    lassign [split [file rootname [file tail $f]] _] label set
    if {$label ne "schematic" && $set eq "full"} { set label "$label-full" }
    lappend sets $label $rows
    # a run of fewer Monte Carlo draws than the datasheet's says so (run_benches -mcdraws, in the results' header)
    set mc [expr {[regexp {mcdraws=([0-9]+)} [first_line $f] -> n] ? ", first $n Monte Carlo draws" : ""}]
    lappend srcdesc "$label: [expr {$set in {short full} ? "$set PVT set" : [file tail $f]}]$mc"
}
if {$opt(-area) ne {}} {
    if {![file exists $opt(-area)]} { die "area report $opt(-area) not found" }
    set fh [open $opt(-area)]; set t [read $fh]; close $fh
    if {![regexp {size ([0-9.]+) x ([0-9.]+)} $t -> aw ah]} { die "area report $opt(-area) is malformed" }
}

set fails 0; set passes 0; set listedfails 0
# a failing row: counted in the exit status unless the committed list holds it (-listed) at no better a figure
proc count_fail {name label w lo hi} {
    global fails listedfails listed
    set k "$::cell,$name,$label"
    if {![info exists listed($k)]} { incr fails; return "" }
    set lw $listed($k)
    set lim [expr {$hi ne "" ? $hi : $lo}]
    set tol [expr {0.05*max(abs($lim), 1e-12)}]
    if {[string is double -strict $lw] && [string is double -strict $w] && abs($w - $lim) > abs($lw - $lim) + $tol} {
        incr fails; return " (listed at [fmt $lw]: worse now)"
    }
    incr listedfails; return " (listed)"
}
set md "# $cell datasheet\n\nGenerated by `flow/datasheet.tcl` from the simulation results ([join $srcdesc "; "]); do not edit.\n"
append md "Every limit the brief fixes is the brief's figure as written (`spec/brief.tsv`; `make test` compares them); a row the brief does not fix keeps the limit it was made with (`spec/project_limits.tsv`, checked the same way). A row marked FAIL misses its limit and is on `docs/not_yet_met.md` with its best and worst figure.\n\n"
if {[llength [lsearch -all -glob [dict keys $sets] *-full]]} {
    append md "Sources: schematic at the full PVT set and the extracted netlist (pex) at the short set plus Monte Carlo are the sign-off; pex-full re-runs some rows on the extracted netlist at every PVT point, beyond the sign-off: its misses are listed on `docs/not_yet_met.md` but do not fail the sign-off.\n\n"
}
append md "| Row | Unit | Brief | Limit | Paper (comparison) | Source | Min | Typ | Max | Margin | Status |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
set notes ""
dict for {name p} [dict get $ds parameters] {
    set spec [lindex [row_spec $name $p] 1]
    set lo ""; set hi ""
    if {[dict exists $spec minimum value] && [dict get $spec minimum value] ne "any"} { set lo [dict get $spec minimum value] }
    if {[dict exists $spec maximum value] && [dict get $spec maximum value] ne "any"} { set hi [dict get $spec maximum value] }
    set unit [expr {[dict exists $p unit] ? [dict get $p unit] : ""}]
    set brief [expr {[dict exists $p brief] ? [dict get $p brief] : "-"}]
    set paper [expr {[dict exists $p paper] ? [dict get $p paper] : "-"}]
    set limtxt [expr {$lo ne "" && $hi ne "" ? "$lo .. $hi" : ($hi ne "" ? "<= $hi" : ($lo ne "" ? ">= $lo" : "info"))}]
    set disp [dict get $p display]
    if {[dict exists $p tool] && [dict get $p tool] eq "magic_area"} {
        # physical rows from the layout's bounding box: area, width, height
        if {![info exists aw]} { continue }
        switch -- $name {
            area { set a [expr {$aw*$ah}] } width { set a $aw } height { set a $ah }
            default { die "datasheet row '$name': magic_area gives area, width or height" }
        }
        set margin [expr {$hi ne "" ? $hi - $a : $a - $lo}]
        set st [expr {$margin >= 0 ? "pass" : "FAIL"}]
        set tag ""
        if {$st eq "pass"} { incr passes } else { set tag [count_fail $name layout $a $lo $hi] }
        append md "| $disp | $unit | $brief | $limtxt | - | layout | | [fmt $a] ($aw x $ah um) | | [fmt $margin] | $st$tag |\n"
        tsv_row $name $unit layout $limtxt $brief [fmt $a] [fmt $a] [fmt $margin] $st -
        puts [format "%-16s %-10s limit %-14s worst %10s  margin %8s  %s" $name layout $limtxt [fmt $a] [fmt $margin] $st$tag]
        continue
    }
    foreach {label rows} $sets {
        set r [evaluate $name $p $rows]
        if {$r eq {}} continue
        if {[dict get $r missing] > 0 || [dict get $r n] == 0} {
            set st FAIL; incr fails
            append md "| $disp | $unit | $brief | $limtxt | $paper | $label | | | | | FAIL ([dict get $r missing] runs without a figure) |\n"
            tsv_row $name $unit $label $limtxt $brief "no figure" "no figure" - FAIL -
            puts [format "%-16s %-10s %s" $name $label "FAIL: [dict get $r missing] simulations produced no figure"]
            continue
        }
        set w [dict get $r worst]
        set tag ""
        if {$lo eq "" && $hi eq ""} { set margin ""; set st info; set best $w } else {
            # margin: distance to the nearer limit from the worst figure on that side
            set m {}
            if {$hi ne ""} { lappend m [expr {$hi - [dict get $r max]}] }
            if {$lo ne "" && [dict get $r min] ne ""} { lappend m [expr {[dict get $r min] - $lo}] }
            set margin [tcl::mathfunc::min {*}$m]
            set w [expr {$hi ne "" && ($lo eq "" || $hi - [dict get $r max] <= [dict get $r min] - $lo) ? [dict get $r max] : [dict get $r min]}]
            set best [best_of $r $lo $hi]
            set st [expr {$margin >= 0 ? "pass" : "FAIL"}]
            if {[string match *-full $label]} {
                if {$st eq "FAIL"} { append notes "- $disp ($label, beyond the sign-off set): worst [fmt $w] against the limit; listed on docs/not_yet_met.md\n" }
            } elseif {$st eq "pass"} { incr passes } else { set tag [count_fail $name $label $w $lo $hi] }
        }
        append md "| $disp | $unit | $brief | $limtxt | $paper | $label | [fmt [dict get $r min]] | [fmt [dict get $r typ]] | [fmt [dict get $r max]] | [fmt $margin] | $st$tag |\n"
        set mn [expr {[dict get $r min] eq "" ? $w : [dict get $r min]}]
        tsv_row $name $unit $label $limtxt $brief [fmt $best] [fmt $w] [fmt $margin] $st -
        # an issue's goal beyond the limit (key `goal`, same direction as the limit, tighter): shown on
        # docs/not_yet_met.md among the goals (information: a goal is not a limit and holds no release)
        if {[dict exists $p goal] && ![string match *-full $label]} {
            set g [dict get $p goal]
            tsv_row "$name:goal" $unit $label $limtxt $g [fmt $best] [fmt $w] [fmt $margin] goal [goal_met $g $lo $hi $mn [dict get $r max]]
        }
        set typ_of($name,$label) [dict get $r typ]
        # goal on the extracted/schematic ratio at the typical point (tt, 1.8 V, 27 C; key `goal_pex_ratio`)
        if {[dict exists $p goal_pex_ratio] && $label eq "pex" && [info exists typ_of($name,schematic)]} {
            set q [expr {[dict get $r typ] / double($typ_of($name,schematic))}]
            set g [dict get $p goal_pex_ratio]
            tsv_row "$name:pex/schematic" ratio $label "<= $g" $g [fmt $q] [fmt $q] - goal [expr {$q <= $g ? "yes" : "no"}]
            append notes "- $disp: extracted / schematic = [fmt $q] (goal <= $g)\n"
        }
        if {[dict get $r notes] ne ""} { append notes "- $disp ($label): [dict get $r notes]\n" }
        puts [format "%-16s %-10s limit %-14s worst %10s  margin %8s  %s" $name $label $limtxt [fmt $w] [fmt $margin] $st$tag]
    }
}
# physical sign-off rows from the layout reports (each must be present: a missing report is a failure)
if {$opt(-reports) ne {}} {
    append md "\n| Physical check | Result | Status |\n|---|---|---|\n"
    foreach {label file pattern} {
        "Magic DRC, drc(full)" drc_magic.txt {errors: 0$}
        "KLayout DRC, sky130A_mr.drc (feol, beol; density/fill not applied to a block)" drc_klayout.txt {items: 0$}
        "netgen LVS" lvs.txt {Circuits match uniquely}
        "Layout check (guard rings, common centroid, interdigitation, dummies)" layout_check.txt {^layout-check: PASS}
    } {
        set f [file join $opt(-reports) $file]
        set txt [expr {[file exists $f] ? [string trim [read [set fh [open $f]]][close $fh]] : ""}]
        set ok [expr {$txt ne "" && [regexp -line $pattern $txt]}]
        if {$ok} { incr passes } else { incr fails }
        set first [lindex [split $txt \n] 0]
        if {$file eq "layout_check.txt"} { set first [join [lrange [split $txt \n] 0 2] "; "] }
        append md "| $label | [expr {$txt eq "" ? "no report" : $first}] | [expr {$ok ? "pass" : "FAIL"}] |\n"
        tsv_row [file rootname $file] - layout "0 errors / match" - - [string map {\t " "} $first] - [expr {$ok ? "pass" : "FAIL"}] -
        puts [format "%-16s %s" $file [expr {$ok ? "pass" : "FAIL"}]]
    }
}
# the plots the block has (none: no lines)
set pl ""
if {$opt(-plots) ne {}} {
    foreach {png title} {dc_transfer.png "DC transfer (tt)" delay_waveform.png "Delay waveform (tt)" delay_thresholds.png "Delay at the flash thresholds" offset_histogram.png "Monte Carlo offset"} {
        if {[file exists [file join $opt(-plots) $png]]} { append pl "!\[$title\](plots/$png) " }
    }
}
if {$pl ne ""} { append md "\n$pl\n" }
# the earlier design's rows beside this one's (same row and source in both summaries)
if {$opt(-baseline) ne {}} {
    set bname [string trimleft [first_line $opt(-baseline)] "# "]
    set fh [open $opt(-baseline)]; set before {}
    foreach line [split [read $fh] \n] {
        set f [split $line \t]
        if {[string index $line 0] eq "#" || [llength $f] < 10} continue
        dict set before [lindex $f 1],[lindex $f 3] [list [lindex $f 6] [lindex $f 7] [lindex $f 9]]
    }
    close $fh
    append md "\n| Row | Source | Unit | Limit | Before: best | Before: worst | Before: status | Now: best | Now: worst | Now: status |\n|---|---|---|---|---|---|---|---|---|---|\n"
    set nb 0
    foreach line [split $tsv \n] {
        set f [split $line \t]
        # the physical checks have their own table above
        if {[llength $f] < 10 || [lindex $f 2] eq "-" || ![dict exists $before [lindex $f 1],[lindex $f 3]]} continue
        lassign [dict get $before [lindex $f 1],[lindex $f 3]] bb bw bs
        append md "| [lindex $f 1] | [lindex $f 3] | [lindex $f 2] | [lindex $f 4] | $bb | $bw | $bs | [lindex $f 6] | [lindex $f 7] | [lindex $f 9] |\n"
        incr nb
    }
    if {!$nb} { die "baseline $opt(-baseline) shares no row and source with this datasheet" }
    set md [string map [list "\n| Row | Source | Unit | Limit | Before:" "\nAgainst the earlier design, $bname (`[file tail $opt(-baseline)]`): every row and source both hold.\n\n| Row | Source | Unit | Limit | Before:"] $md]
}
append md "\nMin/Typ/Max are over every simulated condition of the row (Typ: tt, 1.8 V, 27 C). Margin is limit minus worst (positive = inside). Skewed corners: sf = fast n / slow p, fs = slow n / fast p.\n"
if {$notes ne ""} { append md "\nMonte Carlo detail:\n$notes" }
if {$opt(-summary) ne {}} {
    file mkdir [file dirname $opt(-summary)]
    set fh [open $opt(-summary) w]
    # first line: the results behind the rows (flow/not_yet_met.tcl says which sets each block's rows hold)
    puts -nonewline $fh "# results: [join $srcdesc {; }][expr {$opt(-area) ne {} ? "; layout: [file tail $opt(-area)]" : ""}]\n"
    puts -nonewline $fh "# cell\trow\tunit\tsource\tlimit\tbrief\tbest\tworst\tmargin\tstatus\tgoal_met\n$tsv"; close $fh
}
if {$opt(-out) ne {}} { set fh [open $opt(-out) w]; puts -nonewline $fh $md; close $fh; puts "datasheet: $opt(-out)" }
puts "datasheet rows: $passes passed, $fails failed"
if {$listedfails} { puts "datasheet: $listedfails failing row(s) already on $opt(-listed) (not counted: a regression would be)" }
exit [expr {$fails ? 1 : 0}]
