v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transfer curve: I1 ramps slowly through I2 (for the plot); figure = ramp trip - I2} -300 -500 0 0 0.4 0.4 {}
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
Vvdd vdd 0 CACE\{Vvdd\}
* I1 ramps at 1 uA/us (1 nA per ns of delay: the figure carries the delay, information only)
Vramp vsrc ramp 0
Iramp ramp i1 PWL(0 0 CACE[(2*CACE\{i2\}+1)*1e-6] CACE[(2*CACE\{i2\}+1)*1e-6])
I2 vsrc i2 CACE[CACE\{i2\}*1e-6]
.control
* a slow ramp (1 uA/us, 1000x slower than the delay): transient rather than a DC sweep, which needs
* gmin stepping at every point near the trip
tran 20n CACE[(2*CACE\{i2\}+1)*1e-6] 0 20n
meas tran tcross when v(out)=CACE[CACE\{Vvdd\}/2] rise=1
let err = tcross*1 - CACE[CACE\{i2\}*1e-6]
echo $&err > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/transfer.txt v(out) i(Vramp)
.endc
"}
