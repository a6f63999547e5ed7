v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Improved Wilson input mirror (paper Fig.1b). Iin flows into in; y = Vgs(M1) is the input current as a voltage.\nM1 = 8 units, M2 = 1 unit (copy 1/8). M3/M4 do not keep eq. 2's ratio: M3 is wide (16 x 10/0.15) so that\nVGS3 at I/8 + Ik stays low; this moves M1's Vds only (it stays saturated, and equally on both sides).\nM3 sits in a deep-n-well island with its body on its source y: no body effect, so the pin (y + Vgs3) stays\n0.25 V below vdd at 20 uA, 1.62 V, -40 C while M1 keeps enough overdrive for signal. M4 (4 units, body on vss): the\nVds difference of M1/M2 it causes is the same on both sides and cancels at the trip point.\nMK (3 units on nb, the bias): a sink on y, so M3 always carries I/8 + Ik and the Wilson loop stays fast at\nlow input (without it the delay at 2.5 uA was 2.5 x the delay at 10 uA). MK cannot move y: M1 carries the whole\ninput, so Ik mismatch moves only M3 and the pin. MC: nfet as a MOS capacitor on in (about 0.1 pF): with the\nfaster loop the Wilson rang, and at 2.5 uA ss 125 C it oscillated without it; M3's own gate adds to it.\nMD1/MD2: dummies at the ends of the M1/M2 row.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {opin.sym} -400 -310 0 0 {name=p4 lab=y}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1
L=4
W=3
nf=1
mult=8
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=p_M1_D sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -100 0 1 {name=p_M1_G sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -70 0 0 {name=p_M1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=p_M1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2
L=4
W=3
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
C {lab_pin.sym} 320 -130 0 0 {name=p_M2_D sig_type=std_logic lab=y}
C {lab_pin.sym} 280 -100 0 1 {name=p_M2_G sig_type=std_logic lab=y}
C {lab_pin.sym} 320 -70 0 0 {name=p_M2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=p_M2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M4
L=0.15
W=2.5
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
C {lab_pin.sym} 620 -130 0 0 {name=p_M4_D sig_type=std_logic lab=in}
C {lab_pin.sym} 580 -100 0 1 {name=p_M4_G sig_type=std_logic lab=in}
C {lab_pin.sym} 620 -70 0 0 {name=p_M4_S sig_type=std_logic lab=a}
C {lab_pin.sym} 620 -100 0 0 {name=p_M4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M3
L=0.15
W=10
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
C {lab_pin.sym} 920 -130 0 0 {name=p_M3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -100 0 1 {name=p_M3_G sig_type=std_logic lab=in}
C {lab_pin.sym} 920 -70 0 0 {name=p_M3_S sig_type=std_logic lab=y}
C {lab_pin.sym} 920 -100 0 0 {name=p_M3_B sig_type=std_logic lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MD1
L=4
W=3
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
C {lab_pin.sym} 20 120 0 0 {name=p_MD1_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 150 0 1 {name=p_MD1_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=p_MD1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=p_MD1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MD2
L=4
W=3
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
C {lab_pin.sym} 320 120 0 0 {name=p_MD2_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 150 0 1 {name=p_MD2_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 180 0 0 {name=p_MD2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=p_MD2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MK
L=4
W=3
nf=1
mult=3
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 120 0 0 {name=p_MK_D sig_type=std_logic lab=y}
C {lab_pin.sym} 580 150 0 1 {name=p_MK_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 180 0 0 {name=p_MK_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=p_MK_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MC
L=3
W=2
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 120 0 0 {name=p_MC_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 150 0 1 {name=p_MC_G sig_type=std_logic lab=in}
C {lab_pin.sym} 920 180 0 0 {name=p_MC_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=p_MC_B sig_type=std_logic lab=vss}
