#!/usr/bin/env tclsh
# Hand analysis (v3): the paper's equations (1)-(4), (7), the compliance floor, the offset budget, the delay and the
# bias cell (its current over PVT, its start-up and what it adds to the supply current), each evaluated from the
# simulator's operating point and set beside the simulator's own figure.
# usage: tclsh analysis/hand_analysis.tcl [-corners "tt ss ff"]   -> docs/hand_analysis.md
# Inputs are ideal sources hung from vdd (no rail above vdd: a source on vdd cannot hide a pin above it).
source [file join [file dirname [info script]] .. .. .. flow lib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file normalize [file join $root .. .. build hawkcmp_comparator]]
array set opt {-corners {tt ss ff}}
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
set lib [kit_lib]
set dut $build/netlist/schematic/hawkcmp_comparator.spice
if {![file exists $dut]} { die "run make netlist first" }
# small-signal corners: the datasheet's short set (the Monte Carlo rows use the same three points)
set pvt {tt {1.8 27} ss {1.62 125} ff {1.98 -40} sf {1.8 27} fs {1.8 27}}
# compliance: the two worst points of the sign-off set (cold, low vdd, slow n) and typical
set cpvt {{ss 1.62 -40} {fs 1.62 -40} {tt 1.8 27}}
set iin_c 20e-6;   # compliance row's pin current
set ovd 0.5e-6;    # delay row's overdrive (I1 = I2 -+ 0.5 uA)

# device -> ngspice instance path (v3: tail MT + MT2 and the Wilsons' sinks MK mirror the bias cell's MB1;
# gain stage's first CS and its replica)
set dev {M1 xw1.xm1 M2 xw1.xm2 M3 xw1.xm3 M4 xw1.xm4 K xw1.xmk N1 xd.xmn1 N2 xd.xmn2 P1 xd.xmp1 P2 xd.xmp2
         T xd.xmt T2 xd.xmt2 P18 xg.xmp18 P18R xg.xmp18r N19 xg.xmn19 N19R xg.xmn19r B1 xb.xmb1 B2 xb.xmb2}
# cdd/cgd are BSIM4's intrinsic terms only: the drain's own C also needs the overlap (cgdo) and junction (capbd)
set q {gm gds vth id vgs vds vdsat cgd cdb cdd cgg cgdo capbd}
proc model {n} { expr {[string match P* $n] ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"} }

# device sizes from the schematic netlist (continuation lines joined); area = W L mult (mult scales mismatch)
set fh [open $dut]; set net [regsub -all {\n\+} [read $fh] " "]; close $fh
foreach {n inst} {M1 XM1 M2 XM2 M3 XM3 M4 XM4 K XMK N1 XMN1 P1 XMP1 P18 XMP18 N19 XMN19 T XMT T2 XMT2 B1 XMB1 B2 XMB2 S1 XMS1} {
    if {![regexp -line "^$inst \[^\n\]*L=(\\S+) W=(\\S+)\[^\n\]* m=(\\d+)" $net -> l w m]} { die "no $inst in $dut" }
    set wl($n) [expr {double($w)/$l*$m}]; set area($n) [expr {double($w)*$l*$m}]; set size($n) "$m x $w/$l"
}
# Pelgrom coefficients measured on this kit (tt_mm, 60 draws, W=L=4): nfet 3.4, pfet 6.6 mV um
set avt_n 3.4e-3; set avt_p 6.6e-3
set dir $build/hand; file mkdir $dir
file copy -force [file join [file dirname $lib] spinit] $dir/.spiceinit

# run one deck; returns {name value ...} from every "name = value" line ngspice printed into the given files
proc spice {name body files} {
    global dir
    foreach f $files { file delete $dir/$f }
    set fh [open $dir/$name.spice w]; puts $fh "* hand analysis: $name\n$body\n.end"; close $fh
    catch {exec ngspice -b $dir/$name.spice > $dir/$name.log 2>@1}
    set r {}
    foreach f $files {
        if {![file exists $dir/$f]} { die "ngspice gave no $f (see $dir/$name.log)" }
        set fh [open $dir/$f]; set txt [read $fh]; close $fh
        foreach line [split $txt \n] { if {[regexp {^(\S+) = (\S+)} $line -> k val]} { dict set r [string tolower $k] $val } }
    }
    return $r
}
proc opv {r n k} {
    global dev
    set key "@m.xdut.[dict get $dev $n].m[model $n]\[$k\]"
    if {![dict exists $r $key]} { die "no $k for $n" }
    return [dict get $r $key]
}
# sign-off results: rows as {row conditions values}; stale when a schematic is newer than the file
proc results {f} {
    if {![file exists $f]} { return {} }
    set fh [open $f]; set l {}
    foreach line [split [read $fh] \n] { if {[regexp {^(\S+)\t([^\t]+)\t(.*)$} $line -> row c v]} { lappend l $row $c $v } }
    close $fh; return $l
}
proc find_row {res rows corner vdd temp} {
    foreach {row c v} $res {
        if {$row in $rows && [regexp "corner=$corner Vvdd=$vdd temperature=${temp}( |\$)" $c]} { return $v }
    }
    return {}
}
proc stale {f} {
    global root
    set t 0; foreach s [glob $root/xschem/*.sch] { set t [expr {max($t, [file mtime $s])}] }
    expr {[file exists $f] && [file mtime $f] < $t}
}
set sch_res $build/results/schematic_full.txt; set pex_res $build/results/pex_short.txt
set rs [results $sch_res]; set rp [results $pex_res]
set netcap $build/reports/pex_netcap.txt; set cwire {}
if {[file exists $netcap]} {
    set fh [open $netcap]; foreach line [split [read $fh] \n] { if {[regexp {^d1\s+\S+\s+(\S+)} $line -> c]} { set cwire [expr {$c*1e-15}] } }; close $fh
}
proc ratio {a b} { if {$b eq "" || $b == 0} { return - }; return [format %.2f [expr {double($a)/$b}]] }
proc note_src {f label} {
    if {![file exists $f]} { return "$label: missing ([file tail $f])." }
    if {[stale $f]} { return "$label: `[file tail $f]` is older than the schematics (a sizing change since): compare with care." }
    return "$label: `[file tail $f]`."
}

set md "# Hand analysis beside simulation (v3)\n\nGenerated by `analysis/hand_analysis.tcl`; do not edit. "
append md "Hand values use the paper's equations (and the ones derived below) with gm, gds, C and VGS from the simulator's operating point; "
append md "'sim' is the simulator's figure for the same quantity. Inputs: ideal sources from vdd (no rail above vdd).\n\n"
append md "Sizes (schematic netlist): M1 $size(M1), M2 $size(M2), M3 $size(M3) (body on its source y, deep-n-well island), "
append md "M4 $size(M4), bias sink MK $size(K) (gate nb); pair $size(N1), load $size(P1), tail MT $size(T) + MT2 $size(T2) (gate nb); gain stage MP18 $size(P18), MN19 $size(N19); bias cell MB1 $size(B1), MB2 $size(B2).\n\n"

# ---------- small-signal table, offset and delay inputs: one deck per corner ----------
set off {}; set dly {}
foreach corner $opt(-corners) {
    check_corner $corner
    lassign [dict get $pvt $corner] vdd temp
    set prints {}
    dict for {n p} $dev { foreach k $q { lappend prints "@m.xdut.$p.m[model $n]\[$k\]" } }
    lappend prints v(xdut.y1) v(xdut.d1) v(xdut.d2) v(xdut.xw1.a)
    # +-0.5 uA op points: the d1 - d2 that d1 must travel through in the delay row
    set r [spice hand_$corner ".include $dut\n.lib $lib $corner\n.option TEMP=$temp
Vvdd vdd 0 $vdd
I1 vdd i1 DC 10u AC 1
I2 vdd i2 DC 10u
XDUT vdd 0 i1 i2 out hawkcmp_comparator
.control
op
print [join $prints { }] > $dir/op_$corner.txt
ac lin 1 1k 1k
let rin = mag(v(i1))
let adiff = mag((v(xdut.d1)-v(xdut.d2))/(v(xdut.y1)-v(xdut.y2)))
print rin adiff > $dir/ac_$corner.txt
alter i1 dc = [expr {10e-6 - $ovd}]
op
let dm = v(xdut.d1) - v(xdut.d2)
print dm > $dir/dm_$corner.txt
alter i1 dc = [expr {10e-6 + $ovd}]
op
let dp = v(xdut.d1) - v(xdut.d2)
print dp > $dir/dp_$corner.txt
.endc" [list op_$corner.txt ac_$corner.txt dm_$corner.txt dp_$corner.txt]]
    foreach n [dict keys $dev] { foreach k $q { set v($n,$k) [opv $r $n $k] }; set gm($n) $v($n,gm); set ro($n) [expr {1.0/$v($n,gds)}] }
    set rin_sim [dict get $r rin]; set adiff_sim [dict get $r adiff]
    # (1) Wilson output resistance
    set rout [expr {1.0/$gm(M2) + $ro(M3)*(1 + $gm(M3)/$gm(M2)*(1 + $gm(M1)*$ro(M1)))}]
    # (3) differential gain
    set par [expr {$ro(N2)*$ro(P1)/($ro(N2)+$ro(P1))}]
    set a3 [expr {$gm(N1)*$par}]
    # d1's own C: intrinsic + overlap + junction of MN1 and MP1, plus the gate of MP18 it drives
    foreach n {N1 P1} { set cd($n) [expr {abs($v($n,cdd)) + $v($n,cgdo) + $v($n,capbd)}] }
    set cd1 [expr {$cd(N1) + $cd(P1) + $v(P18,cgg)}]
    # (4) time constant at the differential output (paper: the output node's C times ro||ro)
    set tau [expr {$cd1*$par}]
    # (7) paper's closed-loop input resistance; and ours: Rin = (1 + gm2/gm3)/gm1 for this wiring
    set rin7 [expr {(1.0/$ro(M1) + 1.0/($ro(M1)+$ro(M2)))/($gm(M3)*$gm(M4))}]
    set rin_h [expr {(1 + $gm(M2)/$gm(M3))/$gm(M1)}]
    append md "## $corner ($vdd V, $temp C), I1 = I2 = 10 uA\n\n| Quantity | Equation | Hand | Sim | Hand/Sim |\n|---|---|---|---|---|\n"
    append md [format "| Wilson output resistance | (1) | %.3g Gohm | - | - |\n" [expr {$rout/1e9}]]
    append md [format "| Differential gain y -> d | (3) gm_N1 (ro_N2 \\|\\| ro_P1) | %.1f | %.1f | %s |\n" $a3 $adiff_sim [ratio $a3 $adiff_sim]]
    append md [format "| Output time constant | (4) C_d1 (ro_N2 \\|\\| ro_P1) | %.3g ns (C_d1 = %.0f fF) | - | - |\n" [expr {$tau*1e9}] [expr {$cd1*1e15}]]
    append md [format "| Input resistance, paper | (7) | %.3g kohm | %.3g kohm | %.3g |\n" [expr {$rin7/1e3}] [expr {$rin_sim/1e3}] [expr {$rin7/$rin_sim}]]
    append md [format "| Input resistance, this wiring | (1 + gm2/gm3)/gm1 | %.3g kohm | %.3g kohm | %s |\n" [expr {$rin_h/1e3}] [expr {$rin_sim/1e3}] [ratio $rin_h $rin_sim]]
    append md [format "| gm1/I1 | - | %.1f /V | - | - |\n" [expr {$gm(M1)/$v(M1,id)}]]
    append md [format "| M1 Vds vs Vdsat (saturation margin) | - | %.0f mV vs %.0f mV | - | - |\n\n" [expr {$v(M1,vds)*1e3}] [expr {$v(M1,vdsat)*1e3}]]
    append md "Why: (3) and the wiring's Rin track the simulator; (7) is the paper's wiring, not ours (see the end).\n\n"

    # offset: sigma of each pair's Vth difference (Pelgrom), weight to y, then to input current through gm1
    set g {}
    set s [expr {sqrt(2)*$avt_n/sqrt($area(N1))}];  lappend g "Pair MN1/MN2" $s 1.0
    set s [expr {sqrt(2)*$avt_p/sqrt($area(P1))}];  lappend g "Load MP1/MP2" $s [expr {$gm(P1)/$gm(N1)}]
    set s [expr {sqrt(2)*$avt_n/sqrt($area(M1))}];  lappend g "M1 (y = VGS1(I))" $s 1.0
    set s [expr {sqrt(2)*$avt_n/sqrt($area(M2))}];  lappend g "M2 (moves I3 and the pin, not y)" $s 0.0
    set s [expr {sqrt(2)*$avt_n/sqrt($area(K))}];   lappend g "MK (moves I3 and the pin, not y)" $s 0.0
    # gain stage: MP18 vs its replica MP18R (and MN19 vs MN19R via gm19/gm18) at d1, divided by the y -> d gain
    set s [expr {sqrt(2)*$avt_p/sqrt($area(P18))}]; lappend g "Gain stage MP18/MP18R" $s [expr {1.0/$adiff_sim}]
    set s [expr {sqrt(2)*$avt_n/sqrt($area(N19))}]; lappend g "Gain stage MN19/MN19R" $s [expr {$gm(N19)/$gm(P18)/$adiff_sim}]
    set tot 0; set rows {}
    foreach {name s w} $g {
        set sy [expr {$s*$w}]; set tot [expr {$tot + $sy**2}]
        lappend rows $name $s $w [expr {$gm(M1)*$sy}]
    }
    set sig_i [expr {$gm(M1)*sqrt($tot)}]
    # Monte Carlo (40 draws): 3 sigma, population sigma as the datasheet computes it
    set mc {}
    set vals [find_row $rs offset $corner $vdd $temp]
    set vals [lmap x $vals {expr {[string is double -strict $x] ? $x : [continue]}}]
    if {[llength $vals] > 1} {
        set mean [expr {[tcl::mathop::+ {*}$vals]/double([llength $vals])}]
        set ss 0; foreach x $vals { set ss [expr {$ss + ($x-$mean)**2}] }
        set mc [expr {3*sqrt($ss/[llength $vals])}]
    }
    dict set off $corner [list $rows $sig_i $mc $vdd $temp]

    # delay: d1 travels from its -0.5 uA value to the trip (d1 = d2: the gain stage is replica-biased from d2)
    # at the slew the pair gives it: I = gm_pair * dI/gm1 (dI = 0.5 uA past the trip moves y by dI/gm1)
    set islew [expr {$gm(N1)*$ovd/$gm(M1)}]
    set dm [dict get $r dm]; set dp [dict get $r dp]
    set t [expr {$cd1*max(abs($dm), abs($dp))/$islew}]
    set tw [expr {$cwire eq "" ? "" : ($cd1+$cwire)*max(abs($dm), abs($dp))/$islew}]
    set tsim [lindex [find_row $rs {tpd tpd_corners} $corner $vdd $temp] 0]
    set tpex [lindex [find_row $rp {tpd tpd_corners} $corner $vdd $temp] 0]
    dict set dly $corner [list $vdd $temp $dm $dp $islew $cd(N1) $cd(P1) $v(P18,cgg) $cd1 $t $tsim $tw $tpex]
    puts "hand analysis $corner: A3 [format %.1f $a3]/[format %.1f $adiff_sim]; Rin [format %.2f [expr {$rin_h/1e3}]]k/[format %.2f [expr {$rin_sim/1e3}]]k; offset 3 sigma [format %.0f [expr {3*$sig_i*1e9}]] nA; delay [format %.1f [expr {$t*1e9}]] ns"
}

# ---------- bias cell: constant-gm reference over PVT, its start-up, its share of the supply ----------
# MB1 (diode, 1 unit) and MB2 (K units, source on R1) carry the same current (PMOS mirror MP1/MP2), so
# VGS1 = VGS2 + I R. Square law: gm1 R = 2 (1 - 1/sqrt(K)); weak inversion: I R = n UT ln K and gm1 R = ln K.
# Either way gm1 is set by R alone (not by vdd), and the tail (8 units of MB1) and the Wilson sinks MK follow I.
set kb [expr {$wl(B2)/$wl(B1)}]
regexp -line {^XR\S* (\S+) (\S+) \S+ sky130_fd_pr__res_(\S+) L=(\S+)} $net -> - - rmodel rlen
if {![info exists rmodel]} { die "no bias resistor (XR.. sky130_fd_pr__res_..) in $dut" }
set bias {}
foreach corner [all_corners] {
    set f bias_$corner.txt; file delete $dir/$f
    set body ".include $dut\n.lib $lib $corner
Vvdd vdd 0 1.8
I1 vdd i1 DC 10u
I2 vdd i2 DC 10u
XDUT vdd 0 i1 i2 out hawkcmp_comparator
.control
foreach v 1.62 1.8 1.98
  alter vvdd dc = \$v
  foreach t -40 27 125
    option temp = \$t
    op
    let ib = @m.xdut.xb.xmb1.msky130_fd_pr__nfet_01v8\[id\]
    let gm1 = @m.xdut.xb.xmb1.msky130_fd_pr__nfet_01v8\[gm\]
    let i2b = @m.xdut.xb.xmb2.msky130_fd_pr__nfet_01v8\[id\]
    let r = v(xdut.xb.sr)/i2b
    let hd = v(xdut.xb.pb) - v(xdut.xb.sr) - @m.xdut.xb.xmb2.msky130_fd_pr__nfet_01v8\[vdsat\]
    let it = @m.xdut.xd.xmt.msky130_fd_pr__nfet_01v8\[id\] + @m.xdut.xd.xmt2.msky130_fd_pr__nfet_01v8\[id\]
    let ik = @m.xdut.xw1.xmk.msky130_fd_pr__nfet_01v8\[id\]
    let is1 = @m.xdut.xb.xms1.msky130_fd_pr__pfet_01v8\[id\]
    let icell = @m.xdut.xb.xmp1.msky130_fd_pr__pfet_01v8\[id\] + @m.xdut.xb.xmp2.msky130_fd_pr__pfet_01v8\[id\] + is1
    let iblk = -i(vvdd) - 20e-6
    echo \"pt \$v \$t \$&ib \$&gm1 \$&r \$&hd \$&it \$&ik \$&is1 \$&icell \$&iblk \$&v(xdut.xb.s)\" >> $dir/$f
  end
end
.endc"
    set fh [open $dir/bias_$corner.spice w]; puts $fh "* hand analysis: bias cell at $corner\n$body\n.end"; close $fh
    catch {exec ngspice -b $dir/bias_$corner.spice > $dir/bias_$corner.log 2>@1}
    if {![file exists $dir/$f]} { die "ngspice gave no $f (see $dir/bias_$corner.log)" }
    set fh [open $dir/$f]
    foreach line [split [read $fh] \n] {
        if {[llength $line] == 13 && [lindex $line 0] eq "pt"} { dict set bias "$corner [lindex $line 1] [lindex $line 2]" [lrange $line 3 end] }
    }
    close $fh
    if {[dict size [dict filter $bias key "$corner *"]] != 9} { die "bias deck at $corner gave [dict size [dict filter $bias key "$corner *"]] of 9 points" }
}
# start-up: nb held at vss (the state a power-up can leave), the injection MS3 gives; and MS3 once running
set su {}
foreach p {{ss 1.62 -40} {tt 1.8 27} {ff 1.98 125}} {
    lassign $p corner vdd temp
    set tag su_${corner}
    set r [spice $tag ".include $dut\n.lib $lib $corner\n.option TEMP=$temp
Vvdd vdd 0 $vdd
I1 vdd i1 DC 10u
I2 vdd i2 DC 10u
XDUT vdd 0 i1 i2 out hawkcmp_comparator
Vhold xdut.nb 0 0
.control
op
let kick = @m.xdut.xb.xms3.msky130_fd_pr__nfet_01v8\[id\]
let s_off = v(xdut.xb.s)
print kick s_off > $dir/${tag}_off.txt
.endc" [list ${tag}_off.txt]]
    set run [dict get $bias "$corner $vdd $temp"]
    set r2 [spice ${tag}_on ".include $dut\n.lib $lib $corner\n.option TEMP=$temp
Vvdd vdd 0 $vdd
I1 vdd i1 DC 10u
I2 vdd i2 DC 10u
XDUT vdd 0 i1 i2 out hawkcmp_comparator
.control
op
let ims3 = @m.xdut.xb.xms3.msky130_fd_pr__nfet_01v8\[id\]
let s_on = v(xdut.xb.s)
print ims3 s_on > $dir/${tag}_on.txt
.endc" [list ${tag}_on.txt]]
    lappend su [list $corner $vdd $temp [dict get $r kick] [dict get $r s_off] [dict get $r2 s_on] [dict get $r2 ims3] [lindex $run 0]]
}
set UT0 [expr {1.380649e-23/1.602176634e-19}]
append md "## Bias cell: constant-gm reference (MB1 $size(B1), MB2 $size(B2) on R1 = $rmodel L = $rlen um)\n\n"
append md [format "MB1 and MB2 carry the same current, so VGS1 = VGS2 + I R: gm1 R = 2 (1 - 1/sqrt(K)) = %.2f with square-law devices and ln K = %.2f in weak inversion (K = %g). gm1 is set by R alone, not by vdd; the tail (%g units of MB1) and each Wilson's sink MK (%g units) copy I.\n\n" \
    [expr {2*(1-1/sqrt($kb))}] [expr {log($kb)}] $kb [expr {$wl(T)/$wl(B1) + $wl(T2)/$wl(B1)}] [expr {$wl(K)/$wl(B1)}]]
append md "| Corner | Temp | I (1.62 / 1.8 / 1.98 V) | Line: I(1.98)/I(1.62) - 1 | R1 (sim) | gm1 R (sim; hand 1.00 .. [format %.2f [expr {log($kb)}]]) | MB2 Vds - Vdsat at 1.62 V | Tail / I | MK / I | MS1 (start-up pull-up) |\n|---|---|---|---|---|---|---|---|---|---|\n"
set imin 1; set imax 0; set line 0; set g1 9; set g2 0; set hdmin 9
foreach corner [all_corners] { foreach temp {-40 27 125} {
    set pts [lmap vd {1.62 1.8 1.98} {dict get $bias "$corner $vd $temp"}]
    lassign [lindex $pts 1] ib gm1 r hd it ik is1
    set lo [lindex $pts 0 0]; set hi [lindex $pts 2 0]
    set ln [expr {$hi/$lo - 1}]; set line [expr {max($line, abs($ln))}]
    foreach x $pts { set imin [expr {min($imin, [lindex $x 0])}]; set imax [expr {max($imax, [lindex $x 0])}]
        set g1 [expr {min($g1, [lindex $x 1]*[lindex $x 2])}]; set g2 [expr {max($g2, [lindex $x 1]*[lindex $x 2])}] }
    set hdmin [expr {min($hdmin, [lindex $pts 0 3])}]
    append md [format "| %s | %s C | %.2f / %.2f / %.2f uA | %+.1f %% | %.1f kohm | %.2f | %.0f mV | %.2f | %.2f | %.0f nA |\n" $corner $temp \
        [expr {$lo*1e6}] [expr {$ib*1e6}] [expr {$hi*1e6}] [expr {$ln*100}] [expr {$r/1e3}] [expr {$gm1*$r}] [expr {[lindex $pts 0 3]*1e3}] \
        [expr {$it/$ib}] [expr {$ik/$ib}] [expr {$is1*1e9}]]
}}
# temperature: weak inversion I ~ UT/R, square law I ~ 1/(mu R^2) with mu ~ T^-1.5; R1's own change from the sim
set a [dict get $bias "tt 1.8 -40"]; set b [dict get $bias "tt 1.8 125"]
set tr [expr {398.15/233.15}]; set rr [expr {[lindex $a 2]/[lindex $b 2]}]
set hw [expr {$tr*$rr}]; set hs [expr {$tr**1.5*$rr**2}]; set sim [expr {[lindex $b 0]/[lindex $a 0]}]
set gsq [expr {2*(1-1/sqrt($kb))}]
set gwhy [expr {$g2 < $gsq ? "below the square-law figure: MB2's source sits I R above its body, and its body effect takes part of VGS1 - VGS2, leaving less for I R" : ($g1 > log($kb) ? "above the weak-inversion figure: check the devices' region" : "between the two hand limits (moderate inversion)")}]
append md [format "\nSpread over the full PVT set: %.2f to %.2f uA (x%.2f); the largest line change %.1f %%. gm1 R stays between %.2f and %.2f, %s; it moves by %.0f %% over the whole set while I moves by %.0f %%: the gm is what the cell holds. MB2 keeps at least %.0f mV above its Vdsat at 1.62 V (no branch holds a PMOS and an NMOS diode in series, which is what starved at ss 1.62 V -40 C).\n\n" \
    [expr {$imin*1e6}] [expr {$imax*1e6}] [expr {$imax/$imin}] [expr {$line*100}] $g1 $g2 $gwhy [expr {($g2/$g1-1)*100}] [expr {($imax/$imin-1)*100}] [expr {$hdmin*1e3}]]
append md [format "Temperature, tt 1.8 V: I(125 C)/I(-40 C) = %.2f simulated; hand %.2f in weak inversion (T ratio %.2f x R1(-40)/R1(125) = %.3f) and %.2f with the square law (T^1.5 x R1 ratio^2). Why it rises: a constant gm needs more current as UT and the mobility change; high_po's small temperature coefficient keeps R1 almost still (xhigh_po's -0.25 %%/K would have nearly doubled the spread).\n\n" \
    $sim $hw $tr $rr $hs]
append md "Start-up (MS1/MS2: an inverter on nb; MS3 pulls pb down while nb is low):\n\n| Point | nb held at vss: MS3 current (the kick) | s, nb held | s, running | MS3, running | I running |\n|---|---|---|---|---|---|\n"
foreach x $su {
    lassign $x corner vdd temp kick soff son ims3 ib
    append md [format "| %s %s V %s C | %.1f uA | %.2f V | %.0f mV | %.2g A | %.2f uA |\n" $corner $vdd $temp [expr {$kick*1e6}] $soff [expr {$son*1e3}] $ims3 [expr {$ib*1e6}]]
}
append md "\nWhy: with nb at vss MS2 is off and MS1 (gate nb) pulls s to vdd, so MS3 sinks current from pb and the loop starts; once nb rises MS2 pulls s to a few mV and MS3 is off. MS1's gate on nb (not vss) turns it off too once running at the low supplies (its standing current is the MS1 column above). The start-up rows (vdd ramps of 1 us and 1 ms) and the planted fault without MS3 check it in transient.\n\n"
# supply budget against the 60 uA row at its worst condition (I1 = 20.5, I2 = 19.5 uA: out settled high):
# each group's current from the op, beside the hand figure from the bias current
set sup {}
foreach p {{tt 1.8 27} {ss 1.98 125} {ff 1.98 125} {fs 1.98 125}} {
    lassign $p corner vdd temp
    set tag sup_${corner}_$temp
    set pf {}; foreach d {xw1.xm3 xw2.xm3} { lappend pf "@m.xdut.$d.msky130_fd_pr__nfet_01v8\[id\]" }
    set r [spice $tag ".include $dut\n.lib $lib $corner\n.option TEMP=$temp
Vvdd vdd 0 $vdd
I1 vdd i1 DC 20.5u
I2 vdd i2 DC 19.5u
XDUT vdd 0 i1 i2 out hawkcmp_comparator
.control
op
let legs = [join $pf { + }]
let tail = @m.xdut.xd.xmt.msky130_fd_pr__nfet_01v8\[id\] + @m.xdut.xd.xmt2.msky130_fd_pr__nfet_01v8\[id\]
let cell = @m.xdut.xb.xmp1.msky130_fd_pr__pfet_01v8\[id\] + @m.xdut.xb.xmp2.msky130_fd_pr__pfet_01v8\[id\] + @m.xdut.xb.xms1.msky130_fd_pr__pfet_01v8\[id\]
let ib = @m.xdut.xb.xmb1.msky130_fd_pr__nfet_01v8\[id\]
let total = -i(vvdd) - 40e-6
print legs tail cell ib total > $dir/$tag.txt
.endc" [list $tag.txt]]
    set ib [dict get $r ib]
    set hlegs [expr {20.5e-6*$wl(M2)/$wl(M1) + 19.5e-6*$wl(M2)/$wl(M1) + 2*$wl(K)/$wl(B1)*$ib}]
    set htail [expr {($wl(T)+$wl(T2))/$wl(B1)*$ib}]
    set hcell [expr {2*$ib}]
    set rest [expr {[dict get $r total] - [dict get $r legs] - [dict get $r tail] - [dict get $r cell]}]
    # the row's worst over its conditions at this point (its I2 = 19.5 uA line is the one this op mirrors)
    set row ""
    foreach {rn c vals} $rs { if {$rn eq "idd" && [regexp "corner=$corner Vvdd=$vdd temperature=${temp}( |\$)" $c] && [string is double -strict [lindex $vals 0]]} {
        if {$row eq "" || [lindex $vals 0] > $row} { set row [lindex $vals 0] } } }
    lappend sup [list $corner $vdd $temp $hlegs [dict get $r legs] $htail [dict get $r tail] $hcell [dict get $r cell] $rest [dict get $r total] $row]
}
append md "## Supply current against the 60 uA row (I1 = 20.5, I2 = 19.5 uA, out settled high)\n\n"
append md "Hand: Wilson legs = 2 (I/8 + Ik), Ik = MK's units x I; tail = its units x I; bias cell = 2 I (MP1, MP2; MS1 left out). Sim: each group's drain currents from the op.\n\n"
append md "| Point | Wilson legs hand / sim | Tail hand / sim | Bias cell hand / sim | Gain stage and the rest (sim) | Total (sim) | idd row, its worst at this point (sign-off) |\n|---|---|---|---|---|---|---|\n"
foreach x $sup {
    lassign $x corner vdd temp hl sl ht st hc sc rest tot row
    append md [format "| %s %s V %s C | %.1f / %.1f uA | %.1f / %.1f uA | %.1f / %.1f uA | %.1f uA | **%.1f uA** | %s |\n" $corner $vdd $temp \
        [expr {$hl*1e6}] [expr {$sl*1e6}] [expr {$ht*1e6}] [expr {$st*1e6}] [expr {$hc*1e6}] [expr {$sc*1e6}] [expr {$rest*1e6}] [expr {$tot*1e6}] \
        [expr {$row eq "" ? "-" : [format "%.1f uA" [expr {$row*1e6}]]}]]
}
append md "\nWhy: every group but the Wilson legs' I/8 is a copy of the bias current, which is highest hot (the constant-gm current rises with temperature); the inputs' own 20 uA are not the block's (they come from the drivers). The tail is smaller than hand where its drain sits low (triode at the tail node). [note_src $sch_res {idd row}]\n\n"
# ---------- compliance floor ----------
# V(pin) = VGS1(I) + VGS3(I/8 + Ik): y = VGS1 because M1 carries the whole input current; M3 carries M2's copy I/8
# and the bias sink MK's Ik.
# Hand: each VGS from a lone copy of the device at that current (M1 as a diode; M3 with drain on vdd, gate at
# vdd - 0.3 V, body on source); sim: the pin of the full block with 20 uA from vdd into each input.
# Body on vss: the same op with XM3's 4th terminal on vss; the pin's shift is the body effect.
regexp -line {^XM1 [^\n]*} $net m1line; regexp -line {^XM3 [^\n]*} $net m3line
regsub {^XM1 \S+ \S+ \S+ \S+} $m1line {XH1 h1 h1 0 0} h1line
regsub {^XM3 \S+ \S+ \S+ \S+} $m3line {XH3 vdd h3g h3s h3s} h3line
set netb [regsub -line {^(XM3 \S+ \S+ \S+) \S+} $net {\1 vss}]
if {$netb eq $net} { die "could not move XM3's body to vss" }
set dutb $dir/hawkcmp_comparator_m3body_vss.spice
set fh [open $dutb w]; puts -nonewline $fh $netb; close $fh
set comp {}
foreach p $cpvt {
    lassign $p corner vdd temp
    set tag c_${corner}_[string map {. p - m} $vdd]_$temp
    # M3 carries M2's copy I/8 and the bias sink Ik (MK's units of MB1's current at this point)
    set i3 [expr {$iin_c*$wl(M2)/$wl(M1) + $wl(K)/$wl(B1)*[lindex [dict get $bias "$corner $vdd $temp"] 0]}]
    foreach {variant net_f} [list s $dut b $dutb] {
        set r [spice ${tag}_$variant ".include $net_f\n.lib $lib $corner\n.option TEMP=$temp
Vvdd vdd 0 $vdd
I1 vdd i1 DC $iin_c
I2 vdd i2 DC $iin_c
XDUT vdd 0 i1 i2 out hawkcmp_comparator
$h1line
Ih1 vdd h1 DC $iin_c
$h3line
Vh3 h3g 0 [expr {$vdd - 0.3}]
Ih3 h3s 0 DC $i3
.control
op
let vgs3h = v(h3g) - v(h3s)
print v(i1) v(xdut.y1) v(h1) vgs3h @m.xdut.xw1.xm3.msky130_fd_pr__nfet_01v8\[id\] > $dir/${tag}_$variant.txt
.endc" [list ${tag}_$variant.txt]]
        set res($variant) $r
    }
    set vgs1 [dict get $res(s) v(h1)]; set vgs3 [dict get $res(s) vgs3h]
    set pin [dict get $res(s) v(i1)]; set pinb [dict get $res(b) v(i1)]
    set hand [expr {$vgs1 + $vgs3}]; set shift [expr {$pinb - $pin}]
    set row [lindex [find_row $rs compliance $corner $vdd $temp] 0]
    lappend comp [list $corner $vdd $temp $vgs1 $vgs3 $hand $pin [dict get $res(s) v(xdut.y1)] $shift $pinb $row \
        [dict get $res(s) @m.xdut.xw1.xm3.msky130_fd_pr__nfet_01v8\[id\]] $i3]
    puts "hand analysis compliance $corner $vdd V $temp C: floor hand [format %.3f $hand] sim [format %.3f $pin]; headroom [format %.3f [expr {$vdd-$pin}]] (body on vss [format %.3f [expr {$vdd-$pinb}]])"
}
append md "## Compliance floor at 20 uA per input (row: vdd - V(pin) >= 0.25 V)\n\n"
append md "V(pin) = VGS1(I) + VGS3(I/8 + Ik) with M3's body on its source. Hand: VGS of a lone M1 (diode, 20 uA) and a lone M3 "
append md "(I/8 plus MK's share of the bias current, drain on vdd, gate at vdd - 0.3 V); sim: the block's pin.\n\n"
append md "| Corner | VGS1(I) | VGS3(I/8 + Ik) | Floor hand | V(pin) sim | Hand/Sim | Headroom hand | Headroom sim | Sign-off row |\n|---|---|---|---|---|---|---|---|---|\n"
foreach c $comp {
    lassign $c corner vdd temp vgs1 vgs3 hand pin y shift pinb row id3 i3
    append md [format "| %s %s V %s C | %.3f V | %.3f V | %.3f V | %.3f V | %.3f | %.3f V | %.3f V %s | %s |\n" $corner $vdd $temp \
        $vgs1 $vgs3 $hand $pin [expr {$hand/$pin}] [expr {$vdd-$hand}] [expr {$vdd-$pin}] \
        [expr {$vdd-$pin >= 0.25 ? "(pass)" : "(FAIL)"}] [expr {$row eq "" ? "-" : [format "%.3f V" $row]}]]
}
lassign [lindex $comp 0] - - - - - - - y0 - - - id3 i3
append md [format "\nWhy: the two VGS stack with nothing else in series; the lone copies miss the block's M3 current by %.0f %% (I3 = %.2f uA against I/8 + Ik = %.2f uA, M2 and M1 at different Vds) and y = %.3f V is VGS1 itself. %s\n\n" \
    [expr {($id3/$i3 - 1)*100}] [expr {$id3*1e6}] [expr {$i3*1e6}] $y0 [note_src $sch_res "Sign-off row"]]
append md "With M3's body on vss (no deep-n-well island): hand floor = the floor above plus the measured body-effect shift of the pin.\n\n"
append md "| Corner | Body-effect shift | Floor hand, body on vss | V(pin) sim, body on vss | Headroom, body on vss |\n|---|---|---|---|---|\n"
foreach c $comp {
    lassign $c corner vdd temp vgs1 vgs3 hand pin y shift pinb
    append md [format "| %s %s V %s C | +%.0f mV | %.3f V | %.3f V | %.3f V %s |\n" $corner $vdd $temp [expr {$shift*1e3}] \
        [expr {$hand+$shift}] $pinb [expr {$vdd-$pinb}] [expr {$vdd-$pinb >= 0.25 ? "(pass)" : "(FAIL)"}]]
}
append md "\nWhy the island: M3's source sits at y (about VGS1) above its body; that body effect lifts VGS3 by the shift above, which would come straight out of the 0.25 V headroom at the cold, low-vdd corners.\n\n"

# ---------- offset table ----------
append md "## Offset (I2 = 10 uA): Pelgrom sigma per group, referred to y, then to input current through gm1\n\n"
append md "Avt: nfet 3.4, pfet 6.6 mV um (measured on this kit); sigma of a pair's Vth difference = sqrt(2) Avt / sqrt(W L m).\n\n"
set hdr "| Group | sigma dVth |"; set sep "|---|---|"
foreach corner [dict keys $off] { append hdr " weight to y, $corner | sigma at input, $corner |"; append sep "---|---|" }
append md "$hdr\n$sep\n"
set first [lindex [dict values $off] 0]
for {set i 0} {$i < [llength [lindex $first 0]]} {incr i 4} {
    set line "| [lindex $first 0 $i] | [format "%.2f mV" [expr {[lindex $first 0 [expr {$i+1}]]*1e3}]] |"
    dict for {corner o} $off {
        set w [lindex $o 0 [expr {$i+2}]]; set si [lindex $o 0 [expr {$i+3}]]
        append line [format " %.3g | %.0f nA |" $w [expr {$si*1e9}]]
    }
    append md "$line\n"
}
set l1 "| **3 sigma, hand** | |"; set l2 "| **3 sigma, Monte Carlo (40 draws)** | |"; set l3 "| **Hand/MC** | |"
dict for {corner o} $off {
    lassign $o rows sig mc vdd temp
    append l1 [format " %s %s V %s C | **%.0f nA** |" $corner $vdd $temp [expr {3*$sig*1e9}]]
    append l2 [expr {$mc eq "" ? " | missing |" : [format " | %.0f nA |" [expr {$mc*1e9}]]}]
    append l3 " | [ratio [expr {3*$sig}] $mc] |"
}
append md "$l1\n$l2\n$l3\n\n"
append md "Why: y = VGS1(I) carries M1's and the pair's mismatch one for one, the load's scaled by gm_p/gm_n; M2 and the bias sink MK only move M3's current (the pin), the tail only the common mode, and the gain stage is divided by the y -> d gain. [note_src $sch_res {Monte Carlo}]\n\n"

# ---------- delay table ----------
append md "## Delay (I1 = I2 -+ 0.5 uA, worse edge)\n\n"
append md "d1 must travel from its overdriven value (d1 - d2 from the op at I1 = I2 -+ 0.5 uA) to the gain stage's trip d1 = d2, "
append md "at slew = gm_pair x 0.5 uA / gm1 into C_d1 = cdd(MN1) + cdd(MP1) + cgg(MP18) (cdd: intrinsic + overlap + drain junction).\n\n"
append md "| Corner | d1 - d2 at -/+0.5 uA | Slew current | C_d1 (MN1 + MP1 + MP18) | Hand | tpd sim (schematic) | Hand/Sim |"
if {$cwire ne ""} { append md " Hand + wiring ([format %.0f [expr {$cwire*1e15}]] fF) | tpd extracted | Hand/Extracted |" }
append md "\n|---|---|---|---|---|---|---|[expr {$cwire ne "" ? "---|---|---|" : ""}]\n"
dict for {corner d} $dly {
    lassign $d vdd temp dm dp islew cn cp cg cd1 t tsim tw tpex
    append md [format "| %s %s V %s C | %+.0f / %+.0f mV | %.2f uA | %.0f + %.0f + %.0f = %.0f fF | %.1f ns | %s | %s |" \
        $corner $vdd $temp [expr {$dm*1e3}] [expr {$dp*1e3}] [expr {$islew*1e6}] [expr {$cn*1e15}] [expr {$cp*1e15}] \
        [expr {$cg*1e15}] [expr {$cd1*1e15}] [expr {$t*1e9}] [expr {$tsim eq "" ? "missing" : [format "%.1f ns" [expr {$tsim*1e9}]]}] [ratio $t $tsim]]
    if {$cwire ne ""} {
        append md [format " %.1f ns | %s | %s |" [expr {$tw*1e9}] [expr {$tpex eq "" ? "missing" : [format "%.1f ns" [expr {$tpex*1e9}]]}] [ratio $tw $tpex]]
    }
    append md "\n"
}
append md "\nWhy: d1 is a high-impedance node charged by a small differential current, so the delay is C_d1 x swing / slew. The estimate leaves out y settling and the gain chain; a ratio near 1 says d1's slew sets the delay. MN1's own drain junction and overlap are most of C_d1, and the wiring adds about half as much again. "
append md "[note_src $sch_res {Schematic tpd}] [note_src $pex_res {Extracted tpd}] "
append md [expr {$cwire eq "" ? "Wiring C: missing (no reports/pex_netcap.txt).\n\n" : "Wiring C of d1 from `reports/pex_netcap.txt`.\n\n"}]

# ---------- ratio condition ----------
set r34 [expr {$wl(M3)/$wl(M4)}]; set r21 [expr {$wl(M2)/$wl(M1)}]
append md [format "## Ratio condition (2)\n\n(W/L)3/(W/L)4 = %.3g, (W/L)2/(W/L)1 = %.3g (W/L summed over units): %s.\n" $r34 $r21 \
    [expr {abs($r34-$r21) < 1e-6*$r21 ? "met" : "NOT met"}]]
if {abs($r34-$r21) >= 1e-6*$r21} {
    append md "Not met by design: M3 is wide to keep VGS3 (the pin floor) low, so V(a) != V(y) and M1/M2 run at different Vds. The resulting copy error only changes M3's current and the pin voltage, not y (M1 carries the whole input), and is the same on both inputs; M1 stays saturated (Vds vs Vdsat in the tables above).\n"
}
append md "\nWhy eq. (7) misses: it is the paper's expression for its own wiring (input at the mirror's feedback node). Here the input enters the diode-connected M4, and the loop fixes M1's current, so the input must move y by dI/gm1 and x by (1 + gm2/gm3) times that: Rin = (1 + gm2/gm3)/gm1, which the simulator confirms.\n"
set fh [open $root/docs/hand_analysis.md w]; puts -nonewline $fh $md; close $fh
puts "hand analysis: docs/hand_analysis.md"
