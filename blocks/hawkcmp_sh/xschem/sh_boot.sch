v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch S1 (held node g to the cascode drain d) and its dummy SD.
CB is charged to vdd in hold (MPC, with bb on vss through MNB/MNB2) and put between d and S1's gate sg in sample
(MP2 on, bb on d through MNBI), so S1 tracks with Vgs = vdd x CB/(CB + Cpar) whatever g is. Device stress: no
node is ever boosted against a node that sits on a rail. Hold start: s (MNBI off), ad1 (MNB grounds bb: bt and sg
fall to vdd with MP2 still on, so S1 stays on at Vgs = vdd - g), ad2 (MNS off, MPZ pulls z up: MP2 off), bn
(M7A-M7C pull sg to vss: S1 off from vdd, not from d + vdd, exactly as its dummy SD turns on; SD is sized on the
measured hold error, 3 x S1). Sample start: ad1 (MNB, M7C off), ad2 (MP2 on: sg = bt = vdd while bb is still held
on vss by MNB2 until b2n), then s (MNBI: bb to d, bootstrap). S1, MNBI, MNS, M7A sit in a deep-n-well p-well
on bb; MPC, MP2 in an n-well on bt.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=g}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=d}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=s}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=ad1}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=ad2}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=bn}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CB model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p_CB_c0 sig_type=std_logic lab=bt}
C {lab_pin.sym} 0 30 0 0 {name=p_CB_c1 sig_type=std_logic lab=bb}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC
L=2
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
C {lab_pin.sym} 320 -30 0 0 {name=p_MPC_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=p_MPC_G sig_type=std_logic lab=sg}
C {lab_pin.sym} 320 30 0 0 {name=p_MPC_U sig_type=std_logic lab=bt}
C {lab_pin.sym} 320 0 0 0 {name=p_MPC_B sig_type=std_logic lab=bt}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2
L=0.15
W=0.84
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
C {lab_pin.sym} 620 -30 0 0 {name=p_MP2_T sig_type=std_logic lab=bt}
C {lab_pin.sym} 580 0 0 1 {name=p_MP2_G sig_type=std_logic lab=z}
C {lab_pin.sym} 620 30 0 0 {name=p_MP2_U sig_type=std_logic lab=sg}
C {lab_pin.sym} 620 0 0 0 {name=p_MP2_B sig_type=std_logic lab=bt}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPZ
L=0.15
W=0.84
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
C {lab_pin.sym} 920 -30 0 0 {name=p_MPZ_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 1 {name=p_MPZ_G sig_type=std_logic lab=ad2}
C {lab_pin.sym} 920 30 0 0 {name=p_MPZ_U sig_type=std_logic lab=z}
C {lab_pin.sym} 920 0 0 0 {name=p_MPZ_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNS
L=0.15
W=0.42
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
C {lab_pin.sym} 20 270 0 0 {name=p_MNS_T sig_type=std_logic lab=z}
C {lab_pin.sym} -20 300 0 1 {name=p_MNS_G sig_type=std_logic lab=ad2}
C {lab_pin.sym} 20 330 0 0 {name=p_MNS_U sig_type=std_logic lab=bb}
C {lab_pin.sym} 20 300 0 0 {name=p_MNS_B sig_type=std_logic lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M7A
L=0.15
W=0.84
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
C {lab_pin.sym} 320 270 0 0 {name=p_M7A_T sig_type=std_logic lab=sg}
C {lab_pin.sym} 280 300 0 1 {name=p_M7A_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 330 0 0 {name=p_M7A_U sig_type=std_logic lab=m7}
C {lab_pin.sym} 320 300 0 0 {name=p_M7A_B sig_type=std_logic lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7B
L=0.15
W=0.42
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
C {lab_pin.sym} 620 270 0 0 {name=p_M7B_T sig_type=std_logic lab=m7}
C {lab_pin.sym} 580 300 0 1 {name=p_M7B_G sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 330 0 0 {name=p_M7B_U sig_type=std_logic lab=m7b}
C {lab_pin.sym} 620 300 0 0 {name=p_M7B_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNBI
L=0.15
W=0.84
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
C {lab_pin.sym} 920 270 0 0 {name=p_MNBI_T sig_type=std_logic lab=bb}
C {lab_pin.sym} 880 300 0 1 {name=p_MNBI_G sig_type=std_logic lab=s}
C {lab_pin.sym} 920 330 0 0 {name=p_MNBI_U sig_type=std_logic lab=d}
C {lab_pin.sym} 920 300 0 0 {name=p_MNBI_B sig_type=std_logic lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB
L=0.15
W=0.84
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
C {lab_pin.sym} 20 570 0 0 {name=p_MNB_T sig_type=std_logic lab=bb}
C {lab_pin.sym} -20 600 0 1 {name=p_MNB_G sig_type=std_logic lab=ad1}
C {lab_pin.sym} 20 630 0 0 {name=p_MNB_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=p_MNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=S1
L=0.15
W=0.42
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
C {lab_pin.sym} 320 570 0 0 {name=p_S1_T sig_type=std_logic lab=g}
C {lab_pin.sym} 280 600 0 1 {name=p_S1_G sig_type=std_logic lab=sg}
C {lab_pin.sym} 320 630 0 0 {name=p_S1_U sig_type=std_logic lab=d}
C {lab_pin.sym} 320 600 0 0 {name=p_S1_B sig_type=std_logic lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=SD
L=0.15
W=1.26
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
C {lab_pin.sym} 620 570 0 0 {name=p_SD_T sig_type=std_logic lab=g}
C {lab_pin.sym} 580 600 0 1 {name=p_SD_G sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 630 0 0 {name=p_SD_U sig_type=std_logic lab=g}
C {lab_pin.sym} 620 600 0 0 {name=p_SD_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNB2
L=0.15
W=0.84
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
C {lab_pin.sym} 320 870 0 0 {name=p_MNB2_T sig_type=std_logic lab=bb}
C {lab_pin.sym} 280 900 0 1 {name=p_MNB2_G sig_type=std_logic lab=b2n}
C {lab_pin.sym} 320 930 0 0 {name=p_MNB2_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=p_MNB2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M7C
L=0.15
W=0.84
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
C {lab_pin.sym} 620 870 0 0 {name=p_M7C_T sig_type=std_logic lab=m7b}
C {lab_pin.sym} 580 900 0 1 {name=p_M7C_G sig_type=std_logic lab=ad1}
C {lab_pin.sym} 620 930 0 0 {name=p_M7C_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=p_M7C_B sig_type=std_logic lab=vss}
