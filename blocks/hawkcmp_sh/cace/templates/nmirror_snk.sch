v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8 mirror sink (bench element, the upstream source of hawkcmp_sh): the ideal reference current is\npushed into iref from a bench rail; out sinks the same current from a pin. Identical units, m=4 each side, W=4 L=1.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=iref}
C {opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MD
L=1
W=4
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
C {lab_pin.sym} 20 -130 0 0 {name=p_MD_D sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -100 0 1 {name=p_MD_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -70 0 0 {name=p_MD_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=p_MD_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MO
L=1
W=4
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
C {lab_pin.sym} 320 -130 0 0 {name=p_MO_D sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -100 0 1 {name=p_MO_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 -70 0 0 {name=p_MO_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=p_MO_B sig_type=std_logic lab=vss}
