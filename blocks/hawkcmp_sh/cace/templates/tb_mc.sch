v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mismatch: held-current error at iin, fixed-seed Monte Carlo, one sample and hold per draw} -300 -560 0 0 0.4 0.4 {}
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
* two samples per draw (the first from the initial state), the second [610, 1010] ns measured
Vclk clk 0 PULSE(0 CACE\{Vvdd\} 10n 0.2n 0.2n 400n 600n)
.option gmin=1e-15
* the held node g has no DC path at this gmin: its start is set here (condition g_start, volts below vdd), or the
* solver leaves it anywhere (5 V on one extracted netlist); from g_start = 1.1 V M1 conducts at every PVT point and
* the first sample settles it. The startup row starts it at vdd (M1 off), as a power-up can
.ic v(xdut.g)=CACE[CACE\{Vvdd\}-CACE\{g_start\}]
.control
set it = 0
repeat CACE\{iterations\}
  let sd = CACE\{seed\} + $it
  set sdv = \"$&sd\"
  setseed $sdv
  mc_source
  * 0.1 ns steps: at 0.2 ns the switch-off charge was integrated wrongly (nominal ff error -176 nA
  * against 9.4 nA at 0.1 ns and 11.1 nA at 0.02 ns)
  tran 0.1n 1112n
  meas tran isamp find i(Vim) at=1009n
  meas tran ih find i(Vom) at=1110n
  let e = ih - isamp
  echo $&e >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  let it1 = $it + 1
  set it = \"$&it1\"
end
.endc
"}
