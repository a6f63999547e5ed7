v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias from vdd: xhigh-poly resistor into an NMOS diode (paper: MB1/MB2), mirrored to a PMOS diode for pb.
About 3 uA at tt 1.8 V; no start-up needed (no positive feedback loop).} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -340 0 0 {name=p3 lab=nb}
C {opin.sym} -400 -310 0 0 {name=p4 lab=pb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -100 0 0 {name=R1
L=80
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=p_R1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -70 0 1 {name=p_R1_M sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -100 0 1 {name=p_R1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNB
L=2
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
C {lab_pin.sym} 20 70 0 0 {name=p_MNB_D sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 100 0 1 {name=p_MNB_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 130 0 0 {name=p_MNB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=p_MNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNPB
L=2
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
C {lab_pin.sym} 320 70 0 0 {name=p_MNPB_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 100 0 1 {name=p_MNPB_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 130 0 0 {name=p_MNPB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=p_MNPB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB
L=0.5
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
C {lab_pin.sym} 320 -130 0 0 {name=p_MPB_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=p_MPB_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -70 0 0 {name=p_MPB_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -100 0 0 {name=p_MPB_B sig_type=std_logic lab=vdd}
