v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: vdd ramps from 0 in ramp us with the inputs held (six ordered pairs of 0, 10, 20 uA); out level and block current 2 us after the ramp} -300 -560 0 0 0.4 0.4 {}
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
* vdd ramps from 0 to its value in CACE\{ramp\} us; the input drivers hang from the same ramp
Vvdd vdd 0 PWL(0 0 CACE[CACE\{ramp\}*1e-6] CACE\{Vvdd\})
Vdrv vdd vdrv 0
Vi1 o1 i1 0
Vi2 o2 i2 0
* I1 = (I2 + 10 k) mod 30 uA with k = 1, 2: over I2 = 0, 10, 20 the six ordered pairs of 0, 10, 20 uA with I1 != I2
Ir1 ir1 vss CACE[((CACE\{i2\}+10*CACE\{k\})%30)*1e-6]
Ir2 ir2 vss CACE[CACE\{i2\}*1e-6]
Cload out vss CACE[CACE\{cload\}*1e-15]
.control
* until 2 us after vdd has arrived; the step is bounded by a 400th of the ramp
tran CACE[CACE\{ramp\}*1e-9] CACE[CACE\{ramp\}*1e-6+2e-6] 0 CACE[CACE\{ramp\}*1e-6/400]
let iblk = -i(Vvdd) - i(Vdrv)
meas tran vo find v(out) at=CACE[CACE\{ramp\}*1e-6+2e-6]
meas tran ib find iblk at=CACE[CACE\{ramp\}*1e-6+2e-6]
* out's level on its correct side as a fraction of vdd (1 = at the rail): high when I1 > I2, low otherwise
let lvl = vo/CACE\{Vvdd\}
if CACE[((CACE\{i2\}+10*CACE\{k\})%30) < CACE\{i2\}]
  let lvl = 1 - vo/CACE\{Vvdd\}
end
echo $&lvl $&ib > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
