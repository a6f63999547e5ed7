v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling-switch on-resistance at the end of a sample, bootstrapped (S1) and a plain gate at vdd (replica), over supply} -300 -560 0 0 0.4 0.4 {}
C {hawkcmp_sh.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -60 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -40 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -20 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 0 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} -80 20 0 1 {name=l4 sig_type=std_logic lab=clk}
C {nmirror_snk.sym} -400 200 0 0 {name=XS}
C {lab_pin.sym} -480 160 0 1 {name=ls0 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 180 0 1 {name=ls1 sig_type=std_logic lab=ir}
C {lab_pin.sym} -320 160 0 0 {name=ls2 sig_type=std_logic lab=nin}
C {code_shown.sym} -700 -500 0 0 {name=BENCH only_toplevel=false value="* CACE bench CACE\{filename\}_CACE\{N\}
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option TEMP=CACE\{temperature\}
Vvss vss 0 0
.param vs=CACE\{Vvdd\}
Vvdd vdd 0 \{vs\}
* the upstream source: an nfet_01v8 mirror (nmirror_snk) sinking the input current out of in; its ideal
* reference current comes from a separate bench rail (vref) so that vdd's current is the block's alone.
* Vim: the current flowing OUT of in; Vom: the held current flowing OUT of out
Vref vref 0 \{vs\}
Vim in nin 0
Ir vref ir CACE[CACE\{iin\}*1e-6]
Vom out nout 0
Vout nout 0 CACE\{vout\}
Vclk clk 0 PULSE(0 \{vs\} 10n 0.2n 0.2n 300n 700n)
* replica of S1 with its gate at vdd and its body on vss (what a plain switch would be), at the sampled g
.param vg=0.5
XR rd vdd rs vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1
Vrs rs 0 \{vg\}
Vrd rd rs 0
.save all @m.xdut.xbt.xs1.msky130_fd_pr__nfet_01v8[gds] @m.xr.msky130_fd_pr__nfet_01v8[gds]
.control
* one supply after the other (unrolled: results kept in shell variables, a vector dies with its plot)
alterparam vs = 1.62
alterparam vg = 0.5
reset
tran 0.1n 1012n
meas tran gb find @m.xdut.xbt.xs1.msky130_fd_pr__nfet_01v8[gds] at=1009n
meas tran gv find v(xdut.g) at=1009n
let rbv = 1/gb
set rb1 = \"$&rbv\"
alterparam vg = $&gv
reset
op
let rpv = 1/@m.xr.msky130_fd_pr__nfet_01v8[gds]
set rp1 = \"$&rpv\"
alterparam vs = 1.8
alterparam vg = 0.5
reset
tran 0.1n 1012n
meas tran gb find @m.xdut.xbt.xs1.msky130_fd_pr__nfet_01v8[gds] at=1009n
meas tran gv find v(xdut.g) at=1009n
let rbv = 1/gb
set rb2 = \"$&rbv\"
alterparam vg = $&gv
reset
op
let rpv = 1/@m.xr.msky130_fd_pr__nfet_01v8[gds]
set rp2 = \"$&rpv\"
alterparam vs = 1.98
alterparam vg = 0.5
reset
tran 0.1n 1012n
meas tran gb find @m.xdut.xbt.xs1.msky130_fd_pr__nfet_01v8[gds] at=1009n
meas tran gv find v(xdut.g) at=1009n
let rbv = 1/gb
set rb3 = \"$&rbv\"
alterparam vg = $&gv
reset
op
let rpv = 1/@m.xr.msky130_fd_pr__nfet_01v8[gds]
set rp3 = \"$&rpv\"
let b = vector(3)
let p = vector(3)
let b[0] = $rb1
let b[1] = $rb2
let b[2] = $rb3
let p[0] = $rp1
let p[1] = $rp2
let p[2] = $rp3
let rbr = vecmax(b)/vecmin(b)
let rpr = vecmax(p)/vecmin(p)
* row figures: at the row's supply (1.8 V) bootstrapped and plain, then the worst/best ratios over supply
echo $rb2 $rp2 $&rbr $&rpr $rb1 $rb3 $rp1 $rp3 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
