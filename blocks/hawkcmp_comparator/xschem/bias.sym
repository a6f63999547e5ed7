v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
L 7 -80 -30 -60 -30 {}
T {vdd} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
L 7 -80 -10 -60 -10 {}
T {vss} -55 -16 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=nb dir=out}
L 7 60 10 80 10 {}
T {nb} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=pb dir=out}
L 7 60 30 80 30 {}
T {pb} 55 24 0 1 0.2 0.2 {}
T {@symname} -50 55 0 0 0.25 0.25 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
T {bias} -50 80 0 0 0.15 0.15 {}
