# hawkcmp_sh top: the four sub-cells, the hold capacitor XCH and the routing of every net.
# Floorplan (x right, y up):
#   sh_boot (ports on its right edge) | XCH in a closed p-tap guard ring (vss)  | channel | sh_clkgen, sh_reg
#                                     | sh_mem above XCH                        |         | (mirrored, ports left)
# The held node g never enters the channel: it is XCH's top plate (metal4, c0) itself, joined to
# sh_boot's g port by a via2/via3 stack in the 3.3 um gap between sh_boot and XCH, and to sh_mem's g
# track by a stack inside M1's guard ring (M1 is sh_mem's bottom row, right above XCH). The other
# sh_boot ports (clocks s ad1 ad2 bn b2n, d, supplies) run in metal2 UNDER XCH to the channel: the
# capacitor's bottom plate (metal3, c1 = vdd) lies between them and g. Every other net is a metal3
# column in the channel (supplies 0.6 wide, signals 0.3), fed by metal2 stubs from the port edges.
source [file join $::env(HK_FLOW) hk_lib.tcl]
hk_read_netlist
set CELL hawkcmp_sh
# instances {name cell conns} and the MiM from the netlist
set insts {}; set cap ""
foreach d $::HK_DEVS($CELL) {
    lassign $d n model nets p
    if {$model eq "sky130_fd_pr__cap_mim_m3_1"} { set cap $d } else { lappend insts [list $n $model $nets] }
}
if {$cap eq ""} {error "no MiM capacitor in $CELL"}
lassign $cap capname _ capnets capp
lassign $capnets NG NV                  ;# c0 (top plate, metal4) = held node, c1 (metal3) = vdd
set CW [dict get $capp w]; set CL [dict get $capp l]
proc inst_of {c} {
    foreach i $::insts { if {[lindex $i 1] eq $c} { return $i } }
    error "no instance of $c in $::CELL"
}
# formal -> actual of an instance
proc conn {i} {
    lassign $i n c conns
    set r [dict create]
    foreach f $::HK_PORTS($c) a $conns { dict set r $f $a }
    return $r
}
foreach c {sh_clkgen sh_boot sh_mem sh_reg} {
    load $c
    select top cell
    set BB($c) [box values]
    set PP($c) [property hk_ports]
    set XB($c) [property hk_xb]
}
load sh_boot
select cell XCB
set CBB [box values]
load sh_mem
set MRING [property hk_ring]
hk_load $CELL
foreach c {sh_clkgen sh_boot sh_mem sh_reg} { set I($c) [inst_of $c]; set C($c) [conn $I($c)] }
if {[dict get $C(sh_boot) g] ne $NG || [dict get $C(sh_mem) g] ne $NG} {error "XCH c0 is not the g of sh_boot and sh_mem"}

# ---- x plan -------------------------------------------------------------------------------
# sh_boot at the origin; the g stack 1.34 + 0.3 clear of CB's capm (unrelated metal3, capm.11)
# and of XCH's capm
set vxg [expr {max([lindex $CBB 2] + 1.34 + 0.3 + 0.1, $XB(sh_boot) + 0.5)}]
set CX [expr {$vxg + 0.3 + 1.34 + 0.1}]
set ybss [dict get $PP(sh_boot) vss]
# guard ring centre line: 1.0 outside the capm; its bottom side under sh_boot's vss stub
set ry1 $ybss
set CY [expr {$ry1 + 1.0}]
set rx1 [expr {$CX - 1.0}]; set rx2 [expr {$CX + $CW + 1.0}]; set ry2 [expr {$CY + $CL + 1.0}]
foreach {n y} $PP(sh_boot) {
    if {$n ne "vss" && ($y < $CY + 0.5 || $y > $CY + $CL - 0.5)} {error "sh_boot port $n (y $y) not under XCH"}
}
# bottom plate widened 0.9 on the right: room for the via2 onto sh_boot's vdd stub
set plext 0.9
# channel columns: vdd first (next to the plate), then the nets that stay left, then the clocks
set cols {}
foreach n [list vdd vss d x c2 in out b2n b2 bn s ad1 ad2 clk] {
    set ok 0
    foreach i $insts { if {$n in [lindex $i 2]} {set ok 1} }
    if {!$ok} {error "net $n not in the netlist"}
    lappend cols $n
}
set XC0 [expr {max($CX + $CW + 1.34 + 0.3 + 0.05, $CX + $CW + $plext + 0.3 + 0.3)}]
set colx [dict create]; set k 0
foreach n $cols { dict set colx $n [expr {$XC0 + $k*1.5}]; incr k }
set XR [expr {$XC0 + ($k-1)*1.5 + 1.2}]
# sh_mem above the ring, its port edge 0.5 short of the plate's right edge (M1, its bottom-left
# row, then lies over XCH's upper left part)
set xbmem [expr {$CX + $CW + 0.5}]
set Xmem [expr {$xbmem - $XB(sh_mem)}]
set Ymem [expr {$ry2 + 0.3 + 1.5 - [lindex $BB(sh_mem) 1]}]

# ---- stubs and vias (dry run for the right column's vertical offsets) -------------------------
# left cells: {cell X Y}; right cells (mirrored): {cell Y}
proc plan {yck yreg} {
    global PP C colx XB XR
    set L [list [list sh_boot 0.0 0.0] [list sh_mem $::Xmem $::Ymem]]
    set R [list [list sh_clkgen $yck] [list sh_reg $yreg]]
    set stubs {}; set vias {}
    foreach l $L {
        lassign $l c X Y
        foreach {f y} $PP($c) {
            set a [dict get $C($c) $f]
            if {![dict exists $colx $a]} continue
            set hw [expr {[hk_supply $a] ? 0.2 : $::HK_TW/2}]
            lappend stubs [list $a [expr {$Y+$y}] [expr {$X+$XB($c)-0.4}] [expr {[dict get $colx $a]+0.3}] $hw $c]
            lappend vias [list $a [dict get $colx $a] [expr {$Y+$y}] $c]
        }
    }
    foreach r $R {
        lassign $r c Y
        foreach {f y} $PP($c) {
            set a [dict get $C($c) $f]
            if {![dict exists $colx $a]} continue
            set hw [expr {[hk_supply $a] ? 0.2 : $::HK_TW/2}]
            lappend stubs [list $a [expr {$Y+$y}] [expr {[dict get $colx $a]-0.3}] [expr {$XR+0.4}] $hw $c]
            lappend vias [list $a [dict get $colx $a] [expr {$Y+$y}] $c]
        }
    }
    return [list $stubs $vias]
}
proc conflicts {stubs vias} {
    set bad {}
    foreach v $vias {
        lassign $v vn vx vy vc
        foreach s $stubs {
            lassign $s sn sy sa sb hw sc
            if {$sn ne $vn && $vx+0.3 > $sa-0.14 && $vx-0.3 < $sb+0.14 && abs($vy-$sy) < 0.3+$hw+0.14} {
                lappend bad "via2 of $vn ($vc) at ($vx,$vy) vs stub of $sn ($sc) at $sy"
            }
        }
    }
    foreach s $stubs {
        lassign $s sn sy sa sb hw sc
        foreach t $stubs {
            lassign $t tn ty ta tb thw tc
            if {$sn ne $tn && $sa < $tb+0.14 && $ta < $sb+0.14 && abs($sy-$ty) < $hw+$thw+0.14} {
                lappend bad "stub of $sn ($sc) at $sy vs stub of $tn ($tc) at $ty"
            }
        }
    }
    return $bad
}
# sh_clkgen from the ring's bottom upwards, sh_reg from 2 um above it: each moved up in 0.1 um
# steps until no stub or via2 touches another net's
set yck [expr {$ry1 - 0.3 - [lindex $BB(sh_clkgen) 1]}]
for {set t 0} {$t < 400} {incr t} {
    set yreg [expr {$yck + [lindex $BB(sh_clkgen) 3] + 2.0 - [lindex $BB(sh_reg) 1]}]
    set bad {}
    foreach b [conflicts {*}[plan $yck $yreg]] { if {[string match "*(sh_clkgen)*" $b]} {lappend bad $b} }
    if {![llength $bad]} break
    set yck [expr {$yck + 0.1}]
}
set yreg0 $yreg
for {set t 0} {$t < 400} {incr t} {
    set bad [conflicts {*}[plan $yck $yreg]]
    if {![llength $bad]} break
    set yreg [expr {$yreg + 0.1}]
}
if {[llength $bad]} {error "placement: [lindex $bad 0]"}
puts "placement: sh_clkgen at y [format %.2f $yck], sh_reg at y [format %.2f $yreg] (+[format %.1f [expr {$yreg-$yreg0}]])"
lassign [plan $yck $yreg] STUBS VIAS

# ---- place ------------------------------------------------------------------------------------
proc put {c X Y {flip ""}} {
    box 0um 0um 0um 0um
    if {$flip eq "h"} {
        getcell $c h child 0 0 parent [hk_g $X]um [hk_g $Y]um
    } else {
        getcell $c child 0 0 parent [hk_g $X]um [hk_g $Y]um
    }
    identify [lindex $::I($c) 0]
}
put sh_boot 0 0
put sh_mem $Xmem $Ymem
put sh_clkgen [expr {$XR + $XB(sh_clkgen)}] $yck h
put sh_reg [expr {$XR + $XB(sh_reg)}] $yreg h

# ---- XCH, its guard ring, g and the plate's vdd -------------------------------------------------
set plate [hk_mim $CX $CY $CW $CL]
hk_rect m3 [expr {$CX+$CW}] [lindex $plate 1] [expr {$CX+$CW+$plext}] [lindex $plate 3]
hk_ring_t p $rx1 $ry1 $rx2 $ry2
property hk_xch [list $CX $CY [expr {$CX+$CW}] [expr {$CY+$CL}]]
property hk_xch_ring [list $rx1 $ry1 $rx2 $ry2]
# g from sh_boot: its port track carried on to the stack, metal4 onto the top plate
set ygb [dict get $PP(sh_boot) g]
hk_rect m2 [expr {$XB(sh_boot)-0.4}] [expr {$ygb-$::HK_TW/2}] $vxg [expr {$ygb+$::HK_TW/2}]
hk_via2 $vxg $ygb; hk_via3 $vxg $ygb
hk_rect m4 [expr {$vxg-0.3}] [expr {$ygb-0.5}] [expr {$CX+1.0}] [expr {$ygb+0.5}]
box [hk_g [expr {$vxg-0.1}]]um [hk_g [expr {$ygb-0.1}]]um [hk_g [expr {$vxg+0.1}]]um [hk_g [expr {$ygb+0.1}]]um
label $NG FreeSans 0.1 0 0 0 c metal4
# XCH's bottom plate (vdd) carried on to the left over the gap to sh_boot (0.3 short of its edge), except
# a window around g's stack: sh_boot's port stubs there lie under vdd metal3, not beside g
hk_rect m3 [expr {$XB(sh_boot)+0.3}] [lindex $plate 1] [lindex $plate 0] [expr {$ygb-0.72}]
hk_rect m3 [expr {$XB(sh_boot)+0.3}] [expr {$ygb+0.72}] [lindex $plate 0] [lindex $plate 3]
# and a vdd metal2 line above g's stub (via2 onto the plate's metal3): the stub's upper neighbour is vdd,
# not sh_boot's next port stub (s)
hk_rect m2 $XB(sh_boot) [expr {$ygb+0.5}] [expr {$vxg+0.3}] [expr {$ygb+1.3}]
hk_via2 [expr {$XB(sh_boot)+0.6}] [expr {$ygb+1.0}]
# g from sh_mem: a stack on its g track inside M1's ring (0.6 in from the ring's right side),
# metal4 straight down onto the top plate
lassign $MRING gx1 gy1 gx2 gy2
set xgm [expr {$Xmem + $gx2 - 0.6}]
set ygm [expr {$Ymem + [dict get $PP(sh_mem) g]}]
if {$xgm < $CX + 1.0 || $xgm > $CX + $CW - 1.0} {error "sh_mem's g stack not over XCH"}
hk_via2 $xgm $ygm; hk_via3 $xgm $ygm
hk_rect m4 [expr {$xgm-0.5}] [expr {$CY+$CL-1.0}] [expr {$xgm+0.5}] [expr {$ygm+0.3}]
# vdd: via2 from the widened plate onto sh_boot's vdd stub (which runs on under it to the column)
hk_via2 [expr {$CX+$CW+0.6}] [dict get $PP(sh_boot) vdd]
# the ring on vss: via1 along its bottom side where sh_boot's vss stub runs over it
for {set x [expr {$rx1 + 0.6}]} {$x < $rx2 - 0.5} {set x [expr {$x + 5.0}]} { hk_via1 $x $ry1 }
hk_via1 [expr {$rx2 - 0.4}] $ry1

# ---- stubs, via2, columns -------------------------------------------------------------------------
set span [dict create]
set done {}
foreach s $STUBS {
    lassign $s n y a b hw c
    hk_rect m2 $a [expr {$y-$hw}] $b [expr {$y+$hw}]
}
foreach v $VIAS {
    lassign $v n x y c
    # a via2 of the same net already close by on this column: bridge in m2, no second via
    set near ""
    foreach d $done { if {[lindex $d 0] eq $n && abs([lindex $d 1]-$y) < 0.9} {set near [lindex $d 1]} }
    if {$near ne ""} {
        hk_rect m2 [expr {$x-0.3}] [expr {min($y,$near)-0.3}] [expr {$x+0.3}] [expr {max($y,$near)+0.3}]
    } else { hk_via2 $x $y; lappend done [list $n $y] }
    if {![dict exists $span $n]} {dict set span $n [list $y $y]}
    lassign [dict get $span $n] lo hi
    dict set span $n [list [expr {min($lo,$y)}] [expr {max($hi,$y)}]]
}
# pins: the five ports at the top end of their columns (a top pin column reaches at least 2 um up)
set pins $::HK_PORTS($CELL)
dict for {n ab} $span {
    lassign $ab lo hi
    if {$hi - $lo < 2.0} {set hi [expr {$lo + 2.0}]}
    set cx [dict get $colx $n]
    set hw [expr {[hk_supply $n] ? 0.3 : 0.15}]
    hk_rect m3 [expr {$cx-$hw}] [expr {$lo-0.3}] [expr {$cx+$hw}] [expr {$hi+0.3}]
    dict set span $n [list $lo $hi]
    if {$n ni $pins} {
        box [hk_g [expr {$cx-$hw}]]um [hk_g [expr {$hi-0.3}]]um [hk_g [expr {$cx+$hw}]]um [hk_g [expr {$hi+0.3}]]um
        label $n FreeSans 0.3 0 0 0 c metal3
    }
}
set i 0
foreach p $pins {
    incr i
    if {![dict exists $span $p]} {error "port $p has no column"}
    lassign [dict get $span $p] lo hi
    set cx [dict get $colx $p]
    set hw [expr {[hk_supply $p] ? 0.3 : 0.15}]
    box [hk_g [expr {$cx-$hw}]]um [hk_g [expr {$hi-0.3}]]um [hk_g [expr {$cx+$hw}]]um [hk_g [expr {$hi+0.3}]]um
    label $p FreeSans 0.3 0 0 0 c metal3
    port make $i
    switch $p {
        vdd {port class inout; port use power}
        vss {port class inout; port use ground}
        clk {port class input; port use signal}
        default {port class inout; port use signal}
    }
}
hk_finish $CELL
set bb [hk_cellbbox]
puts "hawkcmp_sh: bbox $bb size [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]]"
quit -noprompt
