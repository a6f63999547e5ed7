v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Holds x (the memory drain) at vdd - nUt ln(20) (0.07-0.14 V) in sample and hold alike.
MA (common gate, W/L 40) against MB (W/L 1): the two Vsg differ by that amount when MA carries 4x MB's
current. MA's current, through the diode MNL, is compared with MP2's in MN2: c2 (the cascode gate) is the one
high-impedance node, so the loop has one dominant pole (MC's gate). MP0 (gate at vss) biases everything at
0.3-1 uA; MCVB decouples vb from x.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=x}
C {opin.sym} -400 -310 0 0 {name=p4 lab=c2}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0
L=10
W=0.42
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
C {lab_pin.sym} 20 -30 0 0 {name=p_MP0_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=p_MP0_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=p_MP0_U sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 0 0 0 {name=p_MP0_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN0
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
C {lab_pin.sym} 320 -30 0 0 {name=p_MN0_T sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 0 0 1 {name=p_MN0_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=p_MN0_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=p_MN0_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=p_MB_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=p_MB_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 30 0 0 {name=p_MB_U sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 0 0 0 {name=p_MB_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCVB
L=4
W=4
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
C {lab_pin.sym} 920 -30 0 0 {name=p_MCVB_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 1 {name=p_MCVB_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 920 30 0 0 {name=p_MCVB_U sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=p_MCVB_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNB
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
C {lab_pin.sym} 20 270 0 0 {name=p_MNB_T sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 300 0 1 {name=p_MNB_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 330 0 0 {name=p_MNB_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=p_MNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MA
L=1
W=4
nf=1
mult=10
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 0 {name=p_MA_T sig_type=std_logic lab=x}
C {lab_pin.sym} 280 300 0 1 {name=p_MA_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 320 330 0 0 {name=p_MA_U sig_type=std_logic lab=c}
C {lab_pin.sym} 320 300 0 0 {name=p_MA_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNL
L=1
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
C {lab_pin.sym} 620 270 0 0 {name=p_MNL_T sig_type=std_logic lab=c}
C {lab_pin.sym} 580 300 0 1 {name=p_MNL_G sig_type=std_logic lab=c}
C {lab_pin.sym} 620 330 0 0 {name=p_MNL_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=p_MNL_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNP
L=4
W=1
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
C {lab_pin.sym} 920 270 0 0 {name=p_MNP_T sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 300 0 1 {name=p_MNP_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 330 0 0 {name=p_MNP_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=p_MNP_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPP
L=1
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
C {lab_pin.sym} 20 570 0 0 {name=p_MPP_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 1 {name=p_MPP_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 630 0 0 {name=p_MPP_U sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 600 0 0 {name=p_MPP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN2
L=1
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
C {lab_pin.sym} 320 570 0 0 {name=p_MN2_T sig_type=std_logic lab=c2}
C {lab_pin.sym} 280 600 0 1 {name=p_MN2_G sig_type=std_logic lab=c}
C {lab_pin.sym} 320 630 0 0 {name=p_MN2_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=p_MN2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP2
L=1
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
C {lab_pin.sym} 620 570 0 0 {name=p_MP2_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 1 {name=p_MP2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 630 0 0 {name=p_MP2_U sig_type=std_logic lab=c2}
C {lab_pin.sym} 620 600 0 0 {name=p_MP2_B sig_type=std_logic lab=vdd}
