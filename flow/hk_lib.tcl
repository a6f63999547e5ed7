# hawkcmp layout library: common procs for the per-cell Magic scripts of every block.
# Device sizes are read from the block's LVS netlist (env HK_NETLIST; never hard-coded).
# Units: microns everywhere; geometry of each generated device is parsed from its .mag.
units microns
snap internal
set ::HK_MAG  $::env(HK_MAG)
cd $::HK_MAG
addpath $::HK_MAG

proc hk_g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }

# ---- netlist -------------------------------------------------------------
proc hk_read_netlist {} {
    set f [open $::env(HK_NETLIST)]
    set txt [read $f]; close $f
    set cur ""
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt"} {
            set cur [lindex $w 1]; set ::HK_PORTS($cur) [lrange $w 2 end]
            set ::HK_DEVS($cur) {}
        } elseif {[string tolower [lindex $w 0]] eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string toupper [string index $line 0]] eq "X"} {
            set nets {}; set params {}; set model ""
            foreach t [lrange $w 1 end] {
                if {[string first = $t] > 0} {
                    lassign [split $t =] k v
                    dict set params [string tolower $k] $v
                } else { lappend nets $t }
            }
            set model [lindex $nets end]; set nets [lrange $nets 0 end-1]
            lappend ::HK_DEVS($cur) [list [lindex $w 0] $model $nets $params]
        }
    }
}
# device record: {name model nets params}
proc hk_dev {cell name} {
    foreach d $::HK_DEVS($cell) {
        if {[string equal -nocase [lindex $d 0] $name]} { return $d }
    }
    error "device $name not in $cell"
}

# ---- painting --------------------------------------------------------------
proc hk_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [hk_g $x1]um [hk_g $y1]um [hk_g $x2]um [hk_g $y2]um
    paint $layer
}
# via1 at (x,y) with m1 and m2 pads
proc hk_via1 {x y} {
    hk_rect m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    hk_rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    hk_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc hk_via2 {x y} {
    hk_rect m2 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    hk_rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    hk_rect via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# horizontal substrate/well tap strip (type p or n) with li, mcon, m1
proc hk_tap_h {type x1 x2 yc} {
    if {$type eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    hk_rect $d $x1 [expr {$yc-0.3}] $x2 [expr {$yc+0.3}]
    hk_rect $c [expr {$x1+0.2}] [expr {$yc-0.085}] [expr {$x2-0.2}] [expr {$yc+0.085}]
    hk_rect li [expr {$x1+0.1}] [expr {$yc-0.17}] [expr {$x2-0.1}] [expr {$yc+0.17}]
    hk_rect mcon [expr {$x1+0.2}] [expr {$yc-0.085}] [expr {$x2-0.2}] [expr {$yc+0.085}]
    hk_rect m1 [expr {$x1+0.1}] [expr {$yc-0.2}] [expr {$x2-0.1}] [expr {$yc+0.2}]
}
proc hk_tap_v {type xc y1 y2} {
    if {$type eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    hk_rect $d [expr {$xc-0.3}] $y1 [expr {$xc+0.3}] $y2
    hk_rect $c [expr {$xc-0.085}] [expr {$y1+0.2}] [expr {$xc+0.085}] [expr {$y2-0.2}]
    hk_rect li [expr {$xc-0.17}] [expr {$y1+0.1}] [expr {$xc+0.17}] [expr {$y2-0.1}]
    hk_rect mcon [expr {$xc-0.085}] [expr {$y1+0.2}] [expr {$xc+0.085}] [expr {$y2-0.2}]
    hk_rect m1 [expr {$xc-0.2}] [expr {$y1+0.1}] [expr {$xc+0.2}] [expr {$y2-0.1}]
}
# substrate-tie guard ring (p-tap in psub): centre-line rectangle x1 y1 x2 y2
proc hk_ring {x1 y1 x2 y2} {
    hk_tap_h p [expr {$x1-0.3}] [expr {$x2+0.3}] $y1
    hk_tap_h p [expr {$x1-0.3}] [expr {$x2+0.3}] $y2
    hk_tap_v p $x1 [expr {$y1-0.3}] [expr {$y2+0.3}]
    hk_tap_v p $x2 [expr {$y1-0.3}] [expr {$y2+0.3}]
}

# ---- device generation ------------------------------------------------------
proc hk_parse_mag {fname} {
    set f [open $fname]; set txt [read $f]; close $f
    set sc 0.01
    if {[regexp {magscale 1 2} $txt]} {set sc 0.005}
    set layer ""; set r [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend r $layer [list [expr {$a*$sc}] [expr {$b*$sc}] [expr {$c*$sc}] [expr {$d*$sc}]]
        }
    }
    return $r
}
proc hk_bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach q $rects {
        lassign $q a b c d
        if {$a<$x1} {set x1 $a}; if {$b<$y1} {set y1 $b}
        if {$c>$x2} {set x2 $c}; if {$d>$y2} {set y2 $d}
    }
    return [list $x1 $y1 $x2 $y2]
}
# returns dict: cell, diff {bbox}, S {bbox}, D {bbox}, G {bbox} (mos) in device coords, and
# terms: list of {S|D bbox} for every source/drain strip in x order (nf>1: S D S ..., the drain
# strips shared by two neighbouring fingers of the same device, the kit's native diffusion sharing)
# li = 1: source/drain strips in li only (no mcon, no metal1 over the device): each strip is
#   contacted to metal1 once, below the device (hk_row). Measured on a W=6 L=0.2 finger: the
#   source-to-drain wiring C falls from 0.89 to 0.36 fF and the strip-to-substrate C halves.
proc hk_mosgen {model w l {nf 1} {li 0}} {
    set key "$model/$w/$l/$nf/$li"
    if {[info exists ::HK_GEN($key)]} {return $::HK_GEN($key)}
    set here $::HK_CUR
    load hk_scratch_gen
    box 0um 0um 0um 0um
    set iname g[array size ::HK_GEN]
    set vsd [expr {$li ? 0 : 100}]
    magic::gencell sky130::$model $iname w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc $vsd viadrn $vsd viagate 100
    set c [instance list celldef $iname]
    load $c; save $c; load $here
    set r [hk_parse_mag $c.mag]
    if {[string match *pfet* $model]} {set dl pdiff; set gl pmos} else {set dl ndiff; set gl nmos}
    set gate [hk_bbox [dict get $r $gl]]
    set gtop [lindex $gate 3]
    # metal1: gate pads above the gate top; source/drain strips grouped by x centre
    set G {}; set sd {}
    foreach q [dict get $r metal1] {
        if {[lindex $q 1] >= $gtop} {lappend G $q} elseif {!$li} {lappend sd $q}
    }
    if {$li} {
        foreach q [dict get $r locali] { if {[lindex $q 3] <= $gtop} {lappend sd $q} }
    }
    # cluster the strip rectangles by overlapping x ranges
    set cl {}
    foreach q [lsort -real -index 0 $sd] {
        if {[llength $cl] && [lindex $q 0] <= [lindex $cl end 1]} {
            lset cl end 1 [expr {max([lindex $cl end 1], [lindex $q 2])}]
            lset cl end 2 [concat [lindex $cl end 2] [list $q]]
        } else { lappend cl [list [lindex $q 0] [lindex $q 2] [list $q]] }
    }
    set terms {}; set i 0
    foreach k $cl {
        lappend terms [list [expr {$i % 2 ? "D" : "S"}] [hk_bbox [lindex $k 2]]]
        incr i
    }
    if {[llength $terms] != $nf + 1} {error "hk_mosgen $model nf $nf: [llength $terms] s/d strips"}
    set alld [dict get $r $dl]; lappend alld $gate
    set d [dict create cell $c gate $gate diff [hk_bbox $alld] S [lindex $terms 0 1] D [lindex $terms 1 1] \
        G [hk_bbox $G] terms $terms li $li]
    if {[dict exists $r nwell]} {dict set d nwell [hk_bbox [dict get $r nwell]]}
    set ::HK_GEN($key) $d
    return $d
}
# x extent of a row of fingers (as hk_row places them), to right-align a short row
proc hk_row_width {fingers} {
    set w 0.0
    foreach f $fingers {
        lassign $f model fw l S G D iname tag nf
        if {$nf eq ""} {set nf 1}
        lassign [dict get [hk_mosgen $model $fw $l $nf $::HK_SDLI] diff] dx1 dy1 dx2 dy2
        set w [expr {$w + ($dx2-$dx1) + $::HK_GAP}]
    }
    return [expr {$w - $::HK_GAP}]
}
proc hk_place {cell iname x y} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent [hk_g $x]um [hk_g $y]um
    identify $iname
}

# a kit poly resistor DEV of CELL as an even number of series segments (each at most MAXSEG um long, so both
# ends come out at the bottom), side by side at PITCH with the last one at x = XRIGHT, their bottom contacts'
# lower edge at y = Y0, joined in metal1 (top straps for (0,1), (2,3) ..., bottom for (1,2) ...); netgen adds
# the lengths back. Returns a dict: segx (the segments' x), oy (their y), B (a segment's bottom metal1 bbox,
# segment coordinates; instances <dev without its X>_0 ...), ra rb (the nets of the first and the last segment's free end), rsub, nseg, lseg.
proc hk_res_series {cell dev xright y0 {maxseg 10.0} {pitch 2.0}} {
    lassign [hk_dev $cell $dev] rname rmodel rnets rp
    lassign $rnets ra rb rsub
    set L [dict get $rp l]
    set nseg [expr {int(ceil($L/$maxseg))}]; if {$nseg % 2} {incr nseg}
    set lseg [hk_g [expr {$L/double($nseg)}]]
    set here $::HK_CUR
    load hk_scratch_gen
    box 0um 0um 0um 0um
    magic::gencell sky130::$rmodel gr w 0.35 l $lseg nx 1 m 1 guard 0 full_metal 1 vias 1
    set rc [instance list celldef gr]
    load $rc; save $rc; load $here
    set g [hk_parse_mag $rc.mag]
    set T {}; set B {}
    foreach q [dict get $g metal1] { if {[lindex $q 1] > 0} {lappend T $q} else {lappend B $q} }
    set T [hk_bbox $T]; set B [hk_bbox $B]
    set oy [expr {$y0 - [lindex $B 1]}]
    set xs [expr {$xright - ($nseg-1)*$pitch}]
    set segx {}
    for {set i 0} {$i < $nseg} {incr i} {
        set ox [expr {$xs + $i*$pitch}]
        hk_place $rc [regsub -nocase {^X} $rname {}]_$i $ox $oy
        lappend segx $ox
    }
    for {set i 0} {$i < $nseg-1} {incr i} {
        set xa_ [expr {[lindex $segx $i] + [lindex $T 0]}]
        set xb_ [expr {[lindex $segx [expr {$i+1}]] + [lindex $T 2]}]
        if {$i % 2 == 0} { set q $T } else { set q $B }
        hk_rect m1 $xa_ [expr {$oy+[lindex $q 1]}] $xb_ [expr {$oy+[lindex $q 1]+0.4}]
    }
    return [dict create segx $segx oy $oy B $B ra $ra rb $rb rsub $rsub nseg $nseg lseg $lseg]
}
proc hk_load {cell} { set ::HK_CUR $cell; file delete -force $cell.mag; load $cell }

# ---- row builder -----------------------------------------------------------
# fingers: list of {model w l S G D iname tag ?nf?} (nf>1: one kit device of nf fingers with
# shared drain strips, S D S ..., drawn as one unit); diff bottoms aligned at y0, start x0.
# bot: nets of bottom tracks (nearest first), top: nets of gate tracks (nearest first)
# tap: {} or {p vss} / {n vdd}: tap strip placed as farthest bottom track.
# returns dict with tracks (list of {net y}), x1 x2 (finger span), ylo yhi, fingers
if {![info exists ::HK_PITCH]} {set ::HK_PITCH 0.9}
# rows drawn while HK_SDLI is 1 get li-only source/drain strips (hk_mosgen)
if {![info exists ::HK_SDLI]} {set ::HK_SDLI 0}
set ::HK_GAP 0.7
# dummies: 'poly' = dummy gate stripes (not devices, nothing to reconcile in LVS);
# 'device' = tied-off transistors (need matching dummies in the schematic for LVS)
if {![info exists ::HK_DUMMY]} {set ::HK_DUMMY device}
proc hk_row {x0 y0 fingers bot top {tap {}}} {
    set x $x0; set fl {}; set ymaxg -1e9
    set ytop_dev -1e9
    foreach f $fingers {
        lassign $f model w l S G D iname tag nf
        if {$nf eq ""} {set nf 1}
        set g [hk_mosgen $model $w $l $nf $::HK_SDLI]
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        set ox [expr {$x - $dx1}]; set oy [expr {$y0 - $dy1}]
        set x [expr {$x + ($dx2-$dx1) + $::HK_GAP}]
        if {$tag eq "D" && $::HK_DUMMY eq "poly"} {
            # dummy gate: poly stripe of the same L at the finger pitch, no diffusion
            lassign [dict get $g gate] a b c d
            hk_rect poly [expr {$a+$ox}] [expr {$b+$oy-0.13}] [expr {$c+$ox}] [expr {$d+$oy+0.13}]
            lappend fl [list $f $g $ox $oy]
            continue
        }
        hk_place [dict get $g cell] $iname $ox $oy
        lappend fl [list $f $g $ox $oy]
        set gy2 [expr {$oy + [lindex [dict get $g G] 3]}]
        if {$gy2 > $ymaxg} {set ymaxg $gy2}
    }
    set x1 $x0; set x2 [expr {$x - $::HK_GAP}]
    set tracks {}
    # bottom tracks
    set i 0; set ybot {}
    foreach n $bot {
        incr i
        set yt [expr {$y0 - 0.6 - $::HK_PITCH*($i-1) - 0.2}]
        dict set ybot $n $yt
        lappend tracks [list $n $yt]
    }
    set ylo [expr {$y0 - 0.6 - $::HK_PITCH*([llength $bot]-1) - 0.2}]
    if {[llength $tap]} {
        lassign $tap ttype tnet
        set yt [expr {$ylo - $::HK_PITCH - 0.2}]
        dict set ybot $tnet $yt
        hk_tap_h $ttype [expr {$x1-0.3}] [expr {$x2+0.3}] $yt
        lappend tracks [list $tnet $yt tap $x1 $x2]
        set ylo $yt
    }
    set i 0; set ytopd {}
    foreach n $top {
        incr i
        set yt [expr {$ymaxg + 0.6 + $::HK_PITCH*($i-1) + 0.2}]
        dict set ytopd $n $yt
        lappend tracks [list $n $yt]
    }
    set yhi [expr {$ymaxg + 0.6 + $::HK_PITCH*([llength $top]-1) + 0.2}]
    # stubs
    foreach e $fl {
        lassign $e f g ox oy
        lassign $f model w l S G D iname tag
        if {$tag eq "D" && $::HK_DUMMY eq "poly"} continue
        foreach tm [dict get $g terms] {
            lassign $tm term bb
            set net [expr {$term eq "S" ? $S : $D}]
            lassign $bb a b c d
            set a [expr {$a+$ox}]; set c [expr {$c+$ox}]; set b [expr {$b+$oy}]
            if {![dict exists $ybot $net]} {error "net $net has no bottom track"}
            set yt [dict get $ybot $net]
            if {[dict get $g li]} {
                # li strip: one mcon below the diffusion, metal1 from there to the track
                set xm [expr {($a+$c)/2.0}]; set yc [expr {$oy + [lindex [dict get $g diff] 1] - 0.3}]
                hk_rect li $a $yc $c $b
                hk_rect li $a [expr {$yc-0.17}] $c $yc
                hk_rect mcon [expr {$xm-0.085}] [expr {$yc-0.085}] [expr {$xm+0.085}] [expr {$yc+0.085}]
                set a [expr {$xm-0.145}]; set c [expr {$xm+0.145}]; set b [expr {$yc+0.145}]
            }
            hk_rect m1 $a $b $c [expr {$yt}]
            if {$term eq "S"} {set vx [expr {$c-0.2}]} else {set vx [expr {$a+0.2}]}
            hk_track_use $net $yt $a
            if {[llength $tap] && $net eq [lindex $tap 1] && $yt == $ylo} {
                hk_rect m1 $a $yt $c $b
            } else { hk_via1 $vx $yt }
        }
        lassign [dict get $g G] a b c d
        set a [expr {$a+$ox}]; set c [expr {$c+$ox}]; set d [expr {$d+$oy}]
        if {![dict exists $ytopd $G]} {error "net $G has no gate track"}
        set yt [dict get $ytopd $G]
        set xm [expr {($a+$c)/2.0}]
        set hw [expr {max(($c-$a)/2.0, 0.15)}]
        hk_rect m1 [expr {$xm-$hw}] [expr {$d-0.05}] [expr {$xm+$hw}] $yt
        hk_via1 $xm $yt
        hk_track_use $G $yt [expr {$xm-$hw}]
    }
    return [dict create tracks $tracks x1 $x1 x2 $x2 ylo [expr {$ylo-0.3}] yhi [expr {$yhi+0.3}] fingers $fl]
}
# leftmost x at which a track (net,y) is used: signal tracks start there, not at the cell edge
# (less wiring C on the high-impedance nets); supply tracks (vdd/vss) keep the full span.
proc hk_track_use {net y x} {
    set k "$net,[hk_g $y]"
    if {![info exists ::HK_TXMIN($k)] || $x < $::HK_TXMIN($k)} {set ::HK_TXMIN($k) $x}
}
# signal m2 track width (um); via1 pads stay 0.4 x 0.4. Supply tracks are 0.4 wide.
set ::HK_TW 0.2
proc hk_supply {n} { return [expr {$n in {vdd vss}}] }
# draw m2 tracks from xa to xb, and m1 joiners for nets with several tracks at xj...
# tracks: list of {net y ?tap?}. Returns dict net -> list of y.
proc hk_tracks {tracks xa xb xj} {
    set bynet [dict create]
    foreach t $tracks {
        lassign $t n y
        set k "$n,[hk_g $y]"
        if {[hk_supply $n] || [lindex $t 2] eq "tap" || ![info exists ::HK_TXMIN($k)]} {
            hk_rect m2 $xa [expr {$y-0.2}] $xb [expr {$y+0.2}]
        } else {
            set x0 [expr {max($xa, $::HK_TXMIN($k) - 0.1)}]
            hk_rect m2 $x0 [expr {$y-$::HK_TW/2}] $xb [expr {$y+$::HK_TW/2}]
        }
        if {[lindex $t 2] eq "tap"} {
            # via1 row between tap m1 and its m2 track
            set tx [lindex $t 3]; set tx2 [expr {min([lindex $t 4], $tx+1.3)}]
            hk_rect via1 [expr {$tx+0.1}] [expr {$y-0.13}] $tx2 [expr {$y+0.13}]
        }
        dict lappend bynet $n $y
    }
    set x $xj
    dict for {n ys} $bynet {
        if {[llength $ys] < 2} continue
        set ys [lsort -real $ys]
        hk_rect m1 [expr {$x-0.2}] [lindex $ys 0] [expr {$x+0.2}] [lindex $ys end]
        foreach y $ys { hk_via1 $x $y }
        set x [expr {$x + 1.0}]
    }
    return [list $bynet $x]
}
# record ports: net -> {y xa xb} as a property string; label + port on m2 track
proc hk_ports {cell ports bynet xa xb} {
    set p {}
    set i 0
    foreach n $ports {
        incr i
        set y [lindex [dict get $bynet $n] 0]
        set hw [expr {[hk_supply $n] ? 0.2 : $::HK_TW/2}]
        box [hk_g [expr {$xb-0.4}]]um [hk_g [expr {$y-$hw}]]um [hk_g $xb]um [hk_g [expr {$y+$hw}]]um
        label $n FreeSans 0.2 0 0 0 c metal2
        port make $i
        lappend p $n $y
    }
    # internal nets: plain labels (names in the extracted netlists, e.g. xd.tail, xg.n1)
    dict for {n ys} $bynet {
        if {$n in $ports} continue
        set y [lindex $ys 0]
        box [hk_g [expr {$xb-0.4}]]um [hk_g [expr {$y-$::HK_TW/2}]]um [hk_g $xb]um [hk_g [expr {$y+$::HK_TW/2}]]um
        label $n FreeSans 0.2 0 0 0 c metal2
    }
    property hk_ports $p
    property hk_xb $xb
}
# checker tags: list of fingers tags in x order, stored as a property
proc hk_tagprop {key row} {
    set s ""
    foreach e [dict get $row fingers] {
        set nf [lindex [lindex $e 0] 8]; if {$nf eq ""} {set nf 1}
        append s [string repeat [lindex [lindex $e 0] 7] $nf]
    }
    property $key $s
}
proc hk_finish {cell} {
    load $cell
    select top cell
    save $cell
    cellname delete hk_scratch_gen
}

# y0 for a row stacked above a row whose top edge is prev_yhi
proc hk_next_y0 {prev_yhi nbot {tap 0} {extra 0}} {
    set y [expr {$prev_yhi + 0.4 + 0.3 + 0.6 + $::HK_PITCH*($nbot-1) + 0.2 + $extra}]
    if {$tap} {set y [expr {$y + $::HK_PITCH + 0.2}]}
    return $y
}
# fingers for one device of cell: {S G D} from the netlist, m*nf fingers of W/nf
proc hk_dev_fingers {cell dname tag} {
    lassign [hk_dev $cell $dname] n model nets p
    lassign $nets d g s b
    set nf [dict get $p nf]; set W [dict get $p w]; set L [dict get $p l]
    # m parallel units of nf fingers each: m*nf fingers of W/nf (netgen merges them back)
    set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
    set w [expr {$W/double($nf)}]
    set fl {}
    for {set i 1} {$i <= $nf*$m} {incr i} {
        lappend fl [list $model $w $L $s $g $d ${dname}_$i $tag]
    }
    return $fl
}
# dummy fingers of a row: the schematic's XMD* devices (all terminals on one net) whose
# finger W and L equal w/l; exactly n fingers are required (one per row end by default).
proc hk_dummy_fingers {cell w l {n 2}} {
    set fl {}
    foreach d $::HK_DEVS($cell) {
        lassign $d nm model nets p
        if {![string match -nocase XMD* $nm]} continue
        set nf [dict get $p nf]; set fw [expr {[dict get $p w]/double($nf)}]
        if {abs($fw-$w) > 1e-6 || abs([dict get $p l]-$l) > 1e-6} continue
        if {[llength [lsort -unique $nets]] != 1} {error "dummy $nm of $cell has terminals on several nets: $nets"}
        set net [lindex $nets 0]
        for {set i 1} {$i <= $nf} {incr i} { lappend fl [list $model $fw [dict get $p l] $net $net $net] }
    }
    if {[llength $fl] != $n} {error "$cell: need $n dummy fingers W=$w L=$l (XMD* in the schematic), found [llength $fl]"}
    return $fl
}
# nwell over a pmos row (including its n-tap strip)
proc hk_nwell_row {row} {
    set ymax -1e9
    foreach e [dict get $row fingers] {
        lassign $e f g ox oy
        if {[dict exists $g nwell]} {
            set t [expr {$oy + [lindex [dict get $g nwell] 3]}]
            if {$t > $ymax} {set ymax $t}
        }
    }
    hk_rect nwell [expr {[dict get $row x1]-1.0}] [expr {[dict get $row ylo]-0.3}] \
        [expr {[dict get $row x2]+1.0}] $ymax
}
# bbox of a cell in microns
proc hk_cellbbox {} { select top cell; return [box values] }
# generic cell finish: tracks, joiners, ports
proc hk_wire_cell {cell rows ports {xa -0.5}} {
    set xr -1e9; set tracks {}
    foreach r $rows {
        if {[dict get $r x2] > $xr} {set xr [dict get $r x2]}
        set tracks [concat $tracks [dict get $r tracks]]
    }
    set xj [expr {$xr + 1.2}]
    set cnt [dict create]; set nj 0
    foreach t $tracks { dict incr cnt [lindex $t 0] }
    dict for {n c} $cnt { if {$c > 1} {incr nj} }
    set xb [expr {$xj + $nj*1.0 + 0.5}]
    lassign [hk_tracks $tracks $xa $xb $xj] bynet _
    hk_ports $cell $ports $bynet $xa $xb
    return [list $bynet $xb]
}

# ---- deep n-well island ------------------------------------------------------
# An isolated p-well for nfets whose body is not vss (e.g. tied to their source): p-well over
# the given interior box (devices and their own p-tap), deep n-well 1.03 beyond it, an n-well
# ring from the p-well edge to 0.4 beyond the deep n-well (nwell.5a: >= 1.03 inside, >= 0.4
# outside) carrying an n-tap ring with li and m1, and a via1 on the ring at each y in vdd_ys
# (where a vdd m2 track crosses it). Keep other n-wells >= 4.5 um from the deep n-well.
# Returns the outer box of the n-well ring.
proc hk_dnw_island {x1 y1 x2 y2 {vdd_ys {}}} {
    # the devices' own p-tap stays 0.13 from the n-well ring (diff/tap.11): 0.2 of p-well margin
    set x1 [expr {$x1-0.2}]; set y1 [expr {$y1-0.2}]; set x2 [expr {$x2+0.2}]; set y2 [expr {$y2+0.2}]
    hk_rect pwell $x1 $y1 $x2 $y2
    set d 1.03; set o 0.4
    hk_rect dnwell [expr {$x1-$d}] [expr {$y1-$d}] [expr {$x2+$d}] [expr {$y2+$d}]
    set X1 [expr {$x1-$d-$o}]; set Y1 [expr {$y1-$d-$o}]; set X2 [expr {$x2+$d+$o}]; set Y2 [expr {$y2+$d+$o}]
    foreach {a b c e} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $y1 $x1 $y2  $x2 $y1 $X2 $y2] {
        hk_rect nwell $a $b $c $e
    }
    # n-tap ring (one closed diffusion) on the centre line of the n-well ring, with li and m1;
    # contacts kept off the corners (li.5)
    set m [expr {($d+$o)/2.0}]
    set cx1 [expr {$x1-$m}]; set cy1 [expr {$y1-$m}]; set cx2 [expr {$x2+$m}]; set cy2 [expr {$y2+$m}]
    foreach {lay hw} {nsd 0.3 li 0.17 m1 0.2} {
        hk_rect $lay [expr {$cx1-$hw}] [expr {$cy1-$hw}] [expr {$cx2+$hw}] [expr {$cy1+$hw}]
        hk_rect $lay [expr {$cx1-$hw}] [expr {$cy2-$hw}] [expr {$cx2+$hw}] [expr {$cy2+$hw}]
        hk_rect $lay [expr {$cx1-$hw}] [expr {$cy1-$hw}] [expr {$cx1+$hw}] [expr {$cy2+$hw}]
        hk_rect $lay [expr {$cx2-$hw}] [expr {$cy1-$hw}] [expr {$cx2+$hw}] [expr {$cy2+$hw}]
    }
    foreach c {nsc mcon} {
        hk_rect $c [expr {$cx1+0.5}] [expr {$cy1-0.085}] [expr {$cx2-0.5}] [expr {$cy1+0.085}]
        hk_rect $c [expr {$cx1+0.5}] [expr {$cy2-0.085}] [expr {$cx2-0.5}] [expr {$cy2+0.085}]
        hk_rect $c [expr {$cx1-0.085}] [expr {$cy1+0.5}] [expr {$cx1+0.085}] [expr {$cy2-0.5}]
        hk_rect $c [expr {$cx2-0.085}] [expr {$cy1+0.5}] [expr {$cx2+0.085}] [expr {$cy2-0.5}]
    }
    foreach y $vdd_ys { hk_via1 $cx2 $y }
    return [list $X1 $Y1 $X2 $Y2 $cx2]
}

# ---- added for hawkcmp_sh (none of the procs above changed) -------------------
# units of one device for hk_row: its m*nf fingers of W/nf grouped into kit devices of equal size,
# at most maxnf fingers each, sharing diffusion (netgen adds parallel widths back: W=4 m=30 in the
# schematic matches three extracted W=40 devices). Instance names dname_1, dname_2 ...
proc hk_dev_units {cell dname tag {maxnf 10}} {
    lassign [hk_dev $cell $dname] n model nets p
    lassign $nets d g s b
    set nf [dict get $p nf]; set W [dict get $p w]; set L [dict get $p l]
    set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
    set tot [expr {$nf*$m}]; set w [expr {$W/double($nf)}]
    for {set u [expr {min($maxnf,$tot)}]} {$tot % $u} {incr u -1} {}
    set fl {}
    for {set i 1} {$i <= $tot/$u} {incr i} { lappend fl [list $model $w $L $s $g $d ${dname}_$i $tag $u] }
    return $fl
}
# closed tap ring of either type (p: p-tap, psub or p-well; n: n-tap, inside an n-well drawn by the
# caller): centre-line rectangle x1 y1 x2 y2, the same construction as hk_ring
proc hk_ring_t {type x1 y1 x2 y2} {
    hk_tap_h $type [expr {$x1-0.3}] [expr {$x2+0.3}] $y1
    hk_tap_h $type [expr {$x1-0.3}] [expr {$x2+0.3}] $y2
    hk_tap_v $type $x1 [expr {$y1-0.3}] [expr {$y2+0.3}]
    hk_tap_v $type $x2 [expr {$y1-0.3}] [expr {$y2+0.3}]
}
proc hk_via3 {x y} {
    hk_rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    hk_rect m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    hk_rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# MiM capacitor (sky130_fd_pr__cap_mim_m3_1) drawn directly, for sizes beyond the kit generator's
# 30 um limit: capm w x l with its lower left corner at (x,y), the same layer stack as the kit cell:
# metal3 bottom plate 0.2 beyond capm (terminal c1), contact 0.2 inside capm under a metal4 top
# plate (terminal c0). Magic extracts it as the kit device with w, l of the capm rectangle.
# Returns the metal3 plate box. Keep other metal3 >= 1.34 from the capm and via2 off it.
proc hk_mim {x y w l} {
    set x2 [expr {$x+$w}]; set y2 [expr {$y+$l}]
    hk_rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}]
    hk_rect mimcap $x $y $x2 $y2
    hk_rect m4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x2-0.195}] [expr {$y2-0.195}]
    hk_rect mimcapcontact [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
    return [list [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}]]
}
