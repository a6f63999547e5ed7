# hawkcmp_comparator top: subcells in two columns facing a central metal3 routing
# channel (right column mirrored), port tracks extended in metal2, via2 to metal3.
# The bias cell sits at the bottom of the left column: as wide as a Wilson it would widen the
# right column, and its nb reaches the diff stage's tail (low in the right column) on a short column.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL hawkcmp_comparator
# instances from the netlist: name cell {connections}
set insts {}
set f [open $::env(HK_NETLIST)]
set cur ""
while {[gets $f line] >= 0} {
    set w [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $w 0]] eq ".subckt"} {set cur [lindex $w 1]}
    if {$cur eq $CELL && [string tolower [string index $line 0]] eq "x"} {
        lappend insts [list [lindex $w 0] [lindex $w end] [lrange $w 1 end-1]]
    }
}
close $f
# per-cell bbox and port property
foreach c {wilson_in diff_stage gain_stage bias} {
    load $c
    select top cell
    set BB($c) [box values]
    set PP($c) [property hk_ports]
    set XB($c) [property hk_xb]
}
hk_load $CELL
# left column: the bias, then the two Wilson inputs; right column (mirrored): the differential and gain stages
set left {}; set right {}
foreach i $insts {
    lassign $i n c conns
    if {$c eq "wilson_in"} {lappend left $i} elseif {$c eq "bias"} {set left [linsert $left 0 $i]} else {lappend right $i}
}
# right column: gain_stage first (bottom), diff_stage above it: d1/d2 short
set right [lsort -command {apply {{a b} {expr {([lindex $a 1] eq "diff_stage") - ([lindex $b 1] eq "diff_stage")}}}} $right]
set nets {}
foreach i $insts { foreach n [lindex $i 2] { if {[lsearch $nets $n] < 0} {lappend nets $n} } }
set XL 0.0
set colx [dict create]
set k 0
foreach n $nets { dict set colx $n [expr {$XL + 1.2 + $k*1.5}]; incr k }
set XR [expr {$XL + 1.2 + ($k-1)*1.5 + 1.2}]
set vias {}
set ::STUBS {}; set ::V2 {}
proc place_col {lst side} {
    global BB PP XB XL XR colx vias
    set cury 0.0
    foreach i $lst {
        lassign $i n c conns
        lassign $BB($c) bx1 by1 bx2 by2
        if {![info exists ::EXTRA($n)]} {set ::EXTRA($n) 0.0}
        set cury [expr {$cury + $::EXTRA($n)}]
        set Y [expr {$cury - $by1}]
        if {$::DRY} {
        } elseif {$side eq "L"} {
            set X [expr {$XL - $XB($c)}]
            box 0um 0um 0um 0um
            getcell $c child 0 0 parent [hk_g $X]um [hk_g $Y]um
        } else {
            set X [expr {$XR + $XB($c)}]
            box 0um 0um 0um 0um
            getcell $c h child 0 0 parent [hk_g $X]um [hk_g $Y]um
        }
        if {!$::DRY} {identify $n}
        # connect ports: formal order from the subckt ports
        foreach formal $::HK_PORTS($c) actual $conns {
            set y [expr {$Y + [dict get $PP($c) $formal]}]
            set cx [dict get $colx $actual]
            set hw [expr {[hk_supply $actual] ? 0.2 : $::HK_TW/2}]
            if {$::DRY} {
            } elseif {$side eq "L"} {
                hk_rect m2 [expr {$XL - 0.3}] [expr {$y-$hw}] [expr {$cx+0.3}] [expr {$y+$hw}]
            } else {
                hk_rect m2 [expr {$cx-0.3}] [expr {$y-$hw}] [expr {$XR + 0.3}] [expr {$y+$hw}]
            }
            if {$side eq "L"} {lappend ::STUBS [list $actual $y [expr {$XL-0.3}] [expr {$cx+0.3}] $hw $n]} else {lappend ::STUBS [list $actual $y [expr {$cx-0.3}] [expr {$XR+0.3}] $hw $n]}
            # a via2 of the same net already close by on this column: bridge in m2, no second via
            set near ""
            foreach v $vias {
                if {[lindex $v 0] eq $actual && abs([lindex $v 1]-$y) < 0.9} {set near [lindex $v 1]}
            }
            if {$near ne ""} {
                if {!$::DRY} {hk_rect m2 [expr {$cx-0.3}] [expr {min($y,$near)-0.3}] [expr {$cx+0.3}] [expr {max($y,$near)+0.3}]}
                continue
            }
            if {!$::DRY} {hk_via2 $cx $y}
            lappend vias [list $actual $y]
            lappend ::V2 [list $actual $cx $y $n]
        }
        set cury [expr {$cury + ($by2-$by1) + 2.0}]
    }
}
# dry runs: an instance whose port stub would touch another net's via2 (or whose via2 would sit
# on another net's stub) is moved up in 0.5 um steps (both checks in one pass per try)
proc stub_conflict {} {
    foreach v $::V2 {
        lassign $v vn vx vy vi
        foreach st $::STUBS {
            lassign $st sn sy sa sb hw si
            if {$sn ne $vn && $vx+0.3 > $sa-0.14 && $vx-0.3 < $sb+0.14 && abs($vy-$sy) < 0.3+$hw+0.14} {
                return [list $si $vi "m2 stub of $sn at y $sy touches via2 of $vn at ($vx,$vy)"]
            }
        }
    }
    return {}
}
set ::DRY 1
for {set try 0} {$try < 60} {incr try} {
    set vias {}; set ::STUBS {}; set ::V2 {}
    place_col $left L; place_col $right R
    set c [stub_conflict]
    if {$c eq ""} break
    lassign $c si vi msg
    puts "placement: $msg -> move $si up"
    set ::EXTRA($si) [expr {$::EXTRA($si) + 0.5}]
}
if {[stub_conflict] ne ""} {error "placement: [lindex [stub_conflict] 2]"}
set ::DRY 0
set vias {}; set ::STUBS {}; set ::V2 {}
place_col $left L
place_col $right R
# metal3 columns
set span [dict create]
foreach v $vias {
    lassign $v n y
    if {![dict exists $span $n]} {dict set span $n [list $y $y]}
    lassign [dict get $span $n] a b
    dict set span $n [list [expr {min($a,$y)}] [expr {max($b,$y)}]]
}
dict for {n ab} $span {
    lassign $ab a b
    if {$b - $a < 2.0} {set b [expr {$a + 2.0}]}
    set cx [dict get $colx $n]
    # signal columns at minimum metal3 width (0.3), supplies 0.6; via2 pads stay 0.6
    set hw [expr {[hk_supply $n] ? 0.3 : 0.15}]
    hk_rect m3 [expr {$cx-$hw}] [expr {$a-0.3}] [expr {$cx+$hw}] [expr {$b+0.3}]
    dict set span $n [list $a $b]
}
# top-level pins on metal3 (top-cell geometry)
set i 0
foreach p $::HK_PORTS($CELL) {
    incr i
    lassign [dict get $span $p] a b
    set cx [dict get $colx $p]
    set hw [expr {[hk_supply $p] ? 0.3 : 0.15}]
    box [hk_g [expr {$cx-$hw}]]um [hk_g [expr {$b-0.3}]]um [hk_g [expr {$cx+$hw}]]um [hk_g [expr {$b+0.3}]]um
    label $p FreeSans 0.3 0 0 0 c metal3
    port make $i
    # pin class and use for LEF (from the .PININFO-style roles of the top ports)
    switch $p {
        vdd {port class inout; port use power}
        vss {port class inout; port use ground}
        out {port class output; port use signal}
        default {port class input; port use signal}
    }
}
hk_finish $CELL
set bb [hk_cellbbox]
puts "hawkcmp_comparator: bbox $bb size [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]]"
quit -noprompt
