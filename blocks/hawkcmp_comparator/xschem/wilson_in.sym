v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 7 -80 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 7 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
L 7 -80 -20 -60 -20 {}
T {in} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=y dir=out}
L 7 60 -60 80 -60 {}
T {y} 55 -66 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=nb dir=in}
L 7 -80 0 -60 0 {}
T {nb} -55 -6 0 0 0.2 0.2 {}
T {@symname} -50 85 0 0 0.25 0.25 {}
T {@name} -50 -105 0 0 0.2 0.2 {}
