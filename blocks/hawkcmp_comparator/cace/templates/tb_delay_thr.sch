v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay at a flash threshold against the delay at 10 uA: two copies of the block at one PVT point, I1 steps I2 -+ ovd, 20 fF} -300 -560 0 0 0.4 0.4 {}
C {hawkcmp_comparator.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -40 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -20 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l2 sig_type=std_logic lab=i1}
C {lab_pin.sym} -80 20 0 1 {name=l3 sig_type=std_logic lab=i2}
C {lab_pin.sym} 80 40 0 0 {name=l4 sig_type=std_logic lab=out}
C {hawkcmp_comparator.sym} 0 600 0 0 {name=XREF}
C {lab_pin.sym} -80 560 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 580 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 600 0 1 {name=l7 sig_type=std_logic lab=i1r}
C {lab_pin.sym} -80 620 0 1 {name=l8 sig_type=std_logic lab=i2r}
C {lab_pin.sym} 80 640 0 0 {name=l9 sig_type=std_logic lab=outr}
C {pmirror_drv.sym} -400 -200 0 0 {name=XD1}
C {lab_pin.sym} -480 -240 0 1 {name=l10 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -480 -220 0 1 {name=l11 sig_type=std_logic lab=ir1}
C {lab_pin.sym} -320 -240 0 0 {name=l12 sig_type=std_logic lab=o1}
C {pmirror_drv.sym} -400 200 0 0 {name=XD2}
C {lab_pin.sym} -480 160 0 1 {name=l13 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -480 180 0 1 {name=l14 sig_type=std_logic lab=ir2}
C {lab_pin.sym} -320 160 0 0 {name=l15 sig_type=std_logic lab=o2}
C {pmirror_drv.sym} -400 500 0 0 {name=XD3}
C {lab_pin.sym} -480 460 0 1 {name=l16 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -480 480 0 1 {name=l17 sig_type=std_logic lab=ir1r}
C {lab_pin.sym} -320 460 0 0 {name=l18 sig_type=std_logic lab=o1r}
C {pmirror_drv.sym} -400 800 0 0 {name=XD4}
C {lab_pin.sym} -480 760 0 1 {name=l19 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -480 780 0 1 {name=l20 sig_type=std_logic lab=ir2r}
C {lab_pin.sym} -320 760 0 0 {name=l21 sig_type=std_logic lab=o2r}
C {code_shown.sym} -700 -500 0 0 {name=BENCH only_toplevel=false value="* CACE bench CACE\{filename\}_CACE\{N\}
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option TEMP=CACE\{temperature\}
Vvss vss 0 0
Vvdd vdd 0 CACE\{Vvdd\}
* two copies of the block on one vdd, each driven by its own pfet_01v8 mirrors: XDUT at the threshold I2,
* XREF at 10 uA; I1 steps I2 -+ ovd on both, 20 fF each. The row is the ratio of their worse-edge delays.
Vdrv vdd vdrv 0
Vi1 o1 i1 0
Vi2 o2 i2 0
Vi1r o1r i1r 0
Vi2r o2r i2r 0
Ir1 ir1 vss PULSE(CACE[(CACE\{i2\}-CACE\{ovd\})*1e-6] CACE[(CACE\{i2\}+CACE\{ovd\})*1e-6] 40n 0.2n 0.2n 100n 250n)
Ir2 ir2 vss CACE[CACE\{i2\}*1e-6]
Ir1r ir1r vss PULSE(CACE[(10-CACE\{ovd\})*1e-6] CACE[(10+CACE\{ovd\})*1e-6] 40n 0.2n 0.2n 100n 250n)
Ir2r ir2r vss 10e-6
Cload out vss CACE[CACE\{cload\}*1e-15]
Cloadr outr vss CACE[CACE\{cload\}*1e-15]
.control
tran 0.05n 240n
* the measurement of tb_delay on each copy: edge from the pin-current crossing to out at vdd/2 (where out
* never crosses, the rest of the half-window: a lower bound that fails the row)
* the block at the threshold
let di = i(Vi1) - i(Vi2)
meas tran tir when di=0 rise=1 from=40n
meas tran tif when di=0 fall=1 from=140n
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
let w = max(dr, df)
* the block at 10 uA
let dir = i(Vi1r) - i(Vi2r)
meas tran tirr when dir=0 rise=1 from=40n
meas tran tifr when dir=0 fall=1 from=140n
meas tran v40r find v(outr) at=40n
meas tran vhir max v(outr) from=40n to=140n
meas tran v140r find v(outr) at=140n
meas tran vlor min v(outr) from=140n to=240n
let drr = 140e-9 - tirr
let dfr = 240e-9 - tifr
if (v40r < CACE[CACE\{Vvdd\}/2]) & (vhir > CACE[CACE\{Vvdd\}/2])
  meas tran trr when v(outr)=CACE[CACE\{Vvdd\}/2] rise=1 from=40n
  let drr = trr - tirr
end
if (v140r > CACE[CACE\{Vvdd\}/2]) & (vlor < CACE[CACE\{Vvdd\}/2])
  meas tran tfr when v(outr)=CACE[CACE\{Vvdd\}/2] fall=1 from=140n
  let dfr = tfr - tifr
end
let wr = max(drr, dfr)
let ratio = w/wr
echo $&ratio $&w $&wr > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
