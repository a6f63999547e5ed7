v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential stage: NMOS pair MN1/MN2 (16 units of W9/L0.5 per side: L = 0.5 for the offset row, its 144 um^2\nper side), PMOS mirror load MP1/MP2 (W2/L2: its mismatch enters the offset scaled by gm_p/gm_n; a longer load, L = 3.6,\nlet d2 lag d1 when vdd stepped and out flipped in the line-step row).\nRX (xhigh_po L = 40, about 290 kohm) between the outputs: it holds d1 near d2 when the pair is overdriven, so d1 has\nlittle to travel back at the next decision, most at low input where the tail sits low and gives the least current;\nit carries no current at balance (d1 = d2 there), so the trip point does not move.\nTail MT + MT2, both gates on tg (the bias nb from the constant-gm cell), 4 units each, the same unit as the\nbias cell's MB1: the tail no longer loads y1/y2 and does not follow the input currents.\nMN1/MN2: single-finger units in two cross-coupled common-centroid rows; MD1-MD4: row-end dummies.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=tg}
C {opin.sym} -400 -250 0 0 {name=p6 lab=out}
C {opin.sym} -400 -220 0 0 {name=p7 lab=outd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
L=0.5
W=9
nf=1
mult=16
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=p_MN1_D sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -100 0 1 {name=p_MN1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=p_MN1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=p_MN1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN2
L=0.5
W=9
nf=1
mult=16
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 0 {name=p_MN2_D sig_type=std_logic lab=outd}
C {lab_pin.sym} 280 -100 0 1 {name=p_MN2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -70 0 0 {name=p_MN2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -100 0 0 {name=p_MN2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP1
L=2
W=2
nf=1
mult=3
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 0 {name=p_MP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 1 {name=p_MP1_G sig_type=std_logic lab=outd}
C {lab_pin.sym} 620 -70 0 0 {name=p_MP1_D sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -100 0 0 {name=p_MP1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP2
L=2
W=2
nf=1
mult=3
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 0 {name=p_MP2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -100 0 1 {name=p_MP2_G sig_type=std_logic lab=outd}
C {lab_pin.sym} 920 -70 0 0 {name=p_MP2_D sig_type=std_logic lab=outd}
C {lab_pin.sym} 920 -100 0 0 {name=p_MP2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MT
L=4
W=3
nf=1
mult=4
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MT2
L=4
W=3
nf=1
mult=4
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 0 {name=p_MT2_D sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 250 0 1 {name=p_MT2_G sig_type=std_logic lab=tg}
C {lab_pin.sym} 20 280 0 0 {name=p_MT2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=p_MT2_B sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=p_MT_D sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 150 0 1 {name=p_MT_G sig_type=std_logic lab=tg}
C {lab_pin.sym} 20 180 0 0 {name=p_MT_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=p_MT_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MD1
L=0.5
W=9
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
C {lab_pin.sym} 320 120 0 0 {name=p_MD1_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 150 0 1 {name=p_MD1_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 180 0 0 {name=p_MD1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=p_MD1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MD2
L=0.5
W=9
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
C {lab_pin.sym} 620 120 0 0 {name=p_MD2_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 150 0 1 {name=p_MD2_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 180 0 0 {name=p_MD2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=p_MD2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MD3
L=0.5
W=9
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
C {lab_pin.sym} 920 120 0 0 {name=p_MD3_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 150 0 1 {name=p_MD3_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 180 0 0 {name=p_MD3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=p_MD3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -100 0 0 {name=RX
L=40
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -130 0 1 {name=p_RX_P sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 -70 0 1 {name=p_RX_M sig_type=std_logic lab=outd}
C {lab_pin.sym} 1180 -100 0 1 {name=p_RX_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MD4
L=0.5
W=9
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
C {lab_pin.sym} 20 370 0 0 {name=p_MD4_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 1 {name=p_MD4_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=p_MD4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=p_MD4_B sig_type=std_logic lab=vss}
