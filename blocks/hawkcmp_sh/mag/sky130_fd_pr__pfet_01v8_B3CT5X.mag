magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1554 -1442 1554 1444
<< nwell >>
rect -294 -182 294 148
<< pmos >>
rect -200 -120 200 48
<< pdiff >>
rect -258 36 -200 48
rect -258 -108 -246 36
rect -212 -108 -200 36
rect -258 -120 -200 -108
rect 200 36 258 48
rect 200 -108 212 36
rect 246 -108 258 36
rect 200 -120 258 -108
<< pdiffc >>
rect -246 -108 -212 36
rect 212 -108 246 36
<< poly >>
rect -200 129 200 145
rect -200 95 -184 129
rect 184 95 200 129
rect -200 48 200 95
rect -200 -146 200 -120
<< polycont >>
rect -184 95 184 129
<< locali >>
rect -200 95 -184 129
rect 184 95 200 129
rect -246 36 -212 52
rect -246 -124 -212 -108
rect 212 36 246 52
rect 212 -124 246 -108
<< viali >>
rect -184 95 184 129
rect -246 -108 -212 36
rect 212 -108 246 36
<< metal1 >>
rect -196 129 196 135
rect -196 95 -184 129
rect 184 95 196 129
rect -196 89 196 95
rect -252 36 -206 48
rect -252 -108 -246 36
rect -212 -108 -206 36
rect -252 -120 -206 -108
rect 206 36 252 48
rect 206 -108 212 36
rect 246 -108 252 36
rect 206 -120 252 -108
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.84 l 2 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
