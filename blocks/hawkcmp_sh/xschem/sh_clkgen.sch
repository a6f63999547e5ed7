v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phases from the one clock input (clk high = sample). Hold start: a falls first
(S1 off begins: s), then ad2 (MPz: bootstrap z up), b/bn (S1 gate discharged, dummy on), b2/b2n (in/out steering
swaps), cd (s released; MNb grounds the bootstrap bottom plate via b2n). Sample start runs the same order backwards
in effect: steering to in before S1 closes. Delay stages L = 2 um: about 1-3 ns each over PVT.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -310 0 0 {name=p4 lab=a}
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
C {lab_pin.sym} 20 370 0 0 {name=p_MNd1_T sig_type=std_logic lab=ad1}
C {lab_pin.sym} -20 400 0 1 {name=p_MNd1_G sig_type=std_logic lab=a}
C {lab_pin.sym} 20 430 0 0 {name=p_MNd1_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=p_MNd1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPd1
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
C {lab_pin.sym} 320 370 0 0 {name=p_MPd1_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 1 {name=p_MPd1_G sig_type=std_logic lab=a}
C {lab_pin.sym} 320 430 0 0 {name=p_MPd1_U sig_type=std_logic lab=ad1}
C {lab_pin.sym} 320 400 0 0 {name=p_MPd1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNd2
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
C {lab_pin.sym} 20 570 0 0 {name=p_MNd2_T sig_type=std_logic lab=ad2}
C {lab_pin.sym} -20 600 0 1 {name=p_MNd2_G sig_type=std_logic lab=ad1}
C {lab_pin.sym} 20 630 0 0 {name=p_MNd2_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=p_MNd2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPd2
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
C {lab_pin.sym} 320 570 0 0 {name=p_MPd2_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 1 {name=p_MPd2_G sig_type=std_logic lab=ad1}
C {lab_pin.sym} 320 630 0 0 {name=p_MPd2_U sig_type=std_logic lab=ad2}
C {lab_pin.sym} 320 600 0 0 {name=p_MPd2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNd3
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
C {lab_pin.sym} 20 770 0 0 {name=p_MNd3_T sig_type=std_logic lab=ad3}
C {lab_pin.sym} -20 800 0 1 {name=p_MNd3_G sig_type=std_logic lab=ad2}
C {lab_pin.sym} 20 830 0 0 {name=p_MNd3_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=p_MNd3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPd3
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
C {lab_pin.sym} 320 770 0 0 {name=p_MPd3_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 800 0 1 {name=p_MPd3_G sig_type=std_logic lab=ad2}
C {lab_pin.sym} 320 830 0 0 {name=p_MPd3_U sig_type=std_logic lab=ad3}
C {lab_pin.sym} 320 800 0 0 {name=p_MPd3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNd4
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
C {lab_pin.sym} 20 970 0 0 {name=p_MNd4_T sig_type=std_logic lab=b}
C {lab_pin.sym} -20 1000 0 1 {name=p_MNd4_G sig_type=std_logic lab=ad3}
C {lab_pin.sym} 20 1030 0 0 {name=p_MNd4_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=p_MNd4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPd4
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
C {lab_pin.sym} 320 970 0 0 {name=p_MPd4_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1000 0 1 {name=p_MPd4_G sig_type=std_logic lab=ad3}
C {lab_pin.sym} 320 1030 0 0 {name=p_MPd4_U sig_type=std_logic lab=b}
C {lab_pin.sym} 320 1000 0 0 {name=p_MPd4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNd5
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
C {lab_pin.sym} 20 1170 0 0 {name=p_MNd5_T sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 1200 0 1 {name=p_MNd5_G sig_type=std_logic lab=b}
C {lab_pin.sym} 20 1230 0 0 {name=p_MNd5_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=p_MNd5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPd5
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
C {lab_pin.sym} 320 1170 0 0 {name=p_MPd5_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1200 0 1 {name=p_MPd5_G sig_type=std_logic lab=b}
C {lab_pin.sym} 320 1230 0 0 {name=p_MPd5_U sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 1200 0 0 {name=p_MPd5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNd6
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
C {lab_pin.sym} 20 1370 0 0 {name=p_MNd6_T sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 1400 0 1 {name=p_MNd6_G sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 1430 0 0 {name=p_MNd6_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=p_MNd6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MPd6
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
C {lab_pin.sym} 320 1370 0 0 {name=p_MPd6_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1400 0 1 {name=p_MPd6_G sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 1430 0 0 {name=p_MPd6_U sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 1400 0 0 {name=p_MPd6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNd7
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
C {lab_pin.sym} 20 1570 0 0 {name=p_MNd7_T sig_type=std_logic lab=b2n}
C {lab_pin.sym} -20 1600 0 1 {name=p_MNd7_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1630 0 0 {name=p_MNd7_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=p_MNd7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MPd7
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
C {lab_pin.sym} 320 1570 0 0 {name=p_MPd7_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1600 0 1 {name=p_MPd7_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 1630 0 0 {name=p_MPd7_U sig_type=std_logic lab=b2n}
C {lab_pin.sym} 320 1600 0 0 {name=p_MPd7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNd8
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
C {lab_pin.sym} 20 1770 0 0 {name=p_MNd8_T sig_type=std_logic lab=cd}
C {lab_pin.sym} -20 1800 0 1 {name=p_MNd8_G sig_type=std_logic lab=b2n}
C {lab_pin.sym} 20 1830 0 0 {name=p_MNd8_U sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=p_MNd8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MPd8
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
C {lab_pin.sym} 320 1770 0 0 {name=p_MPd8_T sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 780 0 0 1 {name=p_MNA1_G sig_type=std_logic lab=a}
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
C {lab_pin.sym} 780 200 0 1 {name=p_MNA2_G sig_type=std_logic lab=cd}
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
