magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1534 -1498 1534 1500
<< nwell >>
rect -274 -238 274 204
<< pmos >>
rect -180 -176 180 104
<< pdiff >>
rect -238 92 -180 104
rect -238 -164 -226 92
rect -192 -164 -180 92
rect -238 -176 -180 -164
rect 180 92 238 104
rect 180 -164 192 92
rect 226 -164 238 92
rect 180 -176 238 -164
<< pdiffc >>
rect -226 -164 -192 92
rect 192 -164 226 92
<< poly >>
rect -180 185 180 201
rect -180 151 -164 185
rect 164 151 180 185
rect -180 104 180 151
rect -180 -202 180 -176
<< polycont >>
rect -164 151 164 185
<< locali >>
rect -180 151 -164 185
rect 164 151 180 185
rect -226 92 -192 108
rect -226 -180 -192 -164
rect 192 92 226 108
rect 192 -180 226 -164
<< viali >>
rect -164 151 164 185
rect -226 -164 -192 92
rect 192 -164 226 92
<< metal1 >>
rect -176 185 176 191
rect -176 151 -164 185
rect 164 151 176 185
rect -176 145 176 151
rect -232 92 -186 104
rect -232 -164 -226 92
rect -192 -164 -186 92
rect -232 -176 -186 -164
rect 186 92 232 104
rect 186 -164 192 92
rect 226 -164 232 92
rect 186 -176 232 -164
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.4 l 1.8 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
