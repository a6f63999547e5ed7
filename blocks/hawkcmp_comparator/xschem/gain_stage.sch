v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output gain stage: CS MP18 (gate d1) into MN19, CS MN20 into MP21, inverter MP22/MN23.\nEvery bias is a replica of the pair's own diode node (ref = d2): MP18R/MN19R set MN19's gate, MP21's gate is d2,\nso each stage sits at its switching point exactly when the pair balances (no bias branch to mismatch).\nMP18/MP18R (W=L=1.5) and MN19/MN19R (W=L=2) are the first pair the offset sees after the pair's gain, which RX\nlowers: their area keeps that share of the offset small.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=ref}
C {opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP18
L=1.5
W=1.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=p_MP18_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 1 {name=p_MP18_G sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=p_MP18_D sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=p_MP18_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN19
L=2
W=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 0 {name=p_MN19_D sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 -100 0 1 {name=p_MN19_G sig_type=std_logic lab=r}
C {lab_pin.sym} 320 -70 0 0 {name=p_MN19_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=p_MN19_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP18R
L=1.5
W=1.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 0 {name=p_MP18R_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 1 {name=p_MP18R_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 -70 0 0 {name=p_MP18R_D sig_type=std_logic lab=r}
C {lab_pin.sym} 620 -100 0 0 {name=p_MP18R_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN19R
L=2
W=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 0 {name=p_MN19R_D sig_type=std_logic lab=r}
C {lab_pin.sym} 880 -100 0 1 {name=p_MN19R_G sig_type=std_logic lab=r}
C {lab_pin.sym} 920 -70 0 0 {name=p_MN19R_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=p_MN19R_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN20
L=0.5
W=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 0 {name=p_MN20_D sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 150 0 1 {name=p_MN20_G sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 180 0 0 {name=p_MN20_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=p_MN20_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MP21
L=0.75
W=0.75
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 0 {name=p_MP21_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 150 0 1 {name=p_MP21_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 180 0 0 {name=p_MP21_D sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 150 0 0 {name=p_MP21_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MP22
L=0.15
W=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 120 0 0 {name=p_MP22_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 150 0 1 {name=p_MP22_G sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 180 0 0 {name=p_MP22_D sig_type=std_logic lab=out}
C {lab_pin.sym} 620 150 0 0 {name=p_MP22_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MN23
L=0.15
W=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 120 0 0 {name=p_MN23_D sig_type=std_logic lab=out}
C {lab_pin.sym} 880 150 0 1 {name=p_MN23_G sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 180 0 0 {name=p_MN23_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=p_MN23_B sig_type=std_logic lab=vss}
