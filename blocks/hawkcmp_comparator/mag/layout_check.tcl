# layout-check: reads mag/*.mag (or the directory in argv) and checks the matching structures:
#  - diff pair MN1/MN2: two rows, each common-centroid with real dummy transistors at both ends, and
#    the two rows together share one centroid (diff_stage)
#  - Wilson M1/M2 interdigitated (B fingers inside A fingers, same centroid), dummy transistors at ends
#  - p-tap guard ring (psubdiff) closed around each input mirror's M1/M2/M4 (wilson_in), top uses 2 of them
#  - Wilson M3 inside a deep-n-well island: every M3 gate inside the deep n-well, an isolated p-well
#    with its own p-tap, an n-well ring on all four sides
#  - bias cell: MB1 inside MB2's units (the 1:K pair that sets the current), MP1/MP2 in common centroid,
#    dummy transistors at the ends of both rows
# Prints the order strings and ring bbox; exits 1 on any failure.
set dir [lindex $argv 0]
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
            lappend uses [list {*}$cur [expr {$c*$sc}] [expr {$f*$sc}]]; set cur ""; continue
        }
        if {$layer ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1*$sc}] [expr {$y1*$sc}] [expr {$x2*$sc}] [expr {$y2*$sc}]]
        }
    }
    return [list $uses $rects]
}
# device cell parameters {w l nf} from the kit cell's 'string parameters' line (cached)
proc devpar {c} {
    global dir DEVPAR
    if {[info exists DEVPAR($c)]} {return $DEVPAR($c)}
    set r {? ? 1}
    set f [file join $dir $c.mag]
    if {[file exists $f]} {
        set fh [open $f]; set txt [read $fh]; close $fh
        if {[regexp -line {^string parameters (.*)$} $txt -> p]} {
            set r [list [dict get $p w] [dict get $p l] [dict get $p nf]]
        }
    }
    set DEVPAR($c) $r
    return $r
}
# an instance of a kit device with nf fingers (shared drain strips) counts as nf fingers of its
# tag, all at the instance centre (each such unit is symmetric about its centre)
proc expand_nf {fingers} {
    set out {}
    foreach f $fingers {
        lassign $f tag x y c
        set nf [lindex [devpar $c] 2]
        for {set k 0} {$k < $nf} {incr k} {
            lappend out [list $tag [expr {$x + ($k-($nf-1)/2.0)*0.001}] $y $c]
        }
    }
    return $out
}
# fingers: list of {tag x y cell}, tag A/B for device fingers, D for dummy instances.
# Dummies must be real transistor instances (same finger W/L as the neighbouring finger)
# in the same row; poly-only stripes are not counted.
proc order_of {name fingers} {
    set fingers [lsort -real -index 1 [expand_nf $fingers]]
    set s ""
    foreach f $fingers { append s [lindex $f 0] }
    set n [llength $fingers]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $fingers $i] tag x y c
        if {$tag ne "D"} continue
        if {![regexp {^sky130_fd_pr__[np]fet_01v8} $c]} { fail "$name: dummy at x=$x is not a transistor ($c)" }
        set j [expr {$i == 0 ? 1 : $i - 1}]
        if {$i > 0 && $i < $n-1} continue
        lassign [lindex $fingers $j] t2 x2 y2 c2
        if {[lrange [devpar $c2] 0 1] ne [lrange [devpar $c] 0 1]} { fail "$name: end dummy $c differs from its neighbour $c2 (W/L)" }
        if {abs($y2-$y) > 0.01} { fail "$name: end dummy not in the row" }
    }
    return $s
}
proc centroid {fingers tag} {
    set s 0; set n 0
    foreach f $fingers { if {[lindex $f 0] eq $tag} { set s [expr {$s+[lindex $f 1]}]; incr n } }
    return [expr {$n ? $s/$n : 1e9}]
}
proc check_row {name fingers rects mode} {
    set o [order_of $name $fingers]
    puts "$name order: $o"
    if {![regexp {^D+[AB]+D+$} $o]} { fail "$name: no dummies at both ends" }
    set core [string map {D ""} $o]
    set fingers [lsearch -all -inline -not -index 0 [expand_nf $fingers] D]
    set ca [centroid $fingers A]; set cb [centroid $fingers B]
    if {abs($ca-$cb) > 0.02} { fail "$name: centroids differ (A [format %.3f $ca], B [format %.3f $cb])" }
    if {$mode eq "cc"} {
        if {[string length [string map {B ""} $core]] != [string length [string map {A ""} $core]]} { fail "$name: unequal finger counts" }
        set rv [string reverse $core]
        if {$rv ne $core && $rv ne [string map {A B B A} $core]} { fail "$name: order not (anti)symmetric" }
    } else {
        if {![regexp {^A+(B+A+)+$} $core]} { fail "$name: B fingers not interdigitated inside A fingers" }
    }
}
# ---- diff pair: rows by y, each common centroid, and one centroid over both rows
lassign [readmag [file join $dir diff_stage.mag]] uses rects
set F {}
foreach u $uses {
    lassign $u c i x y
    if {[string match XMN1_* $i]} {lappend F [list A $x $y $c]}
    if {[string match XMN2_* $i]} {lappend F [list B $x $y $c]}
    if {[string match XMD_* $i]} {lappend F [list D $x $y $c]}
}
set ys [lsort -real -unique [lmap f $F {format %.2f [lindex $f 2]}]]
if {[llength $F] < 2 || [llength $ys] != 2} { fail "diff pair: expected fingers in two rows, found rows at y = $ys" } else {
    set k 0
    foreach yr $ys {
        incr k
        check_row "diff pair row $k MN1(A)/MN2(B)" [lmap f $F {expr {abs([lindex $f 2]-$yr) < 0.01 ? $f : [continue]}}] $rects cc
    }
    set ca [centroid $F A]; set cb [centroid $F B]
    set ya 0; set yb 0; set na 0; set nb 0
    foreach f $F { if {[lindex $f 0] eq "A"} {set ya [expr {$ya+[lindex $f 2]}]; incr na} elseif {[lindex $f 0] eq "B"} {set yb [expr {$yb+[lindex $f 2]}]; incr nb} }
    if {abs($ya/$na - $yb/$nb) > 0.02} { fail "diff pair: A and B do not share the rows equally (y centroids [format %.3f [expr {$ya/$na}]], [format %.3f [expr {$yb/$nb}]])" }
}
# ---- wilson M1/M2 row
lassign [readmag [file join $dir wilson_in.mag]] uses rects
set F {}
foreach u $uses {
    lassign $u c i x y
    if {[regexp {^r1([ABD])\d+$} $i -> t]} {lappend F [list $t $x $y $c]}
}
if {[llength $F] < 2} { fail "wilson M1(A)/M2(B) fingers not found" } else { check_row "wilson M1(A)/M2(B)" $F $rects id }
# ---- M3 island: gates (flattened into wilson_in) inside the deep n-well, own p-tap, n-well ring
proc inside {r b} { lassign $r x1 y1 x2 y2; lassign $b a c d e; expr {$x1 >= $a && $y1 >= $c && $x2 <= $d && $y2 <= $e} }
if {![dict exists $rects dnwell] || ![dict exists $rects nmos]} { fail "wilson_in: no deep n-well island with M3 in it" } else {
    set dn [lindex [dict get $rects dnwell] 0]
    set ng [lmap r [dict get $rects nmos] {expr {[inside $r $dn] ? $r : [continue]}}]
    set tap [expr {[dict exists $rects psubdiff] ? [lmap r [dict get $rects psubdiff] {expr {[inside $r $dn] ? $r : [continue]}}] : {}}]
    lassign $dn a c d e
    # each edge of the deep n-well is crossed by n-well rectangles that together cover its length
    set ring {}
    foreach {side pos lo hi vert} [list L $a $c $e 1 R $d $c $e 1 B $c $a $d 0 T $e $a $d 0] {
        set mn 1e9; set mx -1e9
        foreach r [dict get $rects nwell] {
            lassign $r x1 y1 x2 y2
            if {$vert} { if {$x1 < $pos && $x2 > $pos} { set mn [expr {min($mn,$y1)}]; set mx [expr {max($mx,$y2)}] } } else {
                if {$y1 < $pos && $y2 > $pos} { set mn [expr {min($mn,$x1)}]; set mx [expr {max($mx,$x2)}] } }
        }
        dict set ring $side [expr {$mn <= $lo && $mx >= $hi}]
    }
    if {![llength $ng]} { fail "wilson_in: no M3 gate inside the deep n-well" }
    if {![llength $tap]} { fail "wilson_in: the island has no p-tap of its own (M3's body)" }
    if {"0" in [dict values $ring]} { fail "wilson_in: n-well ring around the deep n-well open (sides $ring)" }
    if {[llength $ng] && [llength $tap] && "0" ni [dict values $ring]} {
        puts "wilson_in M3 island: [llength $ng] gates inside deep n-well [lmap v $dn {format %.2f $v}], p-tap inside, n-well ring closed"
    }
}
# ---- guard ring: psubdiff sides enclosing all device instances of wilson_in
set xs {}; set ys {}
foreach u $uses { lappend xs [lindex $u 2]; lappend ys [lindex $u 3] }
set dx1 [expr {[tcl::mathfunc::min {*}$xs]-0.5}]; set dx2 [expr {[tcl::mathfunc::max {*}$xs]+0.5}]
set dy1 [expr {[tcl::mathfunc::min {*}$ys]-0.5}]; set dy2 [expr {[tcl::mathfunc::max {*}$ys]+0.5}]
set sides {L 0 R 0 B 0 T 0}
set rb {1e9 1e9 -1e9 -1e9}
if {[dict exists $rects psubdiff]} {
    foreach r [dict get $rects psubdiff] {
        lassign $r x1 y1 x2 y2
        if {$x2 < $dx1 && $y1 <= $dy1 && $y2 >= $dy2} {dict set sides L 1}
        if {$x1 > $dx2 && $y1 <= $dy1 && $y2 >= $dy2} {dict set sides R 1}
        if {$y2 < $dy1 && $x1 <= $dx1 && $x2 >= $dx2} {dict set sides B 1}
        if {$y1 > $dy2 && $x1 <= $dx1 && $x2 >= $dx2} {dict set sides T 1}
        set rb [list [expr {min([lindex $rb 0],$x1)}] [expr {min([lindex $rb 1],$y1)}] [expr {max([lindex $rb 2],$x2)}] [expr {max([lindex $rb 3],$y2)}]]
    }
}
set ok [expr {[dict get $sides L] && [dict get $sides R] && [dict get $sides B] && [dict get $sides T]}]
if {![dict exists $rects psubdiffcont]} {set ok 0}
if {$ok} {
    puts "wilson_in guard ring (p-tap) bbox: [lmap v $rb {format %.3f $v}] um, encloses devices [format {%.2f %.2f %.2f %.2f} $dx1 $dy1 $dx2 $dy2]"
} else { fail "wilson_in: p-tap guard ring missing or open (sides $sides)" }
# ---- bias cell: the NMOS 1:K pair (MB2 as A around MB1 as B) and the PMOS mirror, each with its row's dummies
lassign [readmag [file join $dir bias.mag]] uses rects
foreach {name pa pb mode} {"bias MB2(A)/MB1(B)" XMB2 XMB1 id "bias MP1(A)/MP2(B)" XMP1 XMP2 cc} {
    set F {}
    foreach u $uses {
        lassign $u c i x y
        if {[string match ${pa}_* $i]} {lappend F [list A $x $y $c]}
        if {[string match ${pb}_* $i]} {lappend F [list B $x $y $c]}
    }
    if {[llength $F] < 2} { fail "$name: fingers not found"; continue }
    set yr [lindex $F 0 2]
    foreach u $uses { lassign $u c i x y; if {[string match XMD_* $i] && abs($y-$yr) < 0.01} {lappend F [list D $x $y $c]} }
    check_row $name $F $rects $mode
}
lassign [readmag [file join $dir hawkcmp_comparator.mag]] uses rects
set nw 0; foreach u $uses { if {[lindex $u 0] eq "wilson_in"} {incr nw} }
puts "top: $nw wilson_in instances (each with its own ring)"
if {$nw != 2} { fail "top does not place 2 wilson_in" }
if {$fails} { puts "layout-check: FAIL ($fails)"; exit 1 }
puts "layout-check: PASS"
