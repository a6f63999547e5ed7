magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1404 -1508 1404 1510
<< nwell >>
rect -144 -248 144 214
<< pmos >>
rect -50 -186 50 114
<< pdiff >>
rect -108 102 -50 114
rect -108 -174 -96 102
rect -62 -174 -50 102
rect -108 -186 -50 -174
rect 50 102 108 114
rect 50 -174 62 102
rect 96 -174 108 102
rect 50 -186 108 -174
<< pdiffc >>
rect -96 -174 -62 102
rect 62 -174 96 102
<< poly >>
rect -50 195 50 211
rect -50 161 -34 195
rect 34 161 50 195
rect -50 114 50 161
rect -50 -212 50 -186
<< polycont >>
rect -34 161 34 195
<< locali >>
rect -50 161 -34 195
rect 34 161 50 195
rect -96 102 -62 118
rect -96 -190 -62 -174
rect 62 102 96 118
rect 62 -190 96 -174
<< viali >>
rect -34 161 34 195
rect -96 -174 -62 102
rect 62 -174 96 102
<< metal1 >>
rect -46 195 46 201
rect -46 161 -34 195
rect 34 161 46 195
rect -46 155 46 161
rect -102 102 -56 114
rect -102 -174 -96 102
rect -62 -174 -56 102
rect -102 -186 -56 -174
rect 56 102 102 114
rect 56 -174 62 102
rect 96 -174 102 102
rect 56 -186 102 -174
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.5 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
