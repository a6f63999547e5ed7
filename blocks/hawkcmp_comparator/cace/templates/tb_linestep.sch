v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line step: vdd (block and drivers) steps 1.62-1.98-1.62 V; out must stay on its side} -300 -560 0 0 0.4 0.4 {}
C {hawkcmp_comparator.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -40 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -20 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l2 sig_type=std_logic lab=i1}
C {lab_pin.sym} -80 20 0 1 {name=l3 sig_type=std_logic lab=i2}
C {lab_pin.sym} 80 40 0 0 {name=l4 sig_type=std_logic lab=out}
C {pmirror_drv.sym} -400 -200 0 0 {name=XD1}
C {lab_pin.sym} -480 -240 0 1 {name=l5 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -480 -220 0 1 {name=l6 sig_type=std_logic lab=ir1}
C {lab_pin.sym} -320 -240 0 0 {name=l7 sig_type=std_logic lab=o1}
C {pmirror_drv.sym} -400 200 0 0 {name=XD2}
C {lab_pin.sym} -480 160 0 1 {name=l8 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -480 180 0 1 {name=l9 sig_type=std_logic lab=ir2}
C {lab_pin.sym} -320 160 0 0 {name=l10 sig_type=std_logic lab=o2}
C {code_shown.sym} -700 -500 0 0 {name=BENCH only_toplevel=false value="* CACE bench CACE\{filename\}_CACE\{N\}
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option TEMP=CACE\{temperature\}
Vvss vss 0 0
Vvdd vdd 0 PWL(0 1.62 20n 1.62 21n 1.98 60n 1.98 61n 1.62 100n 1.62)
* i1, i2 driven by pfet_01v8 mirrors (pmirror_drv) on the block's own vdd; ideal reference sinks.
* Vdrv: the drivers' share of the vdd current (block current = -i(Vvdd) - i(Vdrv)); Vi1/Vi2: pin currents
Vdrv vdd vdrv 0
Vi1 o1 i1 0
Vi2 o2 i2 0
Ir1 ir1 vss CACE[(CACE\{i2\}+CACE\{ovd\})*1e-6]
Ir2 ir2 vss CACE[CACE\{i2\}*1e-6]
.control
tran 0.05n 100n
* margin: distance of out from vdd/2 on its correct side, worst over time (positive = correct side);
* ovd is +-1 uA, so it is also the sign of the expected output
let m = CACE\{ovd\}*(v(out) - v(vdd)/2)
let worst = minimum(m)
echo $&worst > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
