v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC transfer: I2 held, trip = I1 where out crosses vdd/2} -300 -500 0 0 0.4 0.4 {}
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
I1 vsrc i1 0
I2 vsrc i2 CACE[CACE\{i2\}*1e-6]
.control
* bisection on I1 with .op (out is high when I1 > trip): exact static trip, no sweep grid
set lo = 0
set hi = CACE[2*CACE\{i2\}*1e-6+1e-6]
repeat 14
  let mid = ($lo + $hi)/2
  set midv = \"$&mid\"
  alter I1 = $midv
  op
  if v(out) > CACE[CACE\{Vvdd\}/2]
    set hi = $midv
  else
    set lo = $midv
  end
end
let trip = ($lo + $hi)/2
let err = trip - CACE[CACE\{i2\}*1e-6]
* a trip at either end of the search range is no crossing: report no figure
if (abs(trip - 0) < CACE[(2*CACE\{i2\}*1e-6+1e-6)*1e-3]) | (abs(trip - CACE[2*CACE\{i2\}*1e-6+1e-6]) < CACE[(2*CACE\{i2\}*1e-6+1e-6)*1e-3])
  set nofig = 1
else
  set nofig = 0
end
if $nofig
  echo no_crossing > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
else
  echo $&err > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
