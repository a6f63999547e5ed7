magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1454 -1508 1454 1510
<< nwell >>
rect -194 -248 194 214
<< pmos >>
rect -100 -186 100 114
<< pdiff >>
rect -158 102 -100 114
rect -158 -174 -146 102
rect -112 -174 -100 102
rect -158 -186 -100 -174
rect 100 102 158 114
rect 100 -174 112 102
rect 146 -174 158 102
rect 100 -186 158 -174
<< pdiffc >>
rect -146 -174 -112 102
rect 112 -174 146 102
<< poly >>
rect -100 195 100 211
rect -100 161 -84 195
rect 84 161 100 195
rect -100 114 100 161
rect -100 -212 100 -186
<< polycont >>
rect -84 161 84 195
<< locali >>
rect -100 161 -84 195
rect 84 161 100 195
rect -146 102 -112 118
rect -146 -190 -112 -174
rect 112 102 146 118
rect 112 -190 146 -174
<< viali >>
rect -84 161 84 195
rect -146 -174 -112 102
rect 112 -174 146 102
<< metal1 >>
rect -96 195 96 201
rect -96 161 -84 195
rect 84 161 96 195
rect -96 155 96 161
rect -152 102 -106 114
rect -152 -174 -146 102
rect -112 -174 -106 102
rect -152 -186 -106 -174
rect 106 102 152 114
rect 106 -174 112 102
rect 146 -174 152 102
rect 106 -186 152 -174
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 1.5 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
