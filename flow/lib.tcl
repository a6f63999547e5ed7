# Shared helpers for the flow scripts: datasheet reading, PVT sets, results files.
set ::HK_FLOWDIR [file dirname [file normalize [info script]]]
proc die {msg {code 2}} { puts stderr "ERROR: $msg"; exit $code }

proc read_datasheet {path} {
    if {![file exists $path]} { die "datasheet $path not found" }
    if {[catch {exec python3 [file join $::HK_FLOWDIR ds2tcl.py] $path} txt]} { die $txt }
    set ds [lindex $txt 0]
    dict for {name p} [dict get $ds parameters] {
        if {![dict exists $p spec]} { die "datasheet row '$name' has no spec (no limit)" }
        lassign [row_spec $name $p] rname spec
        set haslim 0
        foreach k {minimum maximum} {
            if {[dict exists $spec $k value]} {
                set v [dict get $spec $k value]
                if {$v ne "any" && ![string is double -strict $v]} { die "datasheet row '$name': $k limit '$v' is not a number" }
                set haslim 1
            }
        }
        if {!$haslim} { die "datasheet row '$name' has no minimum or maximum limit" }
        if {[dict exists $p tool ngspice variables] && $rname ni [dict get $p tool ngspice variables]} {
            die "datasheet row '$name': spec result '$rname' is not among the bench variables" }
    }
    return $ds
}

# CACE 5.2: spec is keyed by the result name -> {result-name limits}
proc row_spec {name p} {
    set spec [dict get $p spec]
    if {[dict size $spec] != 1} { die "datasheet row '$name': expected one result under spec" }
    return [list [lindex [dict keys $spec] 0] [lindex [dict values $spec] 0]]
}

# rows with a pass mark (a numeric limit with fail: true): what the extracted netlist re-runs
proc rows_with_limits {ds} {
    set l {}
    dict for {name p} [dict get $ds parameters] {
        if {![dict exists $p tool ngspice]} continue
        set spec [lindex [row_spec $name $p] 1]
        foreach k {minimum maximum} {
            if {[dict exists $spec $k fail] && [dict get $spec $k fail]} { lappend l $name; break }
        }
    }
    return $l
}
# xschem search path covering every block's schematics (a block may use another block's cells) and
# bench elements (cace/templates: CACE itself adds a block's templates folder to its search path)
proc xschem_path {} {
    set root [file dirname $::HK_FLOWDIR]
    set p ""
    foreach d [lsort [glob -nocomplain -type d [file join $root blocks * xschem]]] { append p ":$d" }
    foreach d [lsort [glob -nocomplain -type d [file join $root blocks * cace templates]]] { append p ":$d" }
    return $p
}

# PVT points as {corner vdd temp}. short = what CI runs; full = sign-off.
proc pvt_set {which} {
    switch -- $which {
        short { return {{tt 1.8 27} {ss 1.62 125} {ff 1.98 -40}} }
        full {
            set l {}
            foreach c [all_corners] { foreach v {1.62 1.8 1.98} { foreach t {-40 27 125} { lappend l [list $c $v $t] } } }
            return $l
        }
        default { die "unknown run set '$which' (use short or full)" }
    }
}
proc all_corners {} { return {tt ss ff sf fs} }
proc check_corner {c} {
    if {$c ni [all_corners]} { die "unknown corner '$c' (valid: [all_corners])" }
}
# the kit's combined model library (a missing or wrong PDK_ROOT is a clear error)
proc kit_lib {} {
    global env
    if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set (expected e.g. /opt/pdk)" }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set f $env(PDK_ROOT)/$pdk/libs.tech/combined/sky130.lib.spice
    if {![file exists $f]} { die "PDK_ROOT=$env(PDK_ROOT) does not hold $pdk (no libs.tech/combined/sky130.lib.spice)" }
    return $f
}
# Monte Carlo corners: tt plus the two extremes (the draws per deck and the base seed are the
# datasheet's 'iterations' and 'seed' conditions)
proc mc_set {} { return [pvt_set short] }

# results file: one line per simulation: param <TAB> key=val ... <TAB> values
# a file's first line (the results files and rows summaries say there what they were made from)
proc first_line {path} { set f [open $path]; gets $f l; close $f; return $l }
proc read_results {path} {
    if {![file exists $path]} { die "results file $path not found" }
    set f [open $path]; set rows {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set parts [split $line \t]
        if {[llength $parts] != 3} { die "malformed results line in $path: $line" }
        lassign $parts p conds vals
        set cd {}
        foreach kv $conds { lassign [split $kv =] k v; dict set cd $k $v }
        lappend rows [list $p $cd $vals]
    }
    close $f
    return $rows
}
# Rows with `ratio_to: {cond: value, ...}` in the datasheet: each figure of the row is divided by the row's own
# figure at the same PVT point and conditions with the named conditions set to those values (the delay at a flash
# threshold over the delay at 10 uA at that point). The reference must be among the row's own points; where it, or
# the figure, is missing the point is MISSING. Other rows pass through unchanged. Conditions compare as numbers.
proc ratio_key {p cd} { set k [list $p]; foreach c [lsort [dict keys $cd]] { set x [dict get $cd $c]; lappend k $c [expr {[string is double -strict $x] ? double($x) : $x}] }; return $k }
proc apply_ratios {ds rows} {
    set rt {}
    dict for {name p} [dict get $ds parameters] { if {[dict exists $p ratio_to]} { dict set rt $name [dict get $p ratio_to] } }
    if {![dict size $rt]} { return $rows }
    foreach r $rows { lassign $r p cd v; if {[dict exists $rt $p]} { set raw([ratio_key $p $cd]) $v } }
    set out {}
    foreach r $rows {
        lassign $r p cd v
        if {![dict exists $rt $p]} { lappend out $r; continue }
        set rc $cd
        dict for {c x} [dict get $rt $p] {
            if {![dict exists $cd $c]} { die "row $p: ratio_to names condition '$c', which its points do not have" }
            dict set rc $c $x
        }
        set k [ratio_key $p $rc]
        if {$v eq "MISSING" || ![info exists raw($k)] || $raw($k) eq "MISSING"} { lappend out [list $p $cd MISSING]; continue }
        lappend out [list $p $cd [lmap a $v b $raw($k) {expr {[string is double -strict $a] && [string is double -strict $b] && $b != 0 ? $a/$b : "MISSING"}}]]
    }
    return $out
}
# a row's figures at the typical point (tt, 1.8 V, 27 C) whose other conditions match MATCH (a dict); dies when
# the results have none or the line has no figure (the Verilog models' figures come from here)
proc typ_result {rows name match} {
    foreach r $rows {
        lassign $r p cd v
        if {$p ne $name || [dict get $cd corner] ne "tt" || [dict get $cd Vvdd] != 1.8 || [dict get $cd temperature] != 27} continue
        set ok 1
        dict for {k x} $match { if {![dict exists $cd $k] || [dict get $cd $k] != $x} { set ok 0 } }
        if {$ok} {
            if {[lsearch -exact $v MISSING] >= 0} { die "$name $match has no figure at tt" }
            return $v
        }
    }
    die "no tt result for $name $match"
}

# The rows of a not-yet-met list (flow/not_yet_met.tcl writes it): the table under "## Rows that miss their
# limit", as dicts with the keys of its header (block row limit brief best worst unit source status). A list
# that lacks the section is not a generated list (error).
proc nym_rows {path} {
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set in 0; set keys {}; set rows {}; set seen 0
    foreach l $lines {
        if {[string match "## *" $l]} { set in [string match "## Rows that miss their limit*" $l]; if {$in} { set seen 1 }; continue }
        if {!$in || ![string match "|*" $l]} continue
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {![llength $keys]} { set keys [lmap c $cells {string tolower $c}]; continue }
        if {[string match -* [lindex $cells 0]]} continue
        set d {}
        foreach k $keys c $cells { dict set d $k $c }
        lappend rows $d
    }
    if {!$seen} { die "$path is not a generated not-yet-met list (no '## Rows that miss their limit' section)" }
    return $rows
}

# Is a row shown out of reach by its block's docs/attempts.md? Returns "" when the file holds, under a heading
# "## Row: <row>", an "### Analysis" section with text (the first-order bound and why the brief's figure lies
# beyond it) and at least three "### Attempt ..." sections with distinct titles, each with a "Measured:" line
# carrying a number and a "Limited by:" line; otherwise the reason it does not (flow/not_yet_met.tcl and
# flow/release.tcl both ask).
proc attempts_gap {file row} {
    if {![file exists $file]} { return "no [file tail $file]" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set in 0; set sec ""; set analysis 0; set titles {}; array set meas {}; array set lim {}
    foreach l $lines {
        if {[regexp {^## Row: *(\S+)} $l -> r]} { set in [expr {$r eq $row}]; set sec ""; continue }
        if {[string match "## *" $l]} { set in 0; continue }
        if {!$in} continue
        if {[regexp {^### +Analysis} $l]} { set sec analysis; continue }
        if {[regexp {^### +Attempt[^:]*: *(.+)$} $l -> t]} { set sec [string trim $t]; lappend titles $sec; continue }
        if {$sec eq "analysis" && [string trim $l] ne ""} { set analysis 1 }
        if {$sec ni {"" analysis}} {
            if {[regexp {^Measured:.*[0-9]} $l]} { set meas($sec) 1 }
            if {[regexp {^Limited by: *\S} $l]} { set lim($sec) 1 }
        }
    }
    if {!$analysis} { return "[file tail $file] has no analysis for $row" }
    set good [lmap t [lsort -unique $titles] {expr {[info exists meas($t)] && [info exists lim($t)] ? $t : [continue]}}]
    if {[llength $good] < 3} { return "[file tail $file] records [llength $good] measured attempt(s) for $row (3 distinct needed)" }
    return ""
}
