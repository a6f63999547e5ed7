v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Propagation delay: I1 steps across I2 by +-ovd, 20 fF load} -300 -500 0 0 0.4 0.4 {}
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
Vsense vsrc isrc 0
I1 isrc i1 PULSE(CACE[(CACE\{i2\}-CACE\{ovd\})*1e-6] CACE[(CACE\{i2\}+CACE\{ovd\})*1e-6] 20n 0.2n 0.2n 80n 200n)
I2 vsrc i2 CACE[CACE\{i2\}*1e-6]
Cload out vss 20f
.control
tran 0.05n 180n
* input edge midpoints: 20.1 ns (rising) and 100.3 ns (falling)
meas tran tr when v(out)=CACE[CACE\{Vvdd\}/2] rise=1 from=20n
meas tran tf when v(out)=CACE[CACE\{Vvdd\}/2] fall=1 from=100.2n
let dr = tr - 20.1n
let df = tf - 100.3n
let worst = max(dr, df)
echo $&worst $&dr $&df > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
* waveform for the datasheet plot
wrdata CACE\{simpath\}/wave.txt v(out) i(Vsense)
.endc
"}
