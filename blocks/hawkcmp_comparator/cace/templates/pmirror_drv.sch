v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfet_01v8 mirror driver (bench element, the recommended source for i1/i2): iref is pulled down by an ideal\nreference sink in the bench; out sources the same current into a pin on the block's own vdd.\nIdentical units (m=4 each side, W=4 L=1): small enough gate area to follow a 1 uA step in a few ns;\nthe benches measure the current at the pin, so the copy error of a short-L mirror does not enter a figure.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=iref}
C {opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MD
L=1
W=4
nf=1
mult=4
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=p_MD_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 1 {name=p_MD_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -70 0 0 {name=p_MD_D sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -100 0 0 {name=p_MD_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MO
L=1
W=4
nf=1
mult=4
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 0 {name=p_MO_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=p_MO_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 -70 0 0 {name=p_MO_D sig_type=std_logic lab=out}
C {lab_pin.sym} 320 -100 0 0 {name=p_MO_B sig_type=std_logic lab=vdd}
