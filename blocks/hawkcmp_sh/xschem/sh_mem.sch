v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Memory transistor M1 (gate g holds the sample on CH), regulated cascode MC, and the steering
gates: S2 (d to in) in sample, S3 (d to out) in hold. M1 works in triode with its drain x held at the same
voltage in both phases by sh_reg, so its current depends on g alone; MC (W/L 400) needs about 0.1 V (L 0.3: 0.6 of the gate capacitance of L 0.5 on c2, which let the two loops ring for 300 ns at sf, -40 C, 1 uA),
which leaves out free up to vdd - 0.25 V.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=g}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=d}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=x}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=c2}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=in}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=b2}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=b2n}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=4
nf=1
mult=5
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=p_M1_T sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=p_M1_G sig_type=std_logic lab=g}
C {lab_pin.sym} 20 30 0 0 {name=p_M1_U sig_type=std_logic lab=x}
C {lab_pin.sym} 20 0 0 0 {name=p_M1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MC
L=0.3
W=4
nf=1
mult=30
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=p_MC_T sig_type=std_logic lab=x}
C {lab_pin.sym} 280 0 0 1 {name=p_MC_G sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 30 0 0 {name=p_MC_U sig_type=std_logic lab=d}
C {lab_pin.sym} 320 0 0 0 {name=p_MC_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=S2N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=p_S2N_T sig_type=std_logic lab=in}
C {lab_pin.sym} -20 300 0 1 {name=p_S2N_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 330 0 0 {name=p_S2N_U sig_type=std_logic lab=d}
C {lab_pin.sym} 20 300 0 0 {name=p_S2N_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=S2P
L=0.15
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
C {lab_pin.sym} 320 270 0 0 {name=p_S2P_T sig_type=std_logic lab=d}
C {lab_pin.sym} 280 300 0 1 {name=p_S2P_G sig_type=std_logic lab=b2n}
C {lab_pin.sym} 320 330 0 0 {name=p_S2P_U sig_type=std_logic lab=in}
C {lab_pin.sym} 320 300 0 0 {name=p_S2P_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=S3N
L=0.15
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
C {lab_pin.sym} 620 270 0 0 {name=p_S3N_T sig_type=std_logic lab=out}
C {lab_pin.sym} 580 300 0 1 {name=p_S3N_G sig_type=std_logic lab=b2n}
C {lab_pin.sym} 620 330 0 0 {name=p_S3N_U sig_type=std_logic lab=d}
C {lab_pin.sym} 620 300 0 0 {name=p_S3N_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=S3P
L=0.15
W=8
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
C {lab_pin.sym} 920 270 0 0 {name=p_S3P_T sig_type=std_logic lab=d}
C {lab_pin.sym} 880 300 0 1 {name=p_S3P_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 920 330 0 0 {name=p_S3P_U sig_type=std_logic lab=out}
C {lab_pin.sym} 920 300 0 0 {name=p_S3P_B sig_type=std_logic lab=vdd}
