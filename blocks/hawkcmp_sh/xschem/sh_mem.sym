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
L 4 -60 160 60 160 {}
L 4 -60 -80 -60 160 {}
L 4 60 -80 60 160 {}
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
B 5 -82.5 17.5 -77.5 22.5 {name=x dir=inout}
L 7 -80 20 -60 20 {}
T {x} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=c2 dir=in}
L 7 -80 40 -60 40 {}
T {c2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=in dir=inout}
L 7 -80 60 -60 60 {}
T {in} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=out dir=inout}
L 7 -80 80 -60 80 {}
T {out} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=b2 dir=in}
L 7 -80 100 -60 100 {}
T {b2} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=b2n dir=in}
L 7 -80 120 -60 120 {}
T {b2n} -55 114 0 0 0.2 0.2 {}
T {@symname} -50 165 0 0 0.25 0.25 {}
T {@name} -50 -105 0 0 0.2 0.2 {}
