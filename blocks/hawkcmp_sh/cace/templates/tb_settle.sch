v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Settling: input steps 0 -> iin as a sample of width tw starts; held current 100 ns into hold against the settled input} -300 -560 0 0 0.4 0.4 {}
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
* the upstream source: an nfet_01v8 mirror (nmirror_snk) sinking the input current out of in; its ideal
* reference current comes from a separate bench rail (vref) so that vdd's current is the block's alone.
* Vim: the current flowing OUT of in; Vom: the held current flowing OUT of out
Vref vref 0 CACE\{Vvdd\}
Vim in nin 0
.param tw=CACE\{t_sample\}
* one sample at zero input [10, 310] ns, then the step at 510 ns with the sample that is measured
Ir vref ir PWL(0 0 509.9n 0 510n CACE[CACE\{iin\}*1e-6])
Vom out nout 0
Vout nout 0 CACE\{vout\}
Vclk clk 0 PWL(0 0 10n 0 10.2n CACE\{Vvdd\} 310n CACE\{Vvdd\} 310.2n 0 510n 0 510.2n CACE\{Vvdd\} \{(510+tw)*1e-9\} CACE\{Vvdd\} \{(510.2+tw)*1e-9\} 0)
.option gmin=1e-15
* the held node g has no DC path at this gmin: its start is set here (condition g_start, volts below vdd), or the
* solver leaves it anywhere (5 V on one extracted netlist); from g_start = 1.1 V M1 conducts at every PVT point and
* the first sample settles it. The startup row starts it at vdd (M1 off), as a power-up can
.ic v(xdut.g)=CACE[CACE\{Vvdd\}-CACE\{g_start\}]
.control
* reference: a 1 us sample; its pin current at the end is the settled input
alterparam tw=1000
reset
tran 0.1n 1620n
meas tran iref find i(Vim) at=1509n
set irefs = \"$&iref\"
* the measured sample widths, 20 ns steps up to the judged width t_sample (the last: its error is the settling
* row); the first within settle_tol is the shortest sampling time
set tmin = 0
foreach t 40 60 80 100 120 140 160 180 CACE\{t_sample\}
  alterparam tw = $t
  reset
  tran 0.1n 830n
  let th = (610 + $t)*1e-9
  meas tran ih find i(Vom) at=th
  let e = ih - $irefs
  if (abs(e) < CACE[CACE\{settle_tol\}*1e-9]) & ($tmin = 0)
    set tmin = $t
  end
  set elast = \"$&e\"
end
if $tmin = 0
  set tmin = 1000
end
let tm = $tmin*1e-9
echo $elast $&tm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
