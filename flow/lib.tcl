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
