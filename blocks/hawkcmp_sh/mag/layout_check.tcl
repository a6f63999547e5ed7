# layout-check of hawkcmp_sh: reads mag/*.mag (or the directory in argv) and checks
#  (a) the dummy switch SD sits next to the main switch S1 on the held node g: sh_boot is flattened and
#      extracted by Magic (connectivity, not drawing intent); SD (gate bn, both diffusions on g) and S1
#      (gate sg, diffusions on g and d), found by their terminal nets and W/L from the schematic
#      netlist, must be in the same row with no device between them, centres at most 5 um apart,
#      and both must have a diffusion terminal on g;
#  (b) the memory device M1 (sh_mem, instances XM1_*) sits inside a closed n-tap guard ring, and the hold
#      capacitor XCH (the capm of the top cell) inside a closed p-tap guard ring: the tap diffusion
#      rectangles are rasterised on their own edges and a flood fill from the device must stay inside
#      the ring (an open side lets it out) and cover the whole device;
#  (c) M1 is next to XCH: its devices within 10 um of the capm (in the top cell).
# Prints what it found; exits 1 on any failure.
set dir [file normalize [lindex $argv 0]]
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set TOP hawkcmp_sh
set fails 0
proc fail {m} { global fails; incr fails; puts "FAIL: $m" }
proc readmag {f} {
    set fh [open $f]; set txt [read $fh]; close $fh
    set sc 0.01; if {[regexp {magscale 1 2} $txt]} {set sc 0.005}
    set layer ""; set uses {}; set rects [dict create]; set cur ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell inst]} {set cur [list $cell $inst]; set layer ""; continue}
        if {$cur ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            lappend uses [list {*}$cur [list $a $b [expr {$c*$sc}] $d $e [expr {$f*$sc}]]]; set cur ""; continue
        }
        if {$layer ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1*$sc}] [expr {$y1*$sc}] [expr {$x2*$sc}] [expr {$y2*$sc}]]
        }
    }
    return [list $uses $rects]
}
proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects { lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
    return [list $x1 $y1 $x2 $y2]
}
# box through a Magic transform {a b c d e f}: x' = a x + b y + c, y' = d x + e y + f
proc xform {t r} {
    lassign $t a b c d e f; lassign $r x1 y1 x2 y2
    set xs {}; set ys {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        lappend xs [expr {$a*$x + $b*$y + $c}]; lappend ys [expr {$d*$x + $e*$y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
proc fmt {b} { return [lmap v $b {format %.2f $v}] }
# the device subcell's extent (all its paint)
proc cellbox {c} {
    global dir
    set f [file join $dir $c.mag]
    if {![file exists $f]} {return {}}
    lassign [readmag $f] u r
    set all {}
    dict for {l rs} $r { if {$l ni {checkpaint labels properties}} { set all [concat $all $rs] } }
    return [bbox $all]
}
# closed ring test: tap rectangles (diffusion) around a target box. Coordinate-compressed grid from
# every rectangle edge; 4-connected flood fill from the target's centre through non-tap cells.
# Returns {enclosed covered inner}: enclosed = the fill never reaches the window border,
# covered = every cell under the target was reached (the target lies inside, not on, the ring),
# inner = the box of the enclosed region (the ring's inner edge).
proc ring_encloses {taps target} {
    lassign $target tx1 ty1 tx2 ty2
    set near {}
    foreach r $taps { lassign $r a b c d
        if {$c > $tx1-30 && $a < $tx2+30 && $d > $ty1-30 && $b < $ty2+30} {lappend near $r} }
    if {![llength $near]} {return {0 0 {}}}
    lassign [bbox [concat $near [list $target]]] wx1 wy1 wx2 wy2
    set wx1 [expr {$wx1-1}]; set wy1 [expr {$wy1-1}]; set wx2 [expr {$wx2+1}]; set wy2 [expr {$wy2+1}]
    set xs [list $wx1 $wx2 $tx1 $tx2]; set ys [list $wy1 $wy2 $ty1 $ty2]
    foreach r $near { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i]+[lindex $xs $i+1])/2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j]+[lindex $ys $j+1])/2.0}]
            set B($i,$j) 0
            foreach r $near { lassign $r a b c d
                if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} {set B($i,$j) 1; break} }
        }
    }
    set cx [expr {($tx1+$tx2)/2.0}]; set cy [expr {($ty1+$ty2)/2.0}]
    set si -1; set sj -1
    for {set i 0} {$i < $nx} {incr i} { if {$cx >= [lindex $xs $i] && $cx < [lindex $xs $i+1]} {set si $i} }
    for {set j 0} {$j < $ny} {incr j} { if {$cy >= [lindex $ys $j] && $cy < [lindex $ys $j+1]} {set sj $j} }
    if {$si < 0 || $sj < 0 || $B($si,$sj)} {return [list 0 0 [bbox $near]]}
    set stack [list [list $si $sj]]; set seen($si,$sj) 1; set open 0
    while {[llength $stack]} {
        lassign [lindex $stack end] i j; set stack [lrange $stack 0 end-1]
        if {$i == 0 || $j == 0 || $i == $nx-1 || $j == $ny-1} {set open 1; break}
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i+$di}]; set b [expr {$j+$dj}]
            if {[info exists seen($a,$b)] || $B($a,$b)} continue
            set seen($a,$b) 1; lappend stack [list $a $b]
        }
    }
    set covered [expr {!$open}]
    if {!$open} {
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {([lindex $xs $i]+[lindex $xs $i+1])/2.0}]
            if {$cx < $tx1 || $cx > $tx2} continue
            for {set j 0} {$j < $ny} {incr j} {
                set cy [expr {([lindex $ys $j]+[lindex $ys $j+1])/2.0}]
                if {$cy < $ty1 || $cy > $ty2} continue
                if {![info exists seen($i,$j)]} {set covered 0}
            }
        }
    }
    # the region the ring encloses (its inner edge)
    set inner {}
    if {!$open} {
        foreach k [array names seen] { lassign [split $k ,] i j
            lappend inner [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]] }
    }
    return [list [expr {!$open}] $covered [expr {[llength $inner] ? [bbox $inner] : {}}]]
}

# ---- schematic: the devices' nets and sizes ---------------------------------------------------------
set nl [file join $root build $TOP netlist lvs $TOP.spice]
if {![file exists $nl]} { puts "FAIL: no LVS netlist $nl (run make netlist-lvs)"; exit 1 }
set fh [open $nl]; set cur ""
while {[gets $fh line] >= 0} {
    set w [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $w 0]] eq ".subckt"} {set cur [lindex $w 1]; continue}
    if {$cur eq "sh_boot" && [regexp -nocase {^X(S1|SD) } $line -> nm]} {
        set nm [string toupper $nm]
        set NETS($nm) [lrange $w 1 4]
        regexp -nocase {\mW=([0-9.]+)} $line -> W($nm); regexp -nocase {\mL=([0-9.]+)} $line -> L($nm)
    }
}
close $fh
foreach d {S1 SD} { if {![info exists NETS($d)]} { puts "FAIL: X$d not in sh_boot of $nl"; exit 1 } }
lassign $NETS(S1) s1d s1g s1s; lassign $NETS(SD) sdd sdg sds
set G $s1d
if {$sdd ne $G || $sds ne $G} { fail "schematic: SD ($NETS(SD)) does not have both diffusions on S1's drain net $G" }

# ---- (a) SD next to S1 on g: Magic extraction of the flattened sh_boot -------------------------------
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hk_lc_[pid]_[clock clicks]]
file mkdir $tmp
set rc [file join $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}] libs.tech magic sky130A.magicrc]
set fh [open [file join $tmp x.tcl] w]
puts $fh "addpath $dir\nload sh_boot\nflatten hk_lc_boot\nload hk_lc_boot\nselect top cell\nextract path $tmp\nextract all\nquit -noprompt"
close $fh
catch {exec magic -dnull -noconsole -rcfile $rc [file join $tmp x.tcl] < /dev/null > [file join $tmp magic.log] 2>@1}
set ext [file join $tmp hk_lc_boot.ext]
set devs {}
if {![file exists $ext]} { fail "sh_boot: Magic extraction gave no .ext (see $tmp)" } else {
    set fh [open $ext]; set txt [read $fh]; close $fh
    set sc 0.005
    if {[regexp -line {^scale \S+ \S+ (\S+)} $txt -> lam]} { set sc [expr {$lam * 1e-8}] }
    foreach line [split $txt \n] {
        if {![regexp {^device \S+ (sky130_fd_pr__[np]fet_01v8\S*) (-?\d+) (-?\d+) \S+ \S+ (.*)$} $line -> model x y rest]} continue
        regexp {\ml=(\d+)} $rest -> l; regexp {\mw=(\d+)} $rest -> w
        set q [regexp -all -inline {"[^"]*"} $rest]
        set q [lmap s $q {string trim $s \"}]
        # "substrate" "gate" ... "term1" ... "term2" ...
        lappend devs [list $model [expr {$x*$sc}] [expr {$y*$sc}] [expr {$w*$sc}] [expr {$l*$sc}] [lindex $q 1] [lrange $q 2 end]]
    }
}
file delete -force $tmp
proc find_dev {gate terms W L} {
    set r {}
    foreach d $::devs {
        lassign $d model x y w l g t
        if {$g eq $gate && [lsort $t] eq [lsort $terms] && abs($w-$W) < 1e-3 && abs($l-$L) < 1e-3} {lappend r $d}
    }
    return $r
}
set sd [find_dev $sdg [list $G $G] $W(SD) $L(SD)]
set s1 [find_dev $s1g [list $s1d $s1s] $W(S1) $L(S1)]
puts "sh_boot: [llength $devs] transistors extracted; SD (gate $sdg, both diffusions on $G): [llength $sd]; S1 (gate $s1g, $s1d/$s1s): [llength $s1]"
if {[llength $sd] != 1} { fail "SD: expected one device with gate $sdg, W=$W(SD) L=$L(SD) and both diffusions on $G, found [llength $sd]" }
if {[llength $s1] != 1} { fail "S1: expected one device with gate $s1g, W=$W(S1) L=$L(S1) and diffusions on $s1d and $s1s, found [llength $s1]" }
if {[llength $sd] == 1 && [llength $s1] == 1} {
    lassign [lindex $sd 0] m xd yd; lassign [lindex $s1 0] m x1 y1
    if {abs($yd-$y1) > 0.01} { fail "SD (y [format %.2f $yd]) and S1 (y [format %.2f $y1]) not in the same row" } else {
        set between {}
        foreach d $devs { lassign $d m x y
            if {abs($y-$y1) < 0.01 && $x > min($xd,$x1)+1e-3 && $x < max($xd,$x1)-1e-3} {lappend between "[lindex $d 5]@[format %.2f $x]"} }
        set dist [expr {abs($x1-$xd)}]
        puts "row of S1: SD at x [format %.2f $xd], S1 at x [format %.2f $x1] (y [format %.2f $y1]), [format %.2f $dist] um apart, devices between: [expr {[llength $between] ? $between : "none"}]"
        if {[llength $between]} { fail "devices between SD and S1: $between" }
        if {$dist > 5.0} { fail "SD is [format %.2f $dist] um from S1 (at most 5 um)" }
        if {$G ni [lindex $s1 0 6] || $G ni [lindex $sd 0 6]} { fail "SD or S1 not on $G" }
    }
}

# ---- (b) guard rings ------------------------------------------------------------------------------------
lassign [readmag [file join $dir sh_mem.mag]] uses rects
set m1 {}
foreach u $uses {
    lassign $u c i t
    if {[string match XM1_* $i]} { set cb [cellbox $c]; if {[llength $cb]} {lappend m1 [xform $t $cb]} }
}
set M1BOX {}
if {![llength $m1]} { fail "sh_mem: no M1 instance (XM1_*)" } else {
    set M1BOX [bbox $m1]
    set taps {}
    foreach l {nsubdiff nsubdiffcont} { if {[dict exists $rects $l]} { set taps [concat $taps [dict get $rects $l]] } }
    lassign [ring_encloses $taps $M1BOX] enc cov rb
    if {$enc && $cov && [dict exists $rects nsubdiffcont]} {
        puts "sh_mem: M1 ([llength $m1] units, [fmt $M1BOX]) inside a closed n-tap guard ring (inner edge [fmt $rb])"
    } else { fail "sh_mem: M1 [fmt $M1BOX] not inside a closed n-tap guard ring (closed $enc, covers M1 $cov)" }
}
lassign [readmag [file join $dir $TOP.mag]] tuses trects
set XCH {}
if {![dict exists $trects mimcap]} { fail "$TOP: no MiM capacitor (capm) in the top cell" } else {
    set XCH [bbox [dict get $trects mimcap]]
    set taps {}
    foreach l {psubdiff psubdiffcont} { if {[dict exists $trects $l]} { set taps [concat $taps [dict get $trects $l]] } }
    lassign [ring_encloses $taps $XCH] enc cov rb
    if {$enc && $cov && [dict exists $trects psubdiffcont]} {
        puts "$TOP: XCH (capm [fmt $XCH]) inside a closed p-tap guard ring (inner edge [fmt $rb])"
    } else { fail "$TOP: XCH [fmt $XCH] not inside a closed p-tap guard ring (closed $enc, covers XCH $cov)" }
}
# ---- (c) M1 next to XCH ----------------------------------------------------------------------------------
set nmem 0
foreach u $tuses {
    lassign $u c i t
    if {$c ne "sh_mem"} continue
    incr nmem
    if {[llength $M1BOX] && [llength $XCH]} {
        lassign [xform $t $M1BOX] a b c2 d; lassign $XCH p q r s
        set dx [expr {max(0, $p-$c2, $a-$r)}]; set dy [expr {max(0, $q-$d, $b-$s)}]
        set dist [expr {hypot($dx,$dy)}]
        puts "$TOP: M1 [fmt [list $a $b $c2 $d]] is [format %.2f $dist] um from XCH"
        if {$dist > 10.0} { fail "M1 is [format %.2f $dist] um from XCH (at most 10 um)" }
    }
}
if {$nmem != 1} { fail "$TOP places $nmem sh_mem (expected 1)" }
if {$fails} { puts "layout-check: FAIL ($fails)"; exit 1 }
puts "layout-check: PASS"
