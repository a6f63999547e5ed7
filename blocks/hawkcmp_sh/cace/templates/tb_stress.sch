v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Device stress: the largest voltage between any two terminals of every device over sample/hold cycles} -300 -560 0 0 0.4 0.4 {}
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
Vclk clk 0 PULSE(0 CACE\{Vvdd\} 10n 0.2n 0.2n 300n 700n)
* gear integration: trapezoidal steps of 0.1 ns ring on the clock edges and invent overshoot (measured at ff -40 C,
* 1.98 V: 2.083 V at 0.1 ns and 2.088 V at 0.05 ns, against 2.0615 V at 0.02 ns; gear at 0.1 ns gives 2.0618 V)
.option method=gear
.control
tran 0.1n 1420n
* every device's terminal pairs (generated from the DUT netlist by flow/fet_probes.tcl), first from t = 0
* (power-up: the held node starts discharged, information), then over the second, steady cycle [710, 1410] ns
let stress_t0 = 0
CACE\{fet_probes\}
let s_up = stress_v
set dev_up = \"$stress_dev\"
let stress_t0 = 710e-9
CACE\{fet_probes\}
echo $&stress_v $&s_up > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
echo steady $stress_dev $&stress_v power-up $dev_up $&s_up > CACE\{simpath\}/stress_device.txt
.endc
"}
