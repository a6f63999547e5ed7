v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential stage: NMOS pair (gates at the Wilson y nodes, ~Vgs above vss), PMOS mirror load, NMOS tail.
The pair runs in weak inversion so its sources leave the tail some headroom.
Diode on the inn side: out falls when inp > inn.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=nb}
C {opin.sym} -400 -250 0 0 {name=p6 lab=out}
C {opin.sym} -400 -220 0 0 {name=p7 lab=outd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1
L=1
W=10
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
C {lab_pin.sym} 20 70 0 0 {name=p_MN1_D sig_type=std_logic lab=out}
C {lab_pin.sym} -20 100 0 1 {name=p_MN1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 130 0 0 {name=p_MN1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 100 0 0 {name=p_MN1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2
L=1
W=10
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
C {lab_pin.sym} 320 70 0 0 {name=p_MN2_D sig_type=std_logic lab=outd}
C {lab_pin.sym} 280 100 0 1 {name=p_MN2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 130 0 0 {name=p_MN2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 100 0 0 {name=p_MN2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1
L=1
W=6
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
C {lab_pin.sym} 20 -130 0 0 {name=p_MP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 1 {name=p_MP1_G sig_type=std_logic lab=outd}
C {lab_pin.sym} 20 -70 0 0 {name=p_MP1_D sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=p_MP1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2
L=1
W=6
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
C {lab_pin.sym} 320 -130 0 0 {name=p_MP2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=p_MP2_G sig_type=std_logic lab=outd}
C {lab_pin.sym} 320 -70 0 0 {name=p_MP2_D sig_type=std_logic lab=outd}
C {lab_pin.sym} 320 -100 0 0 {name=p_MP2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MT
L=2
W=56
nf=8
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
C {lab_pin.sym} 170 270 0 0 {name=p_MT_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 300 0 1 {name=p_MT_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 170 330 0 0 {name=p_MT_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 300 0 0 {name=p_MT_B sig_type=std_logic lab=vss}
T {Layout dummies (all terminals on vss, always off) at both ends of the
MN1/MN2 common-centroid row: finger W and L of MN1/MN2.} 560 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MD1
L=1
W=2.5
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
C {lab_pin.sym} 920 270 0 0 {name=p_MD1_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 300 0 1 {name=p_MD1_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 330 0 0 {name=p_MD1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=p_MD1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MD2
L=1
W=2.5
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
C {lab_pin.sym} 1120 270 0 0 {name=p_MD2_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 300 0 1 {name=p_MD2_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 330 0 0 {name=p_MD2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=p_MD2_B sig_type=std_logic lab=vss}
