#!/usr/bin/env tclsh
# Runs every datasheet row's bench at the PVT points of a run set, on one netlist source of one block.
# usage: run_benches.tcl -block blocks/<cell> -set short|full -source schematic|pex
#        [-params "a b" | -params limits] [-corners "tt ss"] [-jobs N] [-models reduced|kit] [-tag name]
#        [-mcdraws N]
# -mcdraws N: a Monte Carlo row runs its first N draws (same seeds) instead of the datasheet's iterations
#   (flow/test.sh on an extracted netlist, where a draw costs ten times a schematic one; make signoff runs all)
# -params limits: every row with a pass mark (what is re-run on the extracted netlist).
# -models reduced (default): the kit's sections with only the FETs the decks use (flow/models.tcl,
#   about 10x faster to load); kit: the kit's combined library as CACE loads it (flow/test.sh compares).
# Writes build/<cell>/results/<source>_<set>[_tag].txt (one line per simulation) for datasheet.tcl.
source [file join [file dirname [info script]] lib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt {-block {} -set short -source schematic -params {} -jobs 0 -corners {} -models reduced -tag {} -mcdraws 0}
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
if {$opt(-block) eq {}} { die "no -block given (e.g. -block blocks/<cell>)" }
foreach c $opt(-corners) { check_corner $c }
set kitlib [kit_lib]
set pdkroot $env(PDK_ROOT)
set bdir [file normalize $opt(-block)]
set cell [file tail $bdir]
set ds [read_datasheet [file join $bdir cace $cell.yaml]]
if {[dict get $ds name] ne $cell} { die "datasheet name '[dict get $ds name]' is not the block folder's name '$cell'" }
set build [file join $root build $cell]
set dut [file join $build netlist $opt(-source) $cell.spice]
if {![file exists $dut]} { die "DUT netlist $dut missing (run make netlist / make pex first)" }
if {$opt(-models) ni {reduced kit}} { die "-models must be reduced or kit" }
# every kit device's terminal pairs of this DUT, for benches that check device stress: CACE{fet_probes}
# on a line of its own in a .control block becomes the probe fragment itself
set probes [file join $build netlist $opt(-source) fet_probes.ctl]
exec tclsh [file join $root flow fet_probes.tcl] $dut $cell xdut $probes
set fh [open $probes]; set probetext [read $fh]; close $fh
set pvts [pvt_set $opt(-set)]
# -corners restricts the run to some process corners (e.g. "tt ss")
if {$opt(-corners) ne {}} {
    set pvts [lmap pt $pvts {expr {[lindex $pt 0] in $opt(-corners) ? $pt : [continue]}}]
}
if {$opt(-params) eq "limits"} {
    set opt(-params) [rows_with_limits $ds]
}
if {$opt(-jobs) == 0} { set opt(-jobs) [exec nproc] }
set runname $opt(-source)_$opt(-set)[expr {$opt(-tag) ne {} ? "_$opt(-tag)" : ""}]
set simroot [file join $build sim $runname]
file delete -force $simroot; file mkdir $simroot

# Netlist each bench template once (xschem), cut the DUT definition out: the DUT comes from -source.
array set tmpl {}
proc bench_text {name} {
    global root tmpl pdkroot bdir build
    if {[info exists tmpl($name)]} { return $tmpl($name) }
    set out [file join $build benches]; file mkdir $out
    set sch [file join $bdir cace templates $name]
    if {![file exists $sch]} { die "bench template $sch not found" }
    set base [file rootname $name]
    catch {exec xschem -n -s -q -x --rcfile $pdkroot/sky130A/libs.tech/xschem/xschemrc \
        --tcl "append XSCHEM_LIBRARY_PATH [xschem_path]" \
        -o $out -N $base.spice $sch < /dev/null} msg
    set f [file join $out $base.spice]
    if {![file exists $f]} { die "xschem could not netlist $sch: $msg" }
    set fh [open $f]; set txt [read $fh]; close $fh
    # the DUT's own subcircuits come from -source (schematic or extracted): drop xschem's copies,
    # keep the bench's other cells (e.g. a driver)
    global dutcells
    set cut [string first "* expanding   symbol:" $txt]
    if {$cut >= 0} {
        set keep ""; set on 0
        foreach line [split [string range $txt $cut end] \n] {
            if {[regexp {^\.subckt (\S+)} $line -> sub]} { set on [expr {$sub ni $dutcells}] }
            if {$on} { append keep $line \n }
            if {[string match .ends* $line]} { set on 0 }
        }
        set txt "[string range $txt 0 [expr {$cut-1}]]$keep\n.end\n"
    }
    set tmpl($name) $txt
    return $txt
}

# the DUT's subcircuits (from its schematic netlist: an extracted netlist is flat), which the bench
# must not carry copies of
set dutcells {}
set sch [file join $build netlist schematic $cell.spice]
set fh [open [expr {[file exists $sch] ? $sch : $dut}]]; foreach {all n} [regexp -all -inline -line {^\.subckt (\S+)} [read $fh]] { lappend dutcells $n }; close $fh

# CACE{x} substitution, then CACE[expr] arithmetic (same placeholders CACE uses)
proc subst_cace {txt vars} {
    dict for {k v} $vars { set txt [string map [list "CACE\{$k\}" $v] $txt] }
    if {[regexp {CACE\{([^\}]+)\}} $txt -> miss]} { die "bench needs condition '$miss' that the datasheet row does not give" }
    while {[regexp -indices {CACE\[([^\]]+)\]} $txt all inner]} {
        set e [string range $txt {*}$inner]
        if {[catch {expr "double($e)"} val]} { die "bad bench expression '$e': $val" }
        set txt [string replace $txt {*}$all [format %.9g $val]]
    }
    return $txt
}

proc cond_values {c} {
    if {[dict exists $c enumerate]} { return [dict get $c enumerate] }
    if {[dict exists $c minimum] && [dict exists $c maximum] && [dict exists $c stepsize]} {
        set l {}; for {set i [dict get $c minimum]} {$i <= [dict get $c maximum]} {incr i [dict get $c stepsize]} { lappend l $i }
        return $l
    }
    set l {}; foreach k {minimum typical maximum} { if {[dict exists $c $k]} { lappend l [dict get $c $k] } }
    return $l
}
# cartesian product of a dict of lists -> list of dicts
proc product {d} {
    set res [list {}]
    dict for {k vals} $d {
        set n {}
        foreach r $res { foreach v $vals { lappend n [dict merge $r [list $k $v]] } }
        set res $n
    }
    return $res
}

set defaults {}
dict for {k c} [dict get $ds default_conditions] { if {[dict exists $c typical]} { dict set defaults $k [dict get $c typical] } }
set jobs {}
dict for {name p} [dict get $ds parameters] {
    if {$opt(-params) ne {} && $name ni $opt(-params)} continue
    if {![dict exists $p tool ngspice]} continue
    set templ [dict get $p tool ngspice template]
    set conds [expr {[dict exists $p conditions] ? [dict get $p conditions] : {}}]
    set extra {}
    set pvtfilter {}
    dict for {k c} $conds {
        if {$k in {corner Vvdd temperature}} { dict set pvtfilter $k [cond_values $c]; continue }
        dict set extra $k [cond_values $c]
    }
    if {$opt(-mcdraws) > 0 && [dict exists $extra iterations]} {
        dict set extra iterations [lmap n [dict get $extra iterations] {expr {min($n, $opt(-mcdraws))}}]
    }
    set mc [expr {[dict exists $p monte_carlo] && [dict get $p monte_carlo]}]
    if {$mc} {
        set points [lmap pt [mc_set] {expr {$opt(-corners) eq {} || [lindex $pt 0] in $opt(-corners) ? $pt : [continue]}}]
    } elseif {[dict exists $pvtfilter corner] && [dict exists $pvtfilter Vvdd] && [dict exists $pvtfilter temperature]} {
        # a row that names its corner, supply and temperature (a point the brief fixes, e.g. ff 1.98 V 125 C) runs
        # at exactly those points in every run set, as CACE runs it
        set points {}
        foreach c [dict get $pvtfilter corner] { foreach v [dict get $pvtfilter Vvdd] { foreach t [dict get $pvtfilter temperature] {
            if {$opt(-corners) eq {} || $c in $opt(-corners)} { lappend points [list $c $v $t] } } } }
    } else { set points $pvts }
    foreach pt $points {
        lassign $pt corner vdd temp
        check_corner $corner
        if {[dict exists $p only_corner] && $corner ne [dict get $p only_corner]} continue
        # pvt_set: short runs a row only at the short set's points, whatever set is run (e.g. a long co-simulation)
        if {[dict exists $p pvt_set] && $pt ni [pvt_set [dict get $p pvt_set]]} continue
        if {[dict exists $p except_corner] && $corner eq [dict get $p except_corner]} continue
        if {[dict exists $pvtfilter corner] && $corner ni [dict get $pvtfilter corner]} continue
        # a row's own supply or temperature list narrows the run set the same way (numbers compared as numbers)
        if {[dict exists $pvtfilter Vvdd] && ![llength [lmap v [dict get $pvtfilter Vvdd] {expr {$v == $vdd ? 1 : [continue]}}]]} continue
        if {[dict exists $pvtfilter temperature] && ![llength [lmap v [dict get $pvtfilter temperature] {expr {$v == $temp ? 1 : [continue]}}]]} continue
        if {[dict exists $p supply_swept] && ![dict get $p supply_swept] && $vdd != [dict get $defaults Vvdd] && $opt(-set) eq "full"} continue
        foreach ex [product $extra] {
            set vars [dict merge $defaults $ex [list corner [expr {$mc ? "${corner}_mm" : $corner}] Vvdd $vdd temperature $temp]]
            lappend jobs [list $name $templ $vars [dict merge [list corner $corner Vvdd $vdd temperature $temp] $ex]]
        }
    }
}
if {![llength $jobs]} { die "no simulations selected" }

# .spiceinit beside each deck: the kit's spinit, and one thread per ngspice. ngspice's OpenMP model
# evaluation takes its thread count from num_threads (OMP_NUM_THREADS is not read); with several
# decks in parallel, spinning threads cost 4-10x the CPU time (measured: 4 decks on 2 cores,
# 9.2 CPU-s with the default, 2.2 with num_threads=1).
proc write_spiceinit {dir} {
    global pdkroot
    set fh [open $pdkroot/sky130A/libs.tech/combined/spinit]; set t [read $fh]; close $fh
    set fh [open $dir/.spiceinit w]; puts -nonewline $fh "$t\nset num_threads=1\n"; close $fh
}

# Write the decks, run them in parallel, report progress.
set redlib [file join $root build models sky130_reduced.lib.spice]
set used {}
set fh [open $dut]; foreach d [regexp -all -inline -nocase {sky130_fd_pr__[a-z0-9_]+} [read $fh]] { dict set used [string tolower $d] 1 }; close $fh
set i 0; set list {}; set shared {}
# rows that read other columns of the same bench at the same conditions (e.g. droop and hold_error at 20 uA)
# share one simulation: keyed by template and substitutions
set seen [dict create]
foreach j $jobs {
    lassign $j name templ vars conds
    incr i
    set key [list $templ $vars]
    if {[dict exists $seen $key]} {
        lassign [dict get $seen $key] pdir pname pi
        lappend shared [list $name $conds $pdir $pname $pi]
        continue
    }
    dict set seen $key [list [file join $simroot [format %s_%04d $name $i]] $name $i]
    set dir [file join $simroot [format %s_%04d $name $i]]
    file mkdir $dir
    write_spiceinit $dir
    dict set vars filename $name; dict set vars N $i; dict set vars simpath $dir
    dict set vars DUT_path $dut; dict set vars PDK_ROOT $pdkroot; dict set vars PDK sky130A
    # a bench that also needs another block's netlist of the same kind (a co-simulation) finds it under
    # CACE{build_root}/<cell>/netlist/CACE{source}/
    dict set vars fet_probes $probetext; dict set vars build_root [file join $root build]; dict set vars source $opt(-source)
    set deck [subst_cace [bench_text $templ] $vars]
    # the kit library line becomes the reduced one (same section name)
    set lib [expr {$opt(-models) eq "reduced" ? $redlib : $kitlib}]
    set n [regsub -all -line "^\\.lib [string map {. \\.} $kitlib] (\\S+)$" $deck ".lib $lib \\1" deck]
    if {!$n} { die "bench $templ does not load the kit library $kitlib" }
    foreach d [regexp -all -inline -nocase {sky130_fd_pr__[a-z0-9_]+} $deck] { dict set used [string tolower $d] 1 }
    set fh [open $dir/bench.spice w]; puts $fh $deck; close $fh
    lappend list $dir
    set meta($dir) [list $name $conds $i]
}
set fh [open $simroot/jobs.txt w]; puts $fh [join $list \n]; close $fh
if {$opt(-models) eq "reduced"} {
    # the FETs the decks use, as kit model names; regenerate the reduced library if one is missing
    set fets [lsort [lmap d [dict keys $used] {expr {[regexp {^sky130_fd_pr__([np]fet_\S+)$} $d -> f] ? $f : [continue]}}]]
    set have {}
    if {[file exists $redlib]} { set fh [open $redlib]; regexp -line {devices: ([^)]*)\)} [read $fh] -> have; close $fh }
    if {[llength [lmap f $fets {expr {$f in $have ? [continue] : $f}}]]} {
        exec tclsh [file join $root flow models.tcl] [file dirname $redlib] [lsort -unique [concat $have $fets]] >@ stdout 2>@ stderr
    }
}
puts "run_benches: $cell, [llength $list] simulations for [expr {[llength $list]+[llength $shared]}] row points ($opt(-set) set, $opt(-source) netlist, $opt(-models) models, $opt(-jobs) at a time)"
set t0 [clock milliseconds]
set pipe [open "| xargs -P $opt(-jobs) -I@ sh -c {cd @ && ngspice -b bench.spice > ngspice.log 2>&1; echo @} < $simroot/jobs.txt"]
set done 0
while {[gets $pipe d] >= 0} {
    incr done
    if {$done % 10 == 0 || $done == [llength $list]} {
        puts [format "  \[%d/%d\] %s  (%.0f s)" $done [llength $list] [lindex $meta($d) 0] [expr {([clock milliseconds]-$t0)/1000.0}]]
        flush stdout
    }
}
catch {close $pipe}

file mkdir [file join $build results]
set resf [file join $build results $runname.txt]
set out [open $resf w]
puts $out "# block=$cell source=$opt(-source) set=$opt(-set) models=$opt(-models)[expr {$opt(-mcdraws) > 0 ? " mcdraws=$opt(-mcdraws)" : ""}] [clock format [clock seconds] -gmt 1]"
set missing 0
set points [lmap d $list {list {*}$meta($d) $d [lindex $meta($d) 0] [lindex $meta($d) 2]}]
foreach s $shared { lassign $s name conds pdir pname pi; lappend points [list $name $conds {} $pdir $pname $pi] }
foreach pt $points {
    lassign $pt name conds - d dname n
    set data [file join $d ${dname}_$n.data]
    set vals {}
    if {[file exists $data]} { set fh [open $data]; set vals [join [string trim [read $fh]] { }]; close $fh }
    set bad [expr {$vals eq ""}]
    # a measurement that failed or a control-script error makes the figure untrustworthy, whatever was written
    if {[file exists $d/ngspice.log]} {
        set fh [open $d/ngspice.log]; set log [read $fh]; close $fh
        if {[regexp -line {^Error|^ *meas .* failed!} $log err]} { set bad 1; puts "  bench error: $name: [string trim $err]" }
    }
    foreach x $vals { if {![string is double -strict $x]} { set bad 1 } }
    if {$bad} {
        incr missing; set vals MISSING
        puts "  no figure: $name [dict values $conds] (see $d/ngspice.log)"
    }
    set kv {}; dict for {k v} $conds { lappend kv $k=$v }
    puts $out "$name\t$kv\t$vals"
}
close $out
puts "run_benches: results in $resf ($missing without a figure)"
