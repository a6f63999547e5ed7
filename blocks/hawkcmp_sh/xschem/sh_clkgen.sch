v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phases from the one clock input (clk high = sample). Delay stages d1..d8 are starved
inverters: short switching devices (MNd, MPd, L 0.15) between the output and long current-limiting devices
(MNs, MPs, L 2, gates on the rails), with MOS load capacitors (MC_*; MC_b2 four times the others: at ff, -40 C the
steering edge b2 overlapped the turn-off of S1 and the held error followed the stages' mismatch, 3 sigma 53 nA): a long-channel inverter dumps its channel
charge on its own output and kicked it 0.4 V past the rails (device-stress row). Taps: ad1 (+1 stage), ad2 (+2),
bn (+5), b2/b2n (+6/+7), cd (+8); s = a AND cd (NAND with the early input a next to vss, so its series node
is held, not floating, when a switches). Hold start: s, ad1, ad2, bn, b2, b2n in that order; sample start
the same taps, s last.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -310 0 0 {name=p4 lab=ad1}
C {opin.sym} -400 -280 0 0 {name=p5 lab=ad2}
C {opin.sym} -400 -250 0 0 {name=p6 lab=bn}
C {opin.sym} -400 -220 0 0 {name=p7 lab=b2}
C {opin.sym} -400 -190 0 0 {name=p8 lab=b2n}
C {opin.sym} -400 -160 0 0 {name=p9 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNi1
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
C {lab_pin.sym} 20 -30 0 0 {name=p_MNi1_T sig_type=std_logic lab=ck1}
C {lab_pin.sym} -20 0 0 1 {name=p_MNi1_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=p_MNi1_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p_MNi1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPi1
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
C {lab_pin.sym} 320 -30 0 0 {name=p_MPi1_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=p_MPi1_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=p_MPi1_U sig_type=std_logic lab=ck1}
C {lab_pin.sym} 320 0 0 0 {name=p_MPi1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNi2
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
C {lab_pin.sym} 20 170 0 0 {name=p_MNi2_T sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 1 {name=p_MNi2_G sig_type=std_logic lab=ck1}
C {lab_pin.sym} 20 230 0 0 {name=p_MNi2_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=p_MNi2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPi2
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
C {lab_pin.sym} 320 170 0 0 {name=p_MPi2_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 1 {name=p_MPi2_G sig_type=std_logic lab=ck1}
C {lab_pin.sym} 320 230 0 0 {name=p_MPi2_U sig_type=std_logic lab=a}
C {lab_pin.sym} 320 200 0 0 {name=p_MPi2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNd1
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
C {lab_pin.sym} 20 370 0 0 {name=p_MNd1_T sig_type=std_logic lab=ad1}
C {lab_pin.sym} -20 400 0 1 {name=p_MNd1_G sig_type=std_logic lab=a}
C {lab_pin.sym} 20 430 0 0 {name=p_MNd1_U sig_type=std_logic lab=nn1}
C {lab_pin.sym} 20 400 0 0 {name=p_MNd1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPd1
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
C {lab_pin.sym} 320 370 0 0 {name=p_MPd1_T sig_type=std_logic lab=np1}
C {lab_pin.sym} 280 400 0 1 {name=p_MPd1_G sig_type=std_logic lab=a}
C {lab_pin.sym} 320 430 0 0 {name=p_MPd1_U sig_type=std_logic lab=ad1}
C {lab_pin.sym} 320 400 0 0 {name=p_MPd1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNd2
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
C {lab_pin.sym} 20 570 0 0 {name=p_MNd2_T sig_type=std_logic lab=ad2}
C {lab_pin.sym} -20 600 0 1 {name=p_MNd2_G sig_type=std_logic lab=ad1}
C {lab_pin.sym} 20 630 0 0 {name=p_MNd2_U sig_type=std_logic lab=nn2}
C {lab_pin.sym} 20 600 0 0 {name=p_MNd2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPd2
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
C {lab_pin.sym} 320 570 0 0 {name=p_MPd2_T sig_type=std_logic lab=np2}
C {lab_pin.sym} 280 600 0 1 {name=p_MPd2_G sig_type=std_logic lab=ad1}
C {lab_pin.sym} 320 630 0 0 {name=p_MPd2_U sig_type=std_logic lab=ad2}
C {lab_pin.sym} 320 600 0 0 {name=p_MPd2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNd3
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
C {lab_pin.sym} 20 770 0 0 {name=p_MNd3_T sig_type=std_logic lab=ad3}
C {lab_pin.sym} -20 800 0 1 {name=p_MNd3_G sig_type=std_logic lab=ad2}
C {lab_pin.sym} 20 830 0 0 {name=p_MNd3_U sig_type=std_logic lab=nn3}
C {lab_pin.sym} 20 800 0 0 {name=p_MNd3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPd3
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
C {lab_pin.sym} 320 770 0 0 {name=p_MPd3_T sig_type=std_logic lab=np3}
C {lab_pin.sym} 280 800 0 1 {name=p_MPd3_G sig_type=std_logic lab=ad2}
C {lab_pin.sym} 320 830 0 0 {name=p_MPd3_U sig_type=std_logic lab=ad3}
C {lab_pin.sym} 320 800 0 0 {name=p_MPd3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNd4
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
C {lab_pin.sym} 20 970 0 0 {name=p_MNd4_T sig_type=std_logic lab=b}
C {lab_pin.sym} -20 1000 0 1 {name=p_MNd4_G sig_type=std_logic lab=ad3}
C {lab_pin.sym} 20 1030 0 0 {name=p_MNd4_U sig_type=std_logic lab=nn4}
C {lab_pin.sym} 20 1000 0 0 {name=p_MNd4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPd4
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
C {lab_pin.sym} 320 970 0 0 {name=p_MPd4_T sig_type=std_logic lab=np4}
C {lab_pin.sym} 280 1000 0 1 {name=p_MPd4_G sig_type=std_logic lab=ad3}
C {lab_pin.sym} 320 1030 0 0 {name=p_MPd4_U sig_type=std_logic lab=b}
C {lab_pin.sym} 320 1000 0 0 {name=p_MPd4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNd5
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
C {lab_pin.sym} 20 1170 0 0 {name=p_MNd5_T sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 1200 0 1 {name=p_MNd5_G sig_type=std_logic lab=b}
C {lab_pin.sym} 20 1230 0 0 {name=p_MNd5_U sig_type=std_logic lab=nn5}
C {lab_pin.sym} 20 1200 0 0 {name=p_MNd5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPd5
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
C {lab_pin.sym} 320 1170 0 0 {name=p_MPd5_T sig_type=std_logic lab=np5}
C {lab_pin.sym} 280 1200 0 1 {name=p_MPd5_G sig_type=std_logic lab=b}
C {lab_pin.sym} 320 1230 0 0 {name=p_MPd5_U sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 1200 0 0 {name=p_MPd5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNd6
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
C {lab_pin.sym} 20 1370 0 0 {name=p_MNd6_T sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 1400 0 1 {name=p_MNd6_G sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 1430 0 0 {name=p_MNd6_U sig_type=std_logic lab=nn6}
C {lab_pin.sym} 20 1400 0 0 {name=p_MNd6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MPd6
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
C {lab_pin.sym} 320 1370 0 0 {name=p_MPd6_T sig_type=std_logic lab=np6}
C {lab_pin.sym} 280 1400 0 1 {name=p_MPd6_G sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 1430 0 0 {name=p_MPd6_U sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 1400 0 0 {name=p_MPd6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNd7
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
C {lab_pin.sym} 20 1570 0 0 {name=p_MNd7_T sig_type=std_logic lab=b2n}
C {lab_pin.sym} -20 1600 0 1 {name=p_MNd7_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1630 0 0 {name=p_MNd7_U sig_type=std_logic lab=nn7}
C {lab_pin.sym} 20 1600 0 0 {name=p_MNd7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MPd7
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
C {lab_pin.sym} 320 1570 0 0 {name=p_MPd7_T sig_type=std_logic lab=np7}
C {lab_pin.sym} 280 1600 0 1 {name=p_MPd7_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 1630 0 0 {name=p_MPd7_U sig_type=std_logic lab=b2n}
C {lab_pin.sym} 320 1600 0 0 {name=p_MPd7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNd8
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
C {lab_pin.sym} 20 1770 0 0 {name=p_MNd8_T sig_type=std_logic lab=cd}
C {lab_pin.sym} -20 1800 0 1 {name=p_MNd8_G sig_type=std_logic lab=b2n}
C {lab_pin.sym} 20 1830 0 0 {name=p_MNd8_U sig_type=std_logic lab=nn8}
C {lab_pin.sym} 20 1800 0 0 {name=p_MNd8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MPd8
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
C {lab_pin.sym} 320 1770 0 0 {name=p_MPd8_T sig_type=std_logic lab=np8}
C {lab_pin.sym} 280 1800 0 1 {name=p_MPd8_G sig_type=std_logic lab=b2n}
C {lab_pin.sym} 320 1830 0 0 {name=p_MPd8_U sig_type=std_logic lab=cd}
C {lab_pin.sym} 320 1800 0 0 {name=p_MPd8_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNi8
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
C {lab_pin.sym} 20 1970 0 0 {name=p_MNi8_T sig_type=std_logic lab=s}
C {lab_pin.sym} -20 2000 0 1 {name=p_MNi8_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 2030 0 0 {name=p_MNi8_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=p_MNi8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MPi8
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
C {lab_pin.sym} 320 1970 0 0 {name=p_MPi8_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2000 0 1 {name=p_MPi8_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 2030 0 0 {name=p_MPi8_U sig_type=std_logic lab=s}
C {lab_pin.sym} 320 2000 0 0 {name=p_MPi8_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNA1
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
C {lab_pin.sym} 820 -30 0 0 {name=p_MNA1_T sig_type=std_logic lab=sb}
C {lab_pin.sym} 780 0 0 1 {name=p_MNA1_G sig_type=std_logic lab=cd}
C {lab_pin.sym} 820 30 0 0 {name=p_MNA1_U sig_type=std_logic lab=nm}
C {lab_pin.sym} 820 0 0 0 {name=p_MNA1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNA2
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
C {lab_pin.sym} 820 170 0 0 {name=p_MNA2_T sig_type=std_logic lab=nm}
C {lab_pin.sym} 780 200 0 1 {name=p_MNA2_G sig_type=std_logic lab=a}
C {lab_pin.sym} 820 230 0 0 {name=p_MNA2_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=p_MNA2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPA1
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
C {lab_pin.sym} 1120 -30 0 0 {name=p_MPA1_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=p_MPA1_G sig_type=std_logic lab=a}
C {lab_pin.sym} 1120 30 0 0 {name=p_MPA1_U sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 0 0 0 {name=p_MPA1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPA2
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
C {lab_pin.sym} 1120 170 0 0 {name=p_MPA2_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 200 0 1 {name=p_MPA2_G sig_type=std_logic lab=cd}
C {lab_pin.sym} 1120 230 0 0 {name=p_MPA2_U sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 200 0 0 {name=p_MPA2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNs1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=p_MNs1_T sig_type=std_logic lab=nn1}
C {lab_pin.sym} 580 600 0 1 {name=p_MNs1_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=p_MNs1_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=p_MNs1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPs1
L=2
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
C {lab_pin.sym} 920 570 0 0 {name=p_MPs1_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 600 0 1 {name=p_MPs1_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 630 0 0 {name=p_MPs1_U sig_type=std_logic lab=np1}
C {lab_pin.sym} 920 600 0 0 {name=p_MPs1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNs2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=p_MNs2_T sig_type=std_logic lab=nn2}
C {lab_pin.sym} 580 800 0 1 {name=p_MNs2_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=p_MNs2_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=p_MNs2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPs2
L=2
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
C {lab_pin.sym} 920 770 0 0 {name=p_MPs2_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 800 0 1 {name=p_MPs2_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 830 0 0 {name=p_MPs2_U sig_type=std_logic lab=np2}
C {lab_pin.sym} 920 800 0 0 {name=p_MPs2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNs3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=p_MNs3_T sig_type=std_logic lab=nn3}
C {lab_pin.sym} 580 1000 0 1 {name=p_MNs3_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=p_MNs3_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=p_MNs3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPs3
L=2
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
C {lab_pin.sym} 920 970 0 0 {name=p_MPs3_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 1 {name=p_MPs3_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1030 0 0 {name=p_MPs3_U sig_type=std_logic lab=np3}
C {lab_pin.sym} 920 1000 0 0 {name=p_MPs3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNs4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 0 {name=p_MNs4_T sig_type=std_logic lab=nn4}
C {lab_pin.sym} 580 1200 0 1 {name=p_MNs4_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=p_MNs4_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=p_MNs4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPs4
L=2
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
C {lab_pin.sym} 920 1170 0 0 {name=p_MPs4_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1200 0 1 {name=p_MPs4_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1230 0 0 {name=p_MPs4_U sig_type=std_logic lab=np4}
C {lab_pin.sym} 920 1200 0 0 {name=p_MPs4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MNs5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1370 0 0 {name=p_MNs5_T sig_type=std_logic lab=nn5}
C {lab_pin.sym} 580 1400 0 1 {name=p_MNs5_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1430 0 0 {name=p_MNs5_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=p_MNs5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MPs5
L=2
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
C {lab_pin.sym} 920 1370 0 0 {name=p_MPs5_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1400 0 1 {name=p_MPs5_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1430 0 0 {name=p_MPs5_U sig_type=std_logic lab=np5}
C {lab_pin.sym} 920 1400 0 0 {name=p_MPs5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNs6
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1570 0 0 {name=p_MNs6_T sig_type=std_logic lab=nn6}
C {lab_pin.sym} 580 1600 0 1 {name=p_MNs6_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1630 0 0 {name=p_MNs6_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=p_MNs6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MPs6
L=2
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
C {lab_pin.sym} 920 1570 0 0 {name=p_MPs6_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1600 0 1 {name=p_MPs6_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1630 0 0 {name=p_MPs6_U sig_type=std_logic lab=np6}
C {lab_pin.sym} 920 1600 0 0 {name=p_MPs6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MNs7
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1770 0 0 {name=p_MNs7_T sig_type=std_logic lab=nn7}
C {lab_pin.sym} 580 1800 0 1 {name=p_MNs7_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1830 0 0 {name=p_MNs7_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=p_MNs7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MPs7
L=2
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
C {lab_pin.sym} 920 1770 0 0 {name=p_MPs7_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1800 0 1 {name=p_MPs7_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1830 0 0 {name=p_MPs7_U sig_type=std_logic lab=np7}
C {lab_pin.sym} 920 1800 0 0 {name=p_MPs7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MNs8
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1970 0 0 {name=p_MNs8_T sig_type=std_logic lab=nn8}
C {lab_pin.sym} 580 2000 0 1 {name=p_MNs8_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2030 0 0 {name=p_MNs8_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=p_MNs8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MPs8
L=2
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
C {lab_pin.sym} 920 1970 0 0 {name=p_MPs8_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2000 0 1 {name=p_MPs8_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2030 0 0 {name=p_MPs8_U sig_type=std_logic lab=np8}
C {lab_pin.sym} 920 2000 0 0 {name=p_MPs8_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MC_a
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
C {lab_pin.sym} 1220 2370 0 0 {name=p_MC_a_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2400 0 1 {name=p_MC_a_G sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 2430 0 0 {name=p_MC_a_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=p_MC_a_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MC_ad1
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
C {lab_pin.sym} 1220 2570 0 0 {name=p_MC_ad1_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2600 0 1 {name=p_MC_ad1_G sig_type=std_logic lab=ad1}
C {lab_pin.sym} 1220 2630 0 0 {name=p_MC_ad1_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=p_MC_ad1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MC_ad2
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
C {lab_pin.sym} 1220 2770 0 0 {name=p_MC_ad2_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2800 0 1 {name=p_MC_ad2_G sig_type=std_logic lab=ad2}
C {lab_pin.sym} 1220 2830 0 0 {name=p_MC_ad2_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2800 0 0 {name=p_MC_ad2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=MC_ad3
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
C {lab_pin.sym} 1220 2970 0 0 {name=p_MC_ad3_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 3000 0 1 {name=p_MC_ad3_G sig_type=std_logic lab=ad3}
C {lab_pin.sym} 1220 3030 0 0 {name=p_MC_ad3_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3000 0 0 {name=p_MC_ad3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3200 0 0 {name=MC_b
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
C {lab_pin.sym} 1220 3170 0 0 {name=p_MC_b_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 3200 0 1 {name=p_MC_b_G sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 3230 0 0 {name=p_MC_b_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3200 0 0 {name=p_MC_b_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3400 0 0 {name=MC_bn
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
C {lab_pin.sym} 1220 3370 0 0 {name=p_MC_bn_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 3400 0 1 {name=p_MC_bn_G sig_type=std_logic lab=bn}
C {lab_pin.sym} 1220 3430 0 0 {name=p_MC_bn_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3400 0 0 {name=p_MC_bn_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=MC_b2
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
C {lab_pin.sym} 1220 3570 0 0 {name=p_MC_b2_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 3600 0 1 {name=p_MC_b2_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 3630 0 0 {name=p_MC_b2_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=p_MC_b2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3800 0 0 {name=MC_b2n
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
C {lab_pin.sym} 1220 3770 0 0 {name=p_MC_b2n_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 3800 0 1 {name=p_MC_b2n_G sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1220 3830 0 0 {name=p_MC_b2n_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3800 0 0 {name=p_MC_b2n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4000 0 0 {name=MC_cd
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
C {lab_pin.sym} 1220 3970 0 0 {name=p_MC_cd_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 4000 0 1 {name=p_MC_cd_G sig_type=std_logic lab=cd}
C {lab_pin.sym} 1220 4030 0 0 {name=p_MC_cd_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 4000 0 0 {name=p_MC_cd_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4200 0 0 {name=MC_s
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
C {lab_pin.sym} 1220 4170 0 0 {name=p_MC_s_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 4200 0 1 {name=p_MC_s_G sig_type=std_logic lab=s}
C {lab_pin.sym} 1220 4230 0 0 {name=p_MC_s_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 4200 0 0 {name=p_MC_s_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4400 0 0 {name=MC_sb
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
C {lab_pin.sym} 1220 4370 0 0 {name=p_MC_sb_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 4400 0 1 {name=p_MC_sb_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 4430 0 0 {name=p_MC_sb_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 4400 0 0 {name=p_MC_sb_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=MC_nn1
L=0.5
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
C {lab_pin.sym} 1520 2370 0 0 {name=p_MC_nn1_T sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2400 0 1 {name=p_MC_nn1_G sig_type=std_logic lab=nn1}
C {lab_pin.sym} 1520 2430 0 0 {name=p_MC_nn1_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2400 0 0 {name=p_MC_nn1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2600 0 0 {name=MC_np1
L=0.5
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
C {lab_pin.sym} 1520 2570 0 0 {name=p_MC_np1_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2600 0 1 {name=p_MC_np1_G sig_type=std_logic lab=np1}
C {lab_pin.sym} 1520 2630 0 0 {name=p_MC_np1_U sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2600 0 0 {name=p_MC_np1_B sig_type=std_logic lab=vdd}
