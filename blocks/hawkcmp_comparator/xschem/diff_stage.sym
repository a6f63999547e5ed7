v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
L 7 -80 -100 -60 -100 {}
T {vdd} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
L 7 -80 -80 -60 -80 {}
T {vss} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 7 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 7 -80 -40 -60 -40 {}
T {inn} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=tg dir=in}
L 7 -80 -20 -60 -20 {}
T {tg} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=out dir=out}
L 7 60 -100 80 -100 {}
T {out} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=outd dir=out}
L 7 60 -80 80 -80 {}
T {outd} 55 -86 0 1 0.2 0.2 {}
T {@symname} -50 125 0 0 0.25 0.25 {}
T {@name} -50 -145 0 0 0.2 0.2 {}
