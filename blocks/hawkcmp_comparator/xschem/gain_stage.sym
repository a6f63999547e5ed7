v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 7 -80 -50 -60 -50 {}
T {vdd} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 7 -80 -30 -60 -30 {}
T {vss} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in dir=in}
L 7 -80 -10 -60 -10 {}
T {in} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ref dir=in}
L 7 -80 10 -60 10 {}
T {ref} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=pb dir=in}
L 7 -80 30 -60 30 {}
T {pb} -55 24 0 0 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=out dir=out}
L 7 60 50 80 50 {}
T {out} 55 44 0 1 0.2 0.2 {}
T {@symname} -50 75 0 0 0.25 0.25 {}
T {@name} -50 -95 0 0 0.2 0.2 {}
T {output gain stage} -50 100 0 0 0.15 0.15 {}
