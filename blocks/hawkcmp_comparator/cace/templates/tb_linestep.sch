v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line step: vdd 1.62 to 1.98 V and back (1 ns edges), I1 = I2 + ovd} -300 -500 0 0 0.4 0.4 {}
C {hawkcmp_comparator.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -40 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -20 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l2 sig_type=std_logic lab=i1}
C {lab_pin.sym} -80 20 0 1 {name=l3 sig_type=std_logic lab=i2}
C {lab_pin.sym} 80 40 0 0 {name=l4 sig_type=std_logic lab=out}
C {code_shown.sym} -700 -400 0 0 {name=BENCH only_toplevel=false value="* CACE bench CACE\{filename\}_CACE\{N\}
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option TEMP=CACE\{temperature\}
* input currents come from their own supply so that i(Vvdd) is the block's current only
Vsrc vsrc 0 2.5
Vvss vss 0 0
Vvdd vdd 0 PWL(0 1.62 20n 1.62 21n 1.98 60n 1.98 61n 1.62 100n 1.62)
I1 vsrc i1 CACE[(CACE\{i2\}+CACE\{ovd\})*1e-6]
I2 vsrc i2 CACE[CACE\{i2\}*1e-6]
.control
tran 0.05n 100n
* margin: distance of out from vdd/2 on its correct side, worst over time (positive = correct side);
* ovd is +-1 uA, so it is also the sign of the expected output
let m = CACE\{ovd\}*(v(out) - v(vdd)/2)
let worst = minimum(m)
echo $&worst > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
