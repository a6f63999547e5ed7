v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mismatch offset: fixed-seed Monte Carlo, bisection per draw; figure = I(i1) - I(i2) at the trip, I2 = 10 uA} -300 -560 0 0 0.4 0.4 {}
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
* 1 Tohm from every node to ground (a pA at most): on the extracted netlist the xhigh_po clamp's series nodes left
* the matrix singular in some operating points (ff -40 C), the resistor model's expression overflowed and the
* bisection of 4 draws in 40 went astray by up to 270 nA; with the shunts every operating point converges
.option rshunt=1e12
Vvss vss 0 0
Vvdd vdd 0 CACE\{Vvdd\}
* i1, i2 driven by pfet_01v8 mirrors (pmirror_drv) on the block's own vdd; ideal reference sinks.
* Vdrv: the drivers' share of the vdd current (block current = -i(Vvdd) - i(Vdrv)); Vi1/Vi2: pin currents
Vdrv vdd vdrv 0
Vi1 o1 i1 0
Vi2 o2 i2 0
Ir1 ir1 vss 0
Ir2 ir2 vss CACE[CACE\{i2\}*1e-6]
.control
* one deck runs every draw; each draw redraws the mismatch (setseed, mc_source) and bisects on I1
set it = 0
repeat CACE\{iterations\}
  let sd = CACE\{seed\} + $it
  set sdv = \"$&sd\"
  setseed $sdv
  mc_source
  set lo = CACE[(CACE\{i2\}-4)*1e-6]
  set hi = CACE[(CACE\{i2\}+4)*1e-6]
  repeat 14
    let mid = ($lo + $hi)/2
    set midv = \"$&mid\"
    alter Ir1 = $midv
    op
    if v(out) > CACE[CACE\{Vvdd\}/2]
      set hi = $midv
    else
      set lo = $midv
    end
  end
  * the trip as the pins see it: pin current difference at the last step (drivers' own error excluded)
  let err = i(Vi1) - i(Vi2)
  if (abs($lo - CACE[(CACE\{i2\}-4)*1e-6]) < 8e-9) | (abs($hi - CACE[(CACE\{i2\}+4)*1e-6]) < 8e-9)
    echo no_crossing >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  else
    echo $&err >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  end
  let it1 = $it + 1
  set it = \"$&it1\"
end
.endc
"}
