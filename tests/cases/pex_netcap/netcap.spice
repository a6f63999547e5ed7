* pex_netcap.tcl's case (written by the project): an extracted-netlist shape as Magic writes it.
* xg.n1 is a net of instance xg whose name ends like an R-network sub-node; its own sub-nodes are xg.n1.n0 and
* xg.n1.t1. xd.tail has no main node left, only sub-nodes (after PEX_RMIN). Totals (fF): xg.n1 = 1+2+0.5 = 3.5,
* xg.n2 = 0.5+4 = 4.5, xd.tail = 10+20 = 30.
.subckt top vdd vss out
X0 xg.n1 xg.n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 xg.n1 xg.n1.n0 10
R1 xg.n1.n0 xg.n1.t1 10
R2 xd.tail.n41 xd.tail.t2 5
C0 xg.n1 vss 1f
C1 xg.n1.n0 vdd 2f
C2 xg.n1.t1 xg.n2 0.5f
C3 xg.n2 out 4f
C4 xd.tail.n41 vss 10f
C5 xd.tail.t2 vss 0.02p
.ends top
