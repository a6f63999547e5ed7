v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sample-to-hold error and droop: steady input iin, out held at vout; sample 300 ns every 1.5 us} -300 -560 0 0 0.4 0.4 {}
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
Vvdd vdd 0 CACE\{Vvdd\}
* the upstream source: an nfet_01v8 mirror (nmirror_snk) sinking the input current out of in; its ideal
* reference current comes from a separate bench rail (vref) so that vdd's current is the block's alone.
* Vim: the current flowing OUT of in; Vom: the held current flowing OUT of out
Vref vref 0 CACE\{Vvdd\}
Vim in nin 0
Ir vref ir CACE[CACE\{iin\}*1e-6]
Vom out nout 0
Vout nout 0 CACE\{vout\}
* clk high = sample: [10, 310] ns and [1510, 1810] ns; the second hold (1810 ns on) is measured, and ends
* 100 ns after the last point (a point on the next clock edge would count the next sample's start)
Vclk clk 0 PULSE(0 CACE\{Vvdd\} 10n 0.2n 0.2n 300n 1500n)
* hold benches: the default gmin (1e-12 S) would add a fake leak of about 1 pA per junction
.option gmin=1e-15
* the held node g has no DC path at this gmin: its start is set here (condition g_start, volts below vdd), or the
* solver leaves it anywhere (5 V on one extracted netlist); from g_start = 1.1 V M1 conducts at every PVT point and
* the first sample settles it. The startup row starts it at vdd (M1 off), as a power-up can
.ic v(xdut.g)=CACE[CACE\{Vvdd\}-CACE\{g_start\}]
.control
* dummy = 0: the dummy switch SD made ineffective (information: what the dummy is worth; schematic only)
if CACE\{dummy\} < 0.5
  alter @m.xdut.xbt.xsd.msky130_fd_pr__nfet_01v8[m] = 1e-6
end
tran 0.1n CACE[(1.92+CACE\{t_droop\})*1e-6]
* the input as the pin sees it at the end of the sample, the held current 100 ns and 100 ns + t_droop into hold
meas tran isamp find i(Vim) at=1809n
meas tran i100 find i(Vom) at=1910n
meas tran iend find i(Vom) at=CACE[(1.91+CACE\{t_droop\})*1e-6]
let err = i100 - isamp
let drp = iend - i100
let erre = iend - isamp
echo $&err $&drp $&erre > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/wave.txt i(Vom) i(Vim)
.endc
"}
