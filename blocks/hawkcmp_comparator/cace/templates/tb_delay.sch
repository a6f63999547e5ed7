v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Propagation delay: the I1 reference steps I2 -+ ovd; delay from the pin current crossing I2 to out at vdd/2; 20 fF} -300 -560 0 0 0.4 0.4 {}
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
Vvdd vdd 0 CACE\{Vvdd\}
* i1, i2 driven by pfet_01v8 mirrors (pmirror_drv) on the block's own vdd; ideal reference sinks.
* Vdrv: the drivers' share of the vdd current (block current = -i(Vvdd) - i(Vdrv)); Vi1/Vi2: pin currents
Vdrv vdd vdrv 0
Vi1 o1 i1 0
Vi2 o2 i2 0
Ir1 ir1 vss PULSE(CACE[(CACE\{i2\}-CACE\{ovd\})*1e-6] CACE[(CACE\{i2\}+CACE\{ovd\})*1e-6] 40n 0.2n 0.2n 100n 250n)
Ir2 ir2 vss CACE[CACE\{i2\}*1e-6]
Cload out vss CACE[CACE\{cload\}*1e-15]
.control
tran 0.05n 240n
* the input edge is where the pin current crosses I2 (the driver's own edge is part of the input)
let di = i(Vi1) - i(Vi2)
meas tran tir when di=0 rise=1 from=40n
meas tran tif when di=0 fall=1 from=140n
* out must start on the losing side and cross vdd/2 within each 100 ns half-window; where it does not (a dead
* stage, an open tail), the rest of the half-window is the delay: a lower bound that fails the row with a figure
meas tran v40 find v(out) at=40n
meas tran vhi max v(out) from=40n to=140n
meas tran v140 find v(out) at=140n
meas tran vlo min v(out) from=140n to=240n
let dr = 140e-9 - tir
let df = 240e-9 - tif
if (v40 < CACE[CACE\{Vvdd\}/2]) & (vhi > CACE[CACE\{Vvdd\}/2])
  meas tran tr when v(out)=CACE[CACE\{Vvdd\}/2] rise=1 from=40n
  let dr = tr - tir
end
if (v140 > CACE[CACE\{Vvdd\}/2]) & (vlo < CACE[CACE\{Vvdd\}/2])
  meas tran tf when v(out)=CACE[CACE\{Vvdd\}/2] fall=1 from=140n
  let df = tf - tif
end
let worst = max(dr, df)
* energy per decision: the block's static current just before the step x vdd x the worse delay
let iblk = -i(Vvdd) - i(Vdrv)
meas tran ib find iblk at=39n
let en = ib*CACE\{Vvdd\}*worst
echo $&worst $&dr $&df $&en > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
* waveform for the datasheet plot
wrdata CACE\{simpath\}/wave.txt v(out) i(Vi1)
.endc
"}
