v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Co-simulation: hawkcmp_sh out wired straight to hawkcmp_comparator i1, i2 = 10 uA from a pfet mirror, one vdd.
1 MS/s (300 ns sample); input = slow ramp 8 -> 12 uA (20 nA per sample across 9.6-10.4 uA), then a step pattern.
Per sample: the comparator's out at the end of hold against the ideal decision I_in (end of sample) > I_i2.} -300 -620 0 0 0.4 0.4 {}
C {hawkcmp_sh.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -60 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -40 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -20 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 20 0 1 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 0 0 1 {name=l3 sig_type=std_logic lab=i1}
C {hawkcmp_comparator_inc.sym} 400 0 0 0 {name=XCMP}
C {lab_pin.sym} 320 -40 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -20 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=i1}
C {lab_pin.sym} 320 20 0 1 {name=l8 sig_type=std_logic lab=i2}
C {lab_pin.sym} 480 40 0 0 {name=l9 sig_type=std_logic lab=out}
C {nmirror_snk.sym} -400 200 0 0 {name=XS}
C {lab_pin.sym} -480 160 0 1 {name=ls0 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 180 0 1 {name=ls1 sig_type=std_logic lab=ir}
C {lab_pin.sym} -320 160 0 0 {name=ls2 sig_type=std_logic lab=nin}
C {pmirror_drv.sym} 0 200 0 0 {name=XD2}
C {lab_pin.sym} -80 160 0 1 {name=ld0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 180 0 1 {name=ld1 sig_type=std_logic lab=ir2}
C {lab_pin.sym} 80 160 0 0 {name=ld2 sig_type=std_logic lab=o2}
C {code_shown.sym} -700 -500 0 0 {name=BENCH only_toplevel=false value="* CACE bench CACE\{filename\}_CACE\{N\}
.include CACE\{DUT_path\}
.include CACE\{build_root\}/hawkcmp_comparator/netlist/CACE\{source\}/hawkcmp_comparator.spice
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option TEMP=CACE\{temperature\}
Vvss vss 0 0
Vvdd vdd 0 CACE\{Vvdd\}
* input: nmirror_snk sinks the input current out of in (ideal reference from the bench rail vref);
* Vim = current OUT of in. i2: pmirror_drv on vdd, ideal 10 uA reference sink; Vi2 = current INTO i2.
Vref vref 0 CACE\{Vvdd\}
Vim in nin 0
Vi2 o2 i2 0
Ir2 ir2 vss 10u
Cload out vss 20f
* clock: sample k is high [k us + 10 ns, k us + 310 ns]; sample 0 (from power-up) is not scored
Vclk clk 0 PULSE(0 CACE\{Vvdd\} 10n 0.2n 0.2n 300n 1u)
* input (uA): ramp 8 -> 9.6 (samples 1-4), 9.6 -> 10.4 at 20 nA per sample (5-44), -> 12 (45-49);
* then one value per sample 50-65, changed mid-hold (k-1 us + 650 ns): extremes and values near 10 uA
Ir vref ir PWL(0 8u 5u 9.6u 45u 10.4u 49.65u 12u
+ 49.66u 0 50.65u 0 50.66u 20u 51.65u 20u 51.66u 10.3u 52.65u 10.3u 52.66u 0
+ 53.65u 0 53.66u 9.7u 54.65u 9.7u 54.66u 20u 55.65u 20u 55.66u 10.1u 56.65u 10.1u 56.66u 0
+ 57.65u 0 57.66u 9.9u 58.65u 9.9u 58.66u 20u 59.65u 20u 59.66u 10.05u 60.65u 10.05u 60.66u 0
+ 61.65u 0 61.66u 9.95u 62.65u 9.95u 62.66u 20u 63.65u 20u 63.66u 10.02u 64.65u 10.02u 64.66u 9.98u)
* Gear integration: with the trapezoidal rule the pin currents rang by +-15 nA at the sample instant
* (measured), as much as the differences this bench resolves. Steps of at most 2 ns: the figures as with
* 0.2 ns and reltol 1e-4 on the schematic (the same decisions, decision times within 20 ns), 7x faster;
* about 5 min per deck on the extracted netlists (measured)
.option method=gear
.control
tran 0.2n 66u 0 2n
* per sample k: I_in at the end of the sample, I_i2 and out at the end of hold (10 ns before the next
* sample). Decision time: from clk falling to the last vdd/2 crossing of out in the hold (0: out never
* left its level; out is low while sampling, as i1 floats); no meas may fail (the runner rejects the
* figure). A wrong decision with |I_in - I_i2| below guard (nA: the sum of the limits in force, hold
* error 50 + comparator trip error 50) is not counted in the first figure.
let vh = CACE\{Vvdd\}/2
let guard = CACE\{guard\}*1e-9
let nerr = 0
let nall = 0
let dmin = 1
let wbad = 0
let tworst = 0
let tguard = 0
echo k iin_uA ii2_uA diff_nA vout ok tdec_ns > CACE\{simpath\}/samples.txt
let k = 1
while k < 66
  let ts = k*1e-6 + 309.9e-9
  let tf = k*1e-6 + 310.3e-9
  let te = k*1e-6 + 990e-9
  set ts = \"$&ts\"
  set tf = \"$&tf\"
  set te = \"$&te\"
  meas tran iin find i(Vim) at=$ts
  meas tran ii2 find i(Vi2) at=$te
  meas tran vo find v(out) at=$te
  meas tran vmx max v(out) from=$tf to=$te
  meas tran vmn min v(out) from=$tf to=$te
  let td = 0
  if (vmx > vh) & (vmn < vh)
    meas tran tc when v(out)=$&vh cross=LAST from=$tf to=$te
    let td = tc - $tf
  end
  let diff = iin - ii2
  let ad = abs(diff)
  let ok = 0
  if (vo > vh) & (diff > 0)
    let ok = 1
  end
  if (vo < vh) & (diff < 0)
    let ok = 1
  end
  if ok > 0
    if ad < dmin
      let dmin = ad
    end
    if td > tworst
      let tworst = td
    end
    if (ad >= guard) & (td > tguard)
      let tguard = td
    end
  else
    let nall = nall + 1
    if ad >= guard
      let nerr = nerr + 1
    end
    if ad > wbad
      let wbad = ad
    end
  end
  let iu = iin*1e6
  let i2u = ii2*1e6
  let dn = diff*1e9
  let tdn = td*1e9
  echo $&k $&iu $&i2u $&dn $&vo $&ok $&tdn >> CACE\{simpath\}/samples.txt
  let k = k + 1
end
* wrong decisions beyond the guard band; smallest |I_in - I_i2| decided correctly (A); worst decision
* time (s); largest |I_in - I_i2| decided wrongly (A); wrong decisions at any difference; worst decision
* time of the samples beyond the guard band (s)
echo $&nerr $&dmin $&tworst $&wbad $&nall $&tguard > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
