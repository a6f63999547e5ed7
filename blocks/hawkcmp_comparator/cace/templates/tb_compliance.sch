v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input compliance: 20 uA into each input from ideal sources on vdd; figure = vdd - pin voltage (worse pin)} -300 -560 0 0 0.4 0.4 {}
C {hawkcmp_comparator.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -40 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -20 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l2 sig_type=std_logic lab=i1}
C {lab_pin.sym} -80 20 0 1 {name=l3 sig_type=std_logic lab=i2}
C {lab_pin.sym} 80 40 0 0 {name=l4 sig_type=std_logic lab=out}
C {code_shown.sym} -700 -500 0 0 {name=BENCH only_toplevel=false value="* CACE bench CACE\{filename\}_CACE\{N\}
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option TEMP=CACE\{temperature\}
Vvss vss 0 0
Vvdd vdd 0 CACE\{Vvdd\}
* exactly the row's current, from the block's own vdd (a source on vdd cannot hide a pin above it)
Is1 vdd i1 CACE[CACE\{iin\}*1e-6]
Is2 vdd i2 CACE[CACE\{iin\}*1e-6]
.control
op
let h1 = CACE\{Vvdd\} - v(i1)
let h2 = CACE\{Vvdd\} - v(i2)
let worst = min(h1, h2)
* the higher pin's voltage: what a source driving the pin (the sample-and-hold's out) must reach
let vpin = max(v(i1), v(i2))
echo $&worst $&h1 $&h2 $&vpin > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
