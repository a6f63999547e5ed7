v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell: reference current (MB1), the tail it sets and the block supply current, I1 = I2} -300 -560 0 0 0.4 0.4 {}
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
Vdrv vdd vdrv 0
Vi1 o1 i1 0
Vi2 o2 i2 0
Ir1 ir1 vss CACE[CACE\{i2\}*1e-6]
Ir2 ir2 vss CACE[CACE\{i2\}*1e-6]
.control
op
* the reference current: MB1's drain current inside the bias cell (schematic instance names: information row;
* benches write SI units)
let ib = @m.xdut.xb.xmb1.msky130_fd_pr__nfet_01v8[id]
* the tail it sets (both halves) and the block's own supply current, for the datasheet's detail
let it = @m.xdut.xd.xmt.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xd.xmt2.msky130_fd_pr__nfet_01v8[id]
let iblk = -i(Vvdd) - i(Vdrv)
echo $&ib $&it $&iblk > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
