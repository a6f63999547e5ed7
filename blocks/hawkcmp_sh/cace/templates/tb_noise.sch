v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampled noise: clk held high (track), steady input iin; the noise on the held node g integrated over all frequencies is what the falling edge freezes} -300 -560 0 0 0.4 0.4 {}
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
* the upstream source as in every bench: nmirror_snk fed from a separate rail
Vref vref 0 CACE\{Vvdd\}
Vim in nin 0
Ir vref ir CACE[CACE\{iin\}*1e-6]
Vom out nout 0
Vout nout 0 CACE\{vout\}
* tracking: the loop (M1 diode-connected through MC and S1) sets the noise on g; at the falling clock edge
* that noise is frozen on CH and the held current carries gm1 times it
Vclk clk 0 CACE\{Vvdd\} AC 1
.control
op
let gm1 = @m.xdut.xmem.xm1.msky130_fd_pr__pfet_01v8[gm]
let gmv = gm1
set gms = \"$&gmv\"
noise v(xdut.g) Vclk dec 20 1 100G
setplot noise2
let vn = onoise_total
let inoise = vn*$gms
echo $&inoise $&vn $gms > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
