v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist hawkcmp_comparator"
template="name=x1"
spice_sym_def="* hawkcmp_comparator: not expanded here; the bench .includes the comparator's netlist of the same source as the DUT"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
L 7 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
L 7 -80 -20 -60 -20 {}
T {vss} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=i1 dir=in}
L 7 -80 0 -60 0 {}
T {i1} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=i2 dir=in}
L 7 -80 20 -60 20 {}
T {i2} -55 14 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=out dir=out}
L 7 60 40 80 40 {}
T {out} 55 34 0 1 0.2 0.2 {}
T {@symname} -50 65 0 0 0.25 0.25 {}
T {@name} -50 -85 0 0 0.2 0.2 {}
T {SKY130 current comparator, netlist .included by the bench
(schematic or extracted, the same source as the DUT)} -50 90 0 0 0.15 0.15 {}
