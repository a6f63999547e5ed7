magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1564 -1498 1564 1500
<< nwell >>
rect -304 -238 304 204
<< pmos >>
rect -210 -176 210 104
<< pdiff >>
rect -268 92 -210 104
rect -268 -164 -256 92
rect -222 -164 -210 92
rect -268 -176 -210 -164
rect 210 92 268 104
rect 210 -164 222 92
rect 256 -164 268 92
rect 210 -176 268 -164
<< pdiffc >>
rect -256 -164 -222 92
rect 222 -164 256 92
<< poly >>
rect -210 185 210 201
rect -210 151 -194 185
rect 194 151 210 185
rect -210 104 210 151
rect -210 -202 210 -176
<< polycont >>
rect -194 151 194 185
<< locali >>
rect -210 151 -194 185
rect 194 151 210 185
rect -256 92 -222 108
rect -256 -180 -222 -164
rect 222 92 256 108
rect 222 -180 256 -164
<< viali >>
rect -194 151 194 185
rect -256 -164 -222 92
rect 222 -164 256 92
<< metal1 >>
rect -206 185 206 191
rect -206 151 -194 185
rect 194 151 206 185
rect -206 145 206 151
rect -262 92 -216 104
rect -262 -164 -256 92
rect -222 -164 -216 92
rect -262 -176 -216 -164
rect 216 92 262 104
rect 216 -164 222 92
rect 256 -164 262 92
rect 216 -176 262 -164
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.4 l 2.1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
