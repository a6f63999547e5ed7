v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Improved Wilson input mirror (paper Fig.1b). Iin flows into in; y = Vgs(M1) carries the input current as a voltage.
M2/M1 = M3/M4 = 1/4 (eq.2 ratio condition): output leg copies Iin/4 to save supply current.
M1 long (L=2) and large for matching: it is the current-to-voltage transducer seen by the pair.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {opin.sym} -400 -310 0 0 {name=p4 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
L=4
W=8
nf=4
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
C {lab_pin.sym} 20 70 0 0 {name=p_M1_D sig_type=std_logic lab=a}
C {lab_pin.sym} -20 100 0 1 {name=p_M1_G sig_type=std_logic lab=y}
C {lab_pin.sym} 20 130 0 0 {name=p_M1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=p_M1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2
L=4
W=1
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
C {lab_pin.sym} 320 70 0 0 {name=p_M2_D sig_type=std_logic lab=y}
C {lab_pin.sym} 280 100 0 1 {name=p_M2_G sig_type=std_logic lab=y}
C {lab_pin.sym} 320 130 0 0 {name=p_M2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=p_M2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M4
L=0.5
W=32
nf=4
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
C {lab_pin.sym} 20 -130 0 0 {name=p_M4_D sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -100 0 1 {name=p_M4_G sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=p_M4_S sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=p_M4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M3
L=0.5
W=4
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
C {lab_pin.sym} 320 -130 0 0 {name=p_M3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=p_M3_G sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -70 0 0 {name=p_M3_S sig_type=std_logic lab=y}
C {lab_pin.sym} 320 -100 0 0 {name=p_M3_B sig_type=std_logic lab=vss}
T {Layout dummies (all terminals on vss, always off): MD1/MD2 end the M1:M2 row
(finger W and L of M1), MD3/MD4 end the M4:M3 row (finger W and L of M4).
They make LVS compare the real dummy devices of the layout.} 560 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD1
L=4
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
C {lab_pin.sym} 620 70 0 0 {name=p_MD1_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 1 {name=p_MD1_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 130 0 0 {name=p_MD1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=p_MD1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MD2
L=4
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
C {lab_pin.sym} 820 70 0 0 {name=p_MD2_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 1 {name=p_MD2_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 130 0 0 {name=p_MD2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=p_MD2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MD3
L=0.5
W=8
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
C {lab_pin.sym} 620 -130 0 0 {name=p_MD3_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -100 0 1 {name=p_MD3_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -70 0 0 {name=p_MD3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=p_MD3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MD4
L=0.5
W=8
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
C {lab_pin.sym} 820 -130 0 0 {name=p_MD4_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -100 0 1 {name=p_MD4_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -70 0 0 {name=p_MD4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=p_MD4_B sig_type=std_logic lab=vss}
