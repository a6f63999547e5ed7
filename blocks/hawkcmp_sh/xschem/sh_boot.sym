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
L 4 -60 140 60 140 {}
L 4 -60 -80 -60 140 {}
L 4 60 -80 60 140 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 7 -80 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 7 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g dir=inout}
L 7 -80 -20 -60 -20 {}
T {g} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=inout}
L 7 -80 0 -60 0 {}
T {d} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=s dir=in}
L 7 -80 20 -60 20 {}
T {s} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ad1 dir=in}
L 7 -80 40 -60 40 {}
T {ad1} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ad2 dir=in}
L 7 -80 60 -60 60 {}
T {ad2} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bn dir=in}
L 7 -80 80 -60 80 {}
T {bn} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=b2n dir=in}
L 7 -80 100 -60 100 {}
T {b2n} -55 94 0 0 0.2 0.2 {}
T {@symname} -50 145 0 0 0.25 0.25 {}
T {@name} -50 -105 0 0 0.2 0.2 {}
